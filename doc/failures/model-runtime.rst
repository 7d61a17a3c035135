Model too slow for the model bench
==================================

Symptom
   The first cut of the model took 7.7 s for 1024 wide-mode conversions and
   24 s for 1024 low-noise conversions in Icarus, a third of the model
   bench's 1.5 CPU minutes before any block run.

Cause
   Each side of the filter recomputed its bilinear coefficients at every
   0.25 ns step, and the input ports carried expressions that were evaluated
   again at every change of the input.

Fix
   The coefficients are computed once for each mode when the parameters are
   read, the step is 0.5 ns with the held sample interpolated between the
   last two steps, and the inputs of each side are set by one block. The same
   runs take 2.8 s and 9.1 s.

Times are CPU seconds of ``vvp`` on this machine with a hand-written
parameter file.
