Folded output starves its common-gate device
============================================

Symptom
   M3 drove the node fold, held by the PMOS common-gate device MC (240/0.5 µm,
   own n-well, gate from the diode MPE in the bias cell). MS (51.6/2 µm) sank
   part of M3's current there, and MC fed the rest into RL (rppd, 25.9 µm,
   44 kΩ at tt). HD3 rose at ss and 85 C only (today's figures in brackets):

   ========  =============  ==============  ======  =============
   Corner    HD3 wide (dB)  HD3 l.-n. (dB)  out CM  vn_mv (mV)
   ========  =============  ==============  ======  =============
   ss, 85 C  49.96 (45.57)  51.99 (46.50)   330 mV  0.844 (0.810)
   ss, 0 C   43.08 (50.24)  44.69 (50.45)   226 mV
   ff, 85 C  42.30 (48.64)  44.00 (49.15)   273 mV  0.813 (0.823)
   ff, 0 C   clipped        clipped         182 mV  0.706
   ========  =============  ==============  ======  =============

Cause
   MC's current, M3's less MS's, is PTAT and RL follows the rppd corner, so
   the output CM fell from 0.31·vdd (ss, 85 C) to 0.14·vdd (ff, 0 C) while the
   -1 dBFS peak grows with vdd. MC kept 5 µA at the negative peak at ss, 0 C
   and cut off at ff, 0 C (-1.61 dBFS). The vdsat of M3 (0.29 V) and of MC
   (0.15 V) held the CM to 0.31·vdd at ss, 85 C, and fold still moved 105 mV.

Fix
   None. A CM that follows vdd and a fold held still both need a loop, as the
   TIA has, and the comparator's lowest CM would fall to 0.07 to 0.16·vdd.
   The figures come from ``signoff sim signoff/diosar.toml BENCH --corner C
   --at temp=T --samples 0`` on c8a4fdf with the change and without it.
