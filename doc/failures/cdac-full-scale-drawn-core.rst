Full scale 4% short with the drawn core
=======================================

Symptom
   With the comparator, sampler and clock generator drawn, the model bench
   at tt measured a full scale of 0.9058 Vpp with the comparator on the top
   plates, against 0.9441 Vpp with their schematics (``signoff sim
   signoff/diosar.toml model --corner tt --samples 0`` on commit af699ac
   and on a clean clone of 7ef5e41). The budget is 2%.

Cause
   The extraction adds wiring to both top plates: about 26 fF on each
   comparator input, whose gate line runs along the 116 µm pair, and about
   9 fF on each of the sampler's top-plate tracks. The attenuation
   capacitor had been trimmed without them, so C_T rose from about 325 to
   339 units.

Fix
   The attenuation capacitor is 10.45 µm square in place of 11.35 µm, about
   30 fF less, in the layout script and the schematic alike. The same run
   then gave 0.9409 Vpp, 0.3% below the schematic core's, and signoff run
   signoff/cdac.toml passed with the smaller capacitor.
