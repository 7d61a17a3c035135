Replica sink in triode at ss and 85 C
=====================================

Symptom
   At ss, 1.08 V and 85 C the replica's sink was 46 mV and the I_B sink 18 mV
   inside triode.

Cause
   The PTAT reference is at its largest there and the NMOS saturation voltage
   rises with temperature, while gate_m1 drops to 0.24 V. The replica's sink
   shared the gate voltage of the output sinks, so it could not have a lower
   saturation voltage than they do.

Fix
   The replica sink got its own wide reference diode (MND, MNG, 20/2 µm), and
   the I_B sink family was widened to 1.2 µm a finger. Their margins at ss
   and 85 C are now 157 mV and 81 mV.

The figures come from the schematic, in runs of the filter bench (signoff sim signoff/diosar.toml filter) at the time of the failure.
