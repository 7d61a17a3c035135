Both latches of a capacitor set by one decision
===============================================

Symptom
   On the whole channel at ff, 1.32 V and 0 C in wide mode, a DC level of
   +1.378 µA a side lies on the transition from code 155 to 156, and some
   conversions read 157. The dc linearity of twelve levels that include it
   came to 1.43 LSB against 1 LSB. In the frames that read 157, the
   comparator's decision of code bit 2 (group 1) was metastable: cmpp and
   cmpn both crossed vdd/2 within a few picoseconds and stayed high together
   for about 0.2 ns, and dacp1 and dacn1 both switched.

   The transition bench (``python3 -m diosar.transition``, ``signoff sim
   signoff/diosar.toml transition --corner ff --at temp=0``) read 155, 156,
   157 and 156 at that level on commit 8f2d31d with the d_cosim library built
   by Verilator 5.032 (``/usr/bin/verilator``), so dc_transition missed by
   one step. With the library built by Verilator 5.046, the one on PATH that
   CI uses, it read 155, 156, 156 and 156, and levels from 1.3774 to
   1.3786 µA in steps of 0.2 nA, and from 1.37785 to 1.3781 µA in steps of
   0.05 nA, read only 155 and 156, although cmpp and cmpn were both above
   vdd/2 for 40 to 350 ps in the group-1 decision of every frame.

Cause
   The two set latches of a capacitor locked each other out only through
   their own outputs (set_n = pointer & cmpn & ~bitp). When both comparator
   outputs rise in one evaluation, both set terms are true before either
   latch output changes, and whether both latches set depends on the order
   in which the simulator evaluates them. Icarus and the library of
   Verilator 5.032 set both, and the library of 5.046 sets the P latch first.
   With both latches set the code took bit 2 as 1 while both sides of group
   1 were lowered, so the residue did not move and the conversion ended one
   step above the two codes around the input. In gates the lockout also
   waits for the latch to set, so the window is open for the latch's own
   delay.

Fix
   cmpp is a term of the N latch's set condition, so outputs that rise
   together set the P latch alone in any order of evaluation. The N side of a
   capacitor is lowered only while its P latch is clear, so a race in gates
   that sets both latches still lowers only the side that the code reads.
   The overlap test of the logic bench raises both outputs in the same time
   step, and 1, 4 and 200 ps apart. On the old RTL it found both latches set
   in 72 of 288 decisions and 30 failed frames of 36, and the planted fault
   ``logic_overlap_lockout`` puts the old set condition back. With the
   repaired RTL the transition bench read 155, 156, 156 and 156 at 1.378 µA
   with the libraries of both Verilator versions, and the library of 5.032
   read only 155 and 156 at five levels from 1.37785 to 1.37805 µA.

   The new term loads cmpp with a gate more, and the N side's output gate
   takes bitp. The routed path from cmpn to dacn grew from 1.07 ns (commit
   42884e3) to 1.40 to 1.46 ns at the slow corner, over the 1.3 ns delay
   that the channel benches gave the d_cosim outputs. Holding the routed
   logic to 1.3 ns by a rising output delay left 0.12 to 0.15 ns of negative
   slack at dacn in three flow runs. A delay of 1.5 ns raised agree_tone at
   tt from 0.866 to 1.225 LSB (.ci/run on a clean clone of ddfe048), because
   the model's sample delay moves with the logic's delay while the
   transistors' tone codes at tt stayed the same from 1.3 to 1.5 ns. At
   1.4 ns the tone gave 0.866 LSB at tt, 1.500 at ss and 0.866 at ff (runs of
   the tone alone), so the d_cosim delay is now 1.4 ns, and the flow holds
   the rising DAC outputs to it (1.350 ns routed).

   The later DAC moved the transition to 1.3782 µA, where the bench's level
   now lies, found again by bisection in steps of 0.1 nA. With the 1.4 ns
   delay the old RTL with the library of Verilator 5.032 read 157, 157, 156
   and 157 there, and the repaired RTL with the library of 5.046 read 156
   four times.
