Larger latch devices stop the decision at the slow corner
=========================================================

Symptom
   With the cross-coupled PMOS at 8 by 0.3 µm and the latch NMOS at 4 by
   0.2 µm (and the pair's bulk on the tail), no decision came within 4 ns at
   ss, 1.08 V and 0 C, and the decision at tt took 1125 ps instead of 929 ps.

Cause
   A shift of 10 mV on the gate of one cross-coupled PMOS moves the offset by
   2.15 mV at the sampled common mode and by 6.1 mV at the lowest, and one on
   a latch NMOS by 1.33 and 2.68 mV, so both devices are worth enlarging.
   Longer devices lower gm/C of the regenerating nodes, and at ss these nodes
   meet near threshold, where regeneration is already slow (τ about 160 ps).

Fix
   None. The latch keeps its first-cut sizes.

The figures come from the schematic: signoff sim signoff/diosar.toml offset
--samples 0 at tt and ss with the modified netlist, and the same bench with a
10 mV source in series with one gate for the sensitivities.
