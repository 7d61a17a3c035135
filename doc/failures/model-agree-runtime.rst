Agreement bench over its CPU budget
===================================

Symptom
   One run of the agreement bench at tt took 1425 CPU seconds (23.8 minutes)
   against a budget of 10 minutes a corner.

Cause
   The whole channel costs about 1.0 CPU s per simulated ns on this machine,
   and each DC level needs the priming frame and one valid frame (79.5 ns,
   75 to 84 s). The twelve levels take about 16 minutes, the tone of 8
   conversions after the priming frame (359.5 ns) about 6, and the block
   runs of the model about 1.

   Two ways to shorten the runs were tried on one level (2 µA a side, tt,
   sample 1 of the model bench). A 100 ps step limit instead of 20 ps saved
   10% (75.5 against 84.1 s) and was not kept. The priming frame's code was
   178 where the valid frame gave 177, because its sampler starts without a
   charged bootstrap capacitor, so the priming frame cannot stand in for the
   valid one.

Fix
   None yet. The tone could be cut to 4 conversions (about 3 minutes
   saved), which leaves the DC levels alone at about 16 minutes.
