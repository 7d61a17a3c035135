Double-tail first stage too slow at the slow corner
===================================================

Symptom
   A double-tail comparator with a 1.5 µm first-stage tail, a 24 µm input
   pair (eight separate 3 µm devices a side) and four separate 4 µm pull-ups
   a side had an offset sigma of 1.5 mV at 0.21·vdd at tt (10 samples), but
   its decision for half an LSB at ss, 1.08 V and 0 C took 1606 ps at
   0.42·vdd, against 1700 ps. With one 16 µm pull-up a side it took 1563 ps.

Cause
   At ss and 0.42·vdd the pair has about 0.1 V of overdrive, and a 1.5 µm
   tail starves it further. The drains rose at about 0.55 V/ns, and the
   pull-up gates were most of their capacitance, so the drains reached
   0.4 V, where the latch starts, 1.1 ns after clk_cmp.

Fix
   The pair is 48 µm (eight separate 6 µm devices a side) with a 3 µm tail,
   and the pull-ups are 12 µm. The larger pair carries more current at
   ss and 0.42·vdd and runs at a lower overdrive at 0.21·vdd. The decision
   at ss came to 1185 ps, the offset sigma at 0.21·vdd to 2.0 mV over 50
   samples at tt, and the noise at ff and 85 C fell from 0.32 to 0.26 mV.

The figures come from the schematic with the modified netlist: runs of the
offset bench's deck at ss (nominal) and at tt (seeds 1 to 10), and the
comparator part of the noise bench at ff and 85 C.
