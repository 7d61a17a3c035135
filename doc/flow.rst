Logic flow
==========

The SAR logic (``rtl/sar_logic.sv``) is placed and routed by the stock
OpenROAD-flow-scripts flow for ihp-sg13g2 on sg13g2_stdcell, and timed after
routing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
with a 5% derate and a 4 ns clock.

The comparator's decision sets the DAC through one latch for each capacitor
of each side (sg13g2_dllrq_1). Every latch is clocked by clk alone and is
transparent while clk is low. Its data pin carries the set condition (the
pointer at that bit, the comparator output of its side and the other side's
latch still clear, and for the N latch also cmpp low) OR its own output, so
a decision sets it and it holds until clear. Because cmpp and cmpn reach the data pin and never the gate,
the analysis follows them through the latch to dacp and dacn. A decision
that arrives while the latch is open borrows time up to the latch's closing
edge, and the borrowed arrival is carried on to the output. clear releases
the DAC through a gate on each output at the edge that starts tracking,
while the latch itself clears in the next low phase. The same gate on each
dacn output takes the P latch of its capacitor, which keeps the N side up
while the P latch is set. The code register reads
bits 7 to 1 from the latch outputs and the LSB from its latch's data pin.
``doc/failures/flow-latch-gate.rst`` gives the reason for this structure.

Running the flow
----------------

You run the flow and time the result with

.. code-block:: sh

   make flow

which calls ``python3 flow/run.py --work build/flow``. The script runs the
flow into the work folder (``make.log``), reads the routing violations from
``logs/ihp-sg13g2/sar_logic/base/5_2_route.json``, then loads
``6_final.odb``, ``6_final.sdc`` and ``6_final.spef`` in openroad with both
corners (``timing.tcl`` and ``timing.log``). It exits non-zero when the flow
or the timing run fails or a figure is missing. Under ``signoff`` it is the
command bench ``flow`` of ``signoff/diosar.toml`` and works in the run's own
folder:

.. code-block:: sh

   signoff sim signoff/diosar.toml flow -j 2 --out build/signoff/sim-flow

===================  ========================================================
Figure               Meaning
===================  ========================================================
flow.violations      routing DRC errors plus nets with antenna violations
flow.setup_slack_ns  worst setup slack over both corners, in ns
flow.hold_slack_ns   worst hold slack over both corners, in ns
flow.dac_path_ns     worst delay from cmpp or cmpn to dacp or dacn at the
                     slow corner, in ns
===================  ========================================================

A latch that borrows time reports a slack of zero, so for a latch's data pin
the script takes the borrow that is left before the closing edge (the
maximum borrow less the actual borrow of the report) as its setup slack.
flow.dac_path_ns adds, for each latch that drives a DAC output, the delay
from the comparator's port to the latch's data pin and the delay from the
data pin to the output.

Configuration
-------------

``flow/config.mk`` sets the flow's variables. The rest are the platform's
defaults.

=======================  =================================================
Variable                 Value
=======================  =================================================
PLATFORM                 ihp-sg13g2
SYNTH_HDL_FRONTEND       slang
CORNERS                  slow fast
SLOW_LIB_FILES           sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB_FILES           sg13g2_stdcell_fast_1p32V_m40C.lib
HOLD_SLACK_MARGIN        0.05 ns
DONT_BUFFER_PORTS        1
DIE_AREA, CORE_AREA      0 0 140 140 and 20 20 120 120 µm
PLACE_DENSITY            0.5
CTS_CLUSTER_SIZE         8
CTS_BUF_DISTANCE         100 µm
FILL_CELLS               sg13g2_fill_1 sg13g2_fill_2
MAKE_TRACKS              ``flow/tracks.tcl``
FASTROUTE_TCL            ``flow/fastroute.tcl``
=======================  =================================================

The port buffers are left out because they would add two gate delays
between the comparator and the DAC. The clock tree's leaf clusters are held
at 8 by the Liberty fanout limit of 8. The decap cells are left out of the
fill because they leave routing violations. ``flow/tracks.tcl`` puts
Metal1 to Metal5 on a pitch of 0.48 µm in x and 0.42 µm in y, the cells'
own grid, and ``flow/fastroute.tcl`` sets a global routing adjustment of 0.3
on Metal2 to Metal5. The flow runs on one thread unless NUM_CORES is set.

Constraints
-----------

``flow/sar_logic.sdc`` holds the constraints. All delays are counted from
the rising edge of clk at the logic's port, which clkgen delivers 97 ps after
the pad clock at ss. The analysis propagates the clock, so the tree's
insertion delay (0.11 to 0.38 ns at the slow corner) delays every register
and latch behind the port. The input delays therefore need no correction,
and the output delays are met by the arrival that includes the tree.

===============  ==============================  ==========================================
Port             Constraint                      Source
===============  ==============================  ==========================================
clk              4.0 ns, 50 ps uncertainty       specification
cmpp, cmpn       input delay 3.476 ns            2.0 ns to the pad's falling edge, plus
                                                 1.573 ns of decision for 1/2 LSB at the
                                                 sampled common mode, less 0.097 ns
                                                 (offset bench at ss, schematic, commit
                                                 305f636)
dacp, dacn       output delay -1.2 ns            valid by 5.2 ns after the edge that starts
                                                 the decision's cycle: the next evaluation
                                                 at 4.0 + 2.064 ns, less 0.864 ns for the
                                                 group-6 driver and settling at ss
                                                 (``doc/cdac.rst``, extracted array)
dacp, dacn       rising output delay -0.926 ns   risen by 4.876 ns, 1.4 ns after the
                                                 comparator's input delay, the d_cosim
                                                 delay of the channel benches
hold             output delay 3.0 ns             valid 1.0 ns after the edge, leaving the
                                                 sampler's drivers about 1 ns before the
                                                 first evaluation
cmp_en           output delay 2.5 ns             valid 1.5 ns after the edge, 0.4 ns ahead
                                                 of the pad's falling edge at the gate in
                                                 clkgen
data, valid      output delay 1.0 ns             receiver register on the same clock, 1 ns
                                                 of its setup and wire
rst_n, mode      input delay 1.0 ns              a register of the chip on the same clock
every output     minimum output delay 0, 10 fF
every input      driven by sg13g2_buf_2
all paths        derate 0.95 early, 1.05 late    specification
===============  ==============================  ==========================================

The comparator's input delay holds only for a half-LSB decision. A smaller
residue decides later, and a decision too late for the window leaves both
latches clear. The logic then lowers that capacitor's N side once the
pointer has moved on, which the constraints hold to 1.2 ns after the rising
edge, and the code lands at most one step away. The slow input delay also
applies at the fast corner.

The DAC outputs are launched by latches that open at the falling edge and
are captured at the next rising edge, so the 1.2 ns beyond that edge is
given as a negative output delay. A rising output is a decision, and it is
held to the delay that the channel benches give the logic, so that the
benches do not flatter the routed block. The paths from the clear register to the
same outputs start at the rising edge and are held to the same 5.2 ns. They
arrive at 1.57 ns at the slow corner.

Timing exceptions
-----------------

==========================================  ===========================================
Exception                                   Reason
==========================================  ===========================================
no hold check from cmpp and cmpn, and no    only a rising output decides; the
setup check from their falling edges        comparator returns to zero after the rising
                                            edge, while every latch is closed, and a
                                            set latch holds itself, so an output falls
                                            while a latch is open only in a metastable
                                            decision, which sets one side either way
false path from any latch to any latch      the lockout of each pair and each latch's
                                            hold through its own output only keep a
                                            latch as it is
multicycle of 2 from the latches of bits    these bits are decided at least one clock
7 to 1 to the code register                 before the edge that reads them
no setup check from the LSB latches to      the LSB is read at its latch's data pin,
data[0]                                     and the latch's output rises only after it
false path from mode                        mode enters a two-flop synchroniser
==========================================  ===========================================

The exceptions name the latches and the code register by their instance
names after synthesis, and the constraints stop with an error when they do
not find exactly 16 latches and 8 register bits.

Results
-------

The figures come from ``signoff sim signoff/diosar.toml flow --out
build/signoff/flow-14`` on commit a753e00, the
routed block with its extracted parasitics. An earlier run on commit
42884e3, before the late-decision switch of the N side, took 218 s of CPU
time (191 s user, 27 s system) on one thread.

===========================  ==========  ==========  ======
Figure                       slow        fast        Limit
===========================  ==========  ==========  ======
worst setup slack            0.017 ns    0.299 ns    ≥ 0
worst hold slack                         0.075 ns    ≥ 0
routing DRC errors           0                       0
nets with antenna violation  0                       0
cmpp/cmpn to dacp/dacn       1.350 ns
===========================  ==========  ==========  ======

The routing and antenna counts come from the one routed block. The latch
margin, the worst borrow left before a latch closes, is included in the
setup figure. On commit 42884e3 the flow placed 216 cells of 3571 µm² (45
registers and latches, 13 clock buffers and 15 timing-repair buffers), and
the electrical checks (maximum slew, capacitance and fanout) reported no
violation. The picture below shows a routed block of that time. It came with
commit 6e7ec61 and no script of the project draws it again.

.. image:: flow_routing.png
   :width: 400

Worst paths
-----------

The worst setup path at both corners reads the LSB into data[0]. At the slow
corner cmpp arrives at 3.476 ns and passes two gates and the enable mux of
the register, with 0.017 ns to spare. The worst hold path is mode_sync[1] at
the fast corner. Among the outputs, hold has the least slack at the slow
corner (0.80 ns after the edge).

The worst path from the comparator to the DAC is cmpn to dacn[3] through
bitn[4] at the slow corner:

==================================  ========
Stage                               Delay
==================================  ========
cmpn port to the latch's data pin   0.586 ns
latch, data to output               0.370 ns
P latch and clear gates to dacn[3]  0.394 ns
total                               1.350 ns
==================================  ========

cmpn passes one gate more than cmpp on its way to a latch, the one that
takes cmpp out of the N latch's set condition, and the gate on each dacn
output also takes the P latch. Before both were added (commit 42884e3) this
path took 1.066 ns.

Comparator to DAC in the channel benches
----------------------------------------

Every channel bench gives the d_cosim outputs a delay of 1.4 ns after their
cause (``spice/diosar.spice``), above the flow's worst path from cmpp or
cmpn to dacp or dacn (1.350 ns at the slow corner), which the rising output
delay holds below 1.4 ns, and above the clock to the register outputs (up
to 0.80 ns). A decision for half an LSB at ss (3.476 ns after the rising
edge) then switches the DAC by 4.876 ns, within the 5.2 ns by which the DAC
must settle. Three earlier attempts to shorten the comparator's path are in
``doc/failures/flow-dac-path.rst``, and the reason for the later ones in
``doc/failures/logic-overlap-both-latches.rst``.
