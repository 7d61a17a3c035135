SNDR rows held down by the filter's third harmonic
===================================================

Symptom
   The model misses sndr_wide (45 dB) and sndr_lownoise (46 dB) at most
   points. At ss, 85 C, sample 1 it gives 42.77 dB in wide mode and 43.22 dB
   in low-noise mode.

Cause
   The filter's third harmonic at -1 dBFS is 45 to 50 dB below the
   fundamental (filter_hd3_wide and filter_hd3_lownoise), against the 55 dB
   that the SNDR budget assumes. The same parameter file with the curvature
   k3 set to zero in both modes gives 46.75 dB in wide mode and 47.56 dB in
   low-noise mode, so the quantisation, the noise, the DAC weights, the
   comparator and the track memory together meet both rows, and the filter's
   distortion alone takes them below.

Fix
   None in this cut. The filter's output stage was changed in three
   recorded attempts (doc/failures/filter-hd3-*.rst), and each left the
   static nonlinearity of M3 and the output sink at 1.08 V. Both SNDR rows
   stay in signoff/pending with their best figures.

The parameter file is the model bench's at ss, 85 C, sample 1 (signoff sim
signoff/diosar.toml model --corner ss --samples 2 on commit 53f4172), and
both SNDR pairs come from python3 -m diosar.model's sndr_of on commit
d568c71 (RTL with the late-decision switch), seed 1.
