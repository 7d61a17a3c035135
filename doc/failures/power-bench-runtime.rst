Long power run
==============

Symptom
   The power bench took 25.5 minutes at tt for 370 ns (signoff sim power at
   tt), close to a 30 minute limit, and was the longest run of CI.

Cause
   The 148 kit cells of the synthesised logic add about 1,800 PSP devices to the
   channel's 500, and each time point costs a full evaluation of all of them.
   On a 40 ns run, a print step of 100 ps in place of 20 ps saved about 16%
   and reltol of 1e-3 in place of 1e-4 about 25%, each giving the same power
   within 0.1%, and the KLU solver was slower. Over the whole 370 ns, reltol
   of 1e-3 stopped at 80 ns with "Timestep too small" on the clock node (CI
   run on a clean clone), so it was dropped.

Fix
   The bench averages over two frames after the priming frame, 50 to 130 ns,
   at the configuration's reltol of 1e-4. On the schematic at tt
   (``signoff sim signoff/diosar.toml power --corner tt`` on commit 35730e8,
   beside other runs) it took 18.7 CPU minutes and gave 1.131 mW, against
   22 CPU minutes and 1.128 mW over three frames. Its cost is nearly linear
   in the simulated time, about 8.5 CPU seconds a nanosecond, so the priming
   frame alone costs 7 minutes.
