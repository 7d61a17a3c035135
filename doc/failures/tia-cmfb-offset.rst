TIA common mode above 0.42·vdd
==============================

Symptom
   The first TIA set the output common mode to 0.438·vdd at ss and 0 C and
   0.43·vdd at tt, and the input pair's tail kept only 32 mV of saturation
   margin at ss and 0 C.

Cause
   VG sat at 0.41 V, because M3, at a larger drain voltage than M2, carried
   more than 7·I_B and left only 10 µA of I_shift. The tail then lost current
   to its own triode region, and with half of each first-stage load fixed,
   the CMFB's error pair took the whole shortfall as an offset of 19 mV.

Fix
   MS has 72 fingers in place of 69, which gives about 17 µA of I_shift and
   puts VG at 0.36 V at ss and 0 C. The TIA's PMOS copies are twice as wide
   (W/L 12), for a lower saturation voltage. The first-stage loads take their
   whole current from the CMFB, whose tail is 20 µA, so the error pair runs
   balanced. The output common mode is now 0.417 to 0.419·vdd, and the tail
   keeps 109 mV.

The figures come from runs of the filter, distortion and start-up benches
(``signoff sim signoff/diosar.toml BENCH --corner C --at temp=T --samples 0``)
on the first cut of the stage before it was committed in 3be7aa9, on the
schematic with the DAC extracted.
