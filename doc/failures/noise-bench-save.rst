Noise analysis that never ran
=============================

Symptom
   The noise bench stopped with "no data saved for Noise analysis" followed by
   "Too many iterations without convergence", although the same circuit
   converged in a transient and in an operating point.

Cause
   A .save card limited the saved vectors to a few node voltages. ngspice then
   keeps no noise vectors, aborts the noise analysis, and reports a misleading
   convergence failure after it.

Fix
   The noise bench has no .save card. Note also that onoise_total is already an
   rms voltage, so it is not square-rooted again.
