Output common mode above its target
===================================

Symptom
   With an output sink of exactly k·I_B (49 units), the output common mode
   was 0.55 to 0.57 V at tt and 1.2 V, against 0.50 V (0.42·vdd).

Cause
   M3's drain sits near 0.5 V while M2's sits about 0.35 V below vdd, so
   M3 has about 0.3 V more Vsd than M2 and, through its output conductance,
   carries about 2.6% more than k·I_B. The surplus flows into R_L.

Fix
   The output sink has 51 units. The common mode is 504 mV at tt and 27 C.

The figures come from the schematic, in runs of the filter bench (signoff sim signoff/diosar.toml filter) at the time of the failure.
