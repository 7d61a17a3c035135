Filter HD3 at the fast corner with the TIA
==========================================

Symptom
   With the TIA, HD3 is 63.9 and 59.5 dB at ss and 85 C, but 52.4 and
   51.1 dB at ff and 0 C and 54.0 and 52.8 dB at ff and 85 C (wide and
   low-noise mode), against 55 dB.

Cause
   With an ideal amplifier in place of the OTA, around the same R_F and
   C_F, HD3 at ff and 0 C is 53.3 and 52.5 dB. The OTA therefore costs about
   1 dB, and the rest is the core's curvature, which grows as m². At ff R_F
   is at its low corner, so the -1 dBFS tone needs 6.3 µA, and the PTAT I_B
   is lowest at 0 C. At ff and 85 C M1 keeps only 7 mV at the peaks.

Fix
   Open. The core needs about 3 dB more at ff. A trial with I_B raised by 22%
   (MB of 11 fingers, MS of 88) gave 51.7 and 54.7 dB at ff and 0 C: the
   low-noise mode gains as m², but the wide mode loses, because f0 and the
   headroom of M1 move with I_B. The core's sizes, C1 and C2 must be set
   again with I_B, against the noise row.
