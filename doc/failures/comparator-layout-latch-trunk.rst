Latch trunk above the supply rails
==================================

Symptom
   The offset sigma of the drawn comparator at 0.21·vdd was 3.33 mV at tt,
   3.61 mV at ss and 3.71 to 3.75 mV at ff over 50 samples, against 2.31,
   2.40 and 2.76 mV for the schematic. Each latch node carried 48.4 fF in the
   comparator testbench against 25.3 fF on the schematic, and each drain
   70.8 fF against 45.4 fF, of which 9.6 fF coupled drainp to drainn.

First attempt
   The coupling between the drains was taken to be the cause. A source wire
   was drawn in Metal2 on the axis and between the two drain tracks of the
   pair, the pull-ups, the latch PMOS and the latch NMOS. It cut the coupling
   from drainp to drainn from 9.6 to 0.85 fF and from latchp to latchn from
   5.7 to 2.1 fF, but the shields, 0.3 µm from the tracks, raised each drain
   node to 81.1 fF and each latch node to 52.7 fF. The sigma at ff stayed at
   3.75 mV, so the shields were removed.

Cause
   Runs of the same 50 samples at ff by hand, on the extracted netlist of
   the shielded layout with wiring capacitors taken out, gave 2.43 mV with
   none of them and 3.83 mV with only those of latchp and latchn. On the
   first layout, the coupling from latchp to latchn alone gave 2.62 mV. The
   drain wiring therefore hardly matters, and the latch nodes' wiring sets
   the rise. The latch trunk lay in Metal4 above the supply rails, between
   the supply trunk and the output trunk, 55 µm long. Each of its five
   columns a side ran in Metal3 from the rows over the rail to the trunk,
   about 13 µm, so the trunk and its columns were about a quarter of the
   29.8 fF of wiring on each latch node.

Fix
   The latch trunk now runs over the rows, 3.3 µm from the axis and 0.2 µm
   wide, and the output trunk takes its place above the rails. The wiring on
   each latch node fell to 22.2 fF, the latch node to 40.7 fF, and the
   difference between latchp and latchn from 0.35 to 0.02 fF. The sigma fell
   to 3.12 mV at tt, 3.42 mV at ss and 3.49 mV at ff. Heights from 2.2 to
   4.5 µm gave between 22.2 and 22.7 fF of wiring, and 3.3 µm gave the
   least.

The sigma figures come from
``signoff sim signoff/comparator.toml comparator --corner CORNER --samples 50 -j 2``
at tt, ss and ff on the final layout and at ff on the others. The node
capacitances come from
``signoff sim signoff/comparator.toml comparator --corner tt,ss,ff --samples 0 -j 2``,
and the wiring capacitances from build/extracted/comparator.spice after
``signoff extract signoff/comparator.toml comparator``. The runs without wiring
capacitors used the decks of the ff run with the Cw elements removed from the
cell's netlist, through ngspice directly, and are no check of their own.
