TIA loop probe with the sampler holding
=======================================

Symptom
   The filter testbench gave a differential loop gain of 0 dB at every
   frequency with the sampler holding, and a phase margin of 9 degrees.

Cause
   Two faults in the testbench. With ``hold`` at vdd the top plates float,
   so the operating point failed and fell back to an unsettled transient one.
   And ``reset`` restores the mixer's AC sources, which then drove the loop
   during the probe.

Fix
   The testbench gives each top plate a DC path of 1 GΩ to 0.42·vdd, and sets
   the mixer's AC sources to 0 after every ``reset``.

The figures come from runs of the filter, distortion and start-up benches
(``signoff sim signoff/diosar.toml BENCH --corner C --at temp=T --samples 0``)
on the first cut of the stage before it was committed in 3be7aa9, on the
schematic with the DAC extracted.
