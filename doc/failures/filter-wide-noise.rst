Filter noise in wide mode above its share
=========================================

Symptom
   The first cut of the filter (I_B = 35 µA, M2 and M3 1 µm long) gave a
   channel noise of 0.956 mV rms at tt, 1.2 V and 27 C in wide mode. This is
   the .noise estimate of filter and sampler, integrated from 1 kHz to 10 GHz,
   differential at the DAC top plates. It was 0.990 mV at ss and 85 C and
   1.048 mV at ff and 85 C. The comparator adds 0.3 to 0.4 mV in quadrature,
   so the specification's 0.9 mV was out of reach.

Cause
   About 0.40 mV comes from flicker noise below 1 MHz, mostly that of M2.
   The band from 1 to 20 MHz gives about 0.73 mV. It is the current noise of
   M2, M1 and the I_B sink MB, which enters like the input current and is
   copied by k into R_L. The output node adds about 0.48 mV above 20 MHz
   (M3, the output sink MS and R_L, limited by C_T). Every thermal part
   scales with the transconductances, and at a fixed gm/I these scale with
   I_B. The full-scale input current of ±6 µA per side is fixed by the mixer,
   so I_B was larger than the noise allows.

   Lengthening M2 and M3 to 2 µm at the same widths cut the total to 0.78 mV,
   but M3's gate loaded Y with about 3 pF and the corner fell to 5.7 MHz.
   At 1.5 µm, with C2 reduced by a first estimate, the total was 0.91 mV.

Fix
   I_B is 22.5 µA, M2 and M3 are 2 µm long at a lower gm/I, and C1, C2 and
   both low-noise banks were sized again for the new gm and the gate load at
   Y. This was reached in three attempts, listed below. The worst channel
   noise is now 0.776 mV (tt, 85 C), and with the comparator the noise
   testbench gives 0.873 mV there. Every filter row is met at every corner
   with positive saturation margins.

Attempts
--------

The channel figures come from a copy of the channel part of the noise
testbench, run with ``signoff sim`` at each corner with ``--at temp=0,85``.
The filter figures come from::

    signoff sim signoff/diosar.toml filter --corner CORNER

HD3 was taken from a transient of both biquads with the sampler (tracking)
and the DAC as load, at ff, 1.32 V and 0 C, with a -1 dBFS tone at 3 MHz and
the Fourier transform of the differential filter output. The first cut gave
-48.4 dBc there, and -49.3 dBc at 0.5 MHz, so most of it is static and comes
from the output stage rather than from M2's curvature.

1. **Lower I_B.** I_B went from 35 to 25 µA (MB 5 fingers against 2). M2,
   M1, M3 and MS were narrowed by 5/7 to keep their current densities, and
   C1, C2 and the banks by the same factor in area. With less current in M3
   and MS their output conductance fell, and the transresistance rose from
   42.8 to 47.9 kΩ, so RU and RD were shortened by 15% to bring it back to
   42.8 kΩ. Kept as the starting point of the next attempt.

2. **Longer M2 and M3.** M2 went to 16/2 µm and M3 to 112/2 µm, which gives
   2.8 times the gate area against flicker noise and a lower gm/I. M2R went
   to 3.7/2 µm to follow M2 and to return some of M2's new margin to M1.
   Lengthening M2 and M3 at their old widths was tried first. MB's margin
   at ss and 85 C then fell to 11 mV and the replica sink's to 52 mV,
   because Y drops with M2's overdrive, so the widths were raised by 1.4. M3's
   gate now gives most of the capacitance at Y. C2 fell to 0.90 pF, and the
   bank units were sized separately from C1 and C2, so that the low-noise
   corner stays centred. The longer M3 carries less excess current, so MS
   lost one unit. Kept as the starting point of the next attempt.

3. **I_B of 22.5 µA.** MB has 9 fingers of 0.6 µm against 4 in MNC, which
   keeps its current density. The widths of M2, M1 and M3 and the areas of
   C1, C2 and the bank units were scaled by 0.9. MS has 63 fingers of 1.2 µm against
   4 in MNO. RU and RD were shortened by a further 3.3% for the same
   transresistance. Kept.

.. list-table:: Channel noise (mV rms)
   :header-rows: 1

   * - Attempt
     - tt, 0 C
     - tt, 85 C
     - ss, 0 C
     - ss, 85 C
     - ff, 0 C
     - ff, 85 C
   * - 1
     - 0.799
     - 0.898
     - 0.784
     - 0.877
     - 0.807
     - 0.906
   * - 2
     - 0.723
     - 0.808
     - 0.724
     - 0.803
     - 0.715
     - 0.798
   * - 3
     - 0.694
     - 0.776
     - 0.697
     - 0.774
     - 0.684
     - 0.765

.. list-table:: Filter rows and HD3
   :header-rows: 1

   * - Attempt
     - f-3dB wide (MHz)
     - f-3dB low-noise (MHz)
     - PM wide (deg)
     - PM low-noise (deg)
     - smallest margin (mV)
     - HD3 (dBc)
   * - 1
     - 8.00 to 10.80
     - 2.07 to 2.82
     - 70.0 to 70.3
     - 68.9 to 69.4
     - 35 (M2, ss, 0 C)
     - -47.7
   * - 2
     - 8.62 to 10.24
     - 2.09 to 2.76
     - 69.9 to 72.3
     - 69.6 to 70.4
     - 42 (M2, ss, 0 C)
     - -49.4
   * - 3
     - 8.69 to 10.37
     - 2.09 to 2.77
     - 69.7 to 72.2
     - 69.6 to 70.4
     - 42 (M2, ss, 0 C)
     - -48.8

The ranges cover tt, ss and ff at 0 and 85 C. At tt and 27 C the third
attempt gives 0.722 mV in wide mode, and 0.378 mV in low-noise mode (from
0.548 mV), where the same deck was run with mode high.

Remaining limits
----------------

HD3 at ff and 0 C is still near -49 dBc, which is short of a comfortable
margin below -50 dBc. It is set mostly by the output stage, because the
0.5 MHz figure is -53.3 dBc. A further cut of I_B would lower the noise
again but raise the dynamic part, which grows as m².
