Model filter deck without a DC path at the top plates
======================================================

Symptom
   In .ci/run on a clean clone of commit 4d25029, 12 of the 36 model bench
   runs (tt and ff at 0 C, every sample) stopped with "Transient op failed,
   timestep too small" in the filter deck, so sndr_wide and sndr_lownoise
   had no value there.

Cause
   The deck's AC run holds the sampler, which leaves both top plates tied to
   capacitors alone. The operating point then has floating nodes, and gmin
   and source stepping found no solution at those corners.

Fix
   Each top plate returns through 1 Gohm to 0.42·vdd, which puts the leak
   below 1 kHz against C_T. The model bench then ran at tt 0 C (45.77 dB),
   ff 0 C (45.71 dB) and ss 85 C (43.41 dB) on the nominal sample (signoff
   sim on commit 575749b), and all 36 points ran in .ci/run on 575749b.
