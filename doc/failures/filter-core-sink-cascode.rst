Cascoded I_B sink has no room under Y
=====================================

Symptom
   With the I_B sink cascoded, the bottom NMOS of the sink and of its
   reference diode sat 57 mV and 72 mV inside triode at tt and 1.2 V.

Cause
   Y sits one |Vgs| of M2 below vdd, 0.57 V at tt and 0.42 V at ss and
   1.08 V. The sink's noise enters the filter like the input current, so its
   bottom device must run at a low gm/I, which costs about 0.3 V of saturation
   voltage. A cascode on top needs another 0.1 V and a gate bias that tracks
   both.

Fix
   The sink is one long NMOS (8.4/4 µm, gm/I near 6) and its reference a
   plain diode. The margin of MB is 81 mV at ss and 85 C, its worst case.

The figures come from the schematic, in runs of the filter bench (signoff sim signoff/diosar.toml filter) at the time of the failure.
