Full scale 10% short with the drawn array
=========================================

Symptom
   With the drawn array in the channel, the function bench measured an LSB
   of 3.533 mV at tt (``signoff sim signoff/diosar.toml function --corner
   tt`` on commit e2d1645), so the full scale was 0.905 Vpp against the
   1.0 Vpp that the filter's transresistance and every bench's tone level
   assume. The LSB implies an effective C_T of 340 units against 307.

Cause
   The attenuation capacitor was trimmed on the array, the sampler and a
   25 fF wire alone. The comparator's input adds about 6 units, and the top
   plates couple to each other through about 36 fF of drawn wiring. A
   differential step sees that coupling twice, which adds another 33 units.

Fix
   The attenuation capacitor is 11.35 µm square in place of 13.25 µm, about
   71 fF less, in the layout script and the schematic alike.
