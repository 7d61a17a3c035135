Buried layer of the clock generator's well taps too narrow and too close
========================================================================

Symptom
   The first drawn cell failed DRC with two NBL.a errors (nBuLay narrower
   than 1.00 µm) and four NBL.b errors (nBuLay closer than 1.5 µm) along the
   vdd rail. LVS and extraction passed.

Cause
   The vdd rail held one ntap1 of 1 by 1 µm under each of the five columns,
   1.6 µm apart. The ntap1 PCell draws an nBuLay shape 0.24 µm larger than
   its tap on every side, so neighbouring shapes were 0.12 µm apart. The
   NBL.a errors were reported at x = 6.33 µm, near the last tap, and were
   not traced further because the fix below removed them too.

Fix
   Each rail now sits on a single long tap (ntap1 and ptap1 of 7.6 µm), so
   the nBuLay is one shape along the whole rail. DRC is clean, and the taps
   still reach every column.

The figures come from `signoff run signoff/clkgen.toml --only drc,lvs,pex`
on the first cut (DRC and LVS have no corner).
