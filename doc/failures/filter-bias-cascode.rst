Cascoded bias mirrors in triode at ss and 85 C
==============================================

Symptom
   The first cascoded bias cell had NMOS cascodes on the input mirror MNI,
   MNJ (gates on the ibias pin, biased by a 70 µm rppd in series with it)
   and low-voltage cascodes on the PMOS copies MPA to MPD, biased from a
   PMOS diode MPK of 1.5/2 µm. At tt every device had at least 47 mV of
   saturation margin. At ss, 1.08 V and 85 C the output cascode MNJC was
   168 mV, MNK 175 mV and the cascode of the I_B reference (MPBC) 81 mV
   inside triode, and at ff and 85 C the input cascode MNIC was 54 mV
   inside.

Cause
   MPA (6/2 µm) needed about 0.7 V at ss and 85 C, so its gate sat near
   0.38 V, below the drain of MNJ, which MNI's narrow long device (2.4/4 µm)
   held at 0.42 V. MPK's diode voltage put the cascode bias too low for MNK
   underneath it and for MPBC above the reference diode of MB (near 0.6 V).

Fix
   The PMOS mirror is 24/2 µm, so its gate sits about 0.1 V higher. Each
   PMOS cascode is 24/0.5 µm in its own n-well. MNI, MNJ are 3.0/4 µm, RB
   is 39 µm long (about 0.2 V), MNK is 4.8/4 µm and MPK 7.5/2 µm. These were
   found by a sweep of the operating point of the bias cell over MNI's
   width, RB, MPK and the NMOS cascode width at tt, ss and ff at 0 and
   85 C. MNI and MNJ keep 5 to 23 mV of margin (the least at ff, 0 C), and
   every other device at least 9 mV. The filter's f-3dB moved by 0.2% at tt
   and 85 C, and the supply current rose by 17 µA (MNK's branch and the
   higher ibias pin).

The figures come from an operating point of the bias cell alone, with the
PTAT reference of the testbenches, run by ngspice at each corner on a copy
of the schematic netlist with the change.
