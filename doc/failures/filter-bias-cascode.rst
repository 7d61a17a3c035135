Cascoded bias mirrors leave triode at ss and 85 C
=================================================

Symptom
   A cascoded bias cell was tried: the input mirror MNI, MNJ with NMOS
   cascodes biased by an rppd resistor of 70 µm in series with the ibias
   pin, and the PMOS distribution mirror MPA to MPD with low-voltage
   cascodes (24/0.5 µm, bulk on source) biased from a PMOS diode MPK of
   1.5/2 µm fed by its own copy MNK. At tt every device had at least 47 mV
   of saturation margin. At ss, 1.08 V and 85 C the output cascode MNJC was
   168 mV, MNK 175 mV and the cascode of the I_B reference (MPBC) 81 mV
   inside triode. At ff and 85 C the input cascode MNIC was 54 mV inside.

Cause
   At ss and 85 C the PMOS diode MPA needs about 0.7 V, and the reference
   diode of MB (sink_core) sits near 0.6 V, so the PMOS mirror and its
   cascode have less than 0.5 V between them and vdd. MPK's diode voltage
   puts the cascode bias too low for MNK and MNJC underneath.

Fix
   Not landed. The bias cell is still made of plain long mirrors. A cascode
   of the PMOS copies needs either a lower reference voltage at sink_core
   (a wider MNC, which then no longer matches MB's density) or a cascode
   bias that tracks vdd - |Vgs| of MPA within about 0.1 V.

The figures come from an operating point of the bias cell alone, with the
PTAT reference of the testbenches, run by ngspice at each corner on a copy
of the schematic netlist with the change.
