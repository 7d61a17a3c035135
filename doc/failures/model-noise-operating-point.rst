Model channel deck's noise operating point at one sample
========================================================

Symptom
   In ``.ci/run`` on a clean clone of commit 4450b79, one of the 36 model
   runs (ss, 0 C, sample 6) stopped with "Transient op failed, timestep too
   small" in ``benches/model/channel.sp``, so sndr_wide and sndr_lownoise
   had no value there and the sign-off failed.

Cause
   The .noise run in wide mode forces each boosted gate to its tracking
   voltage through a resistor, and its operating point is found from
   scratch after the transient. Through 1 kohm, gmin stepping, source
   stepping and the pseudo-transient all failed for that mismatch draw. The
   same operating point converged in a deck that held only the noise run,
   and with 300 ohm, 3 kohm or 10 kohm in the whole deck, so the failure is
   one of convergence, not of the circuit.

Fix
   The gates are forced through 300 ohm. The same forcing through 1 kohm had
   also given a low-noise sampled noise of 0.813 mV at ss, 0 C, sample 4 in
   that run, against 0.45 to 0.51 mV at every other point, which is an
   operating point that converged elsewhere. Through 300 ohm that sample
   gives 0.453 mV (.ci/run on a clean clone of commit 5d1a1bb). The sampled noise of that sample
   is 0.711 mV both through 300 ohm and through 10 kohm, and the six
   samples at ss and 0 C (``signoff sim signoff/diosar.toml model --corner
   ss --at temp=0 --samples 6``) gave 46.69 to 47.22 dB in wide mode and
   47.09 to 47.74 dB in low-noise mode.
