Model tone behind the transimpedance stage
==========================================

Symptom
   With the transimpedance stage, the dc bench at tt (``signoff sim
   signoff/diosar.toml dc --corner tt --samples 0`` on commit 3be7aa9) gave
   dc.tone_rms_lsb = 3.10 LSB (transistors 159 225 240 194 112 38 14 50,
   model 163 227 238 190 108 36 15 54). The model leads the transistors.

Cause
   Three parts were found, each by a run of the model alone against the same
   transistor codes and a transient of the same channel that saved the
   filter outputs and the top plates.

   1. The fit of the filter's poles up to twice the corner left the model
      0.7 ns early at 3 MHz against the AC run it was fitted to, because the
      stage's own loop shapes the response above the corner. A steady-state
      transient of the filter with the sampler holding gave 34.62 ns of
      delay at 3.003 MHz, the AC run 34.40 ns and the fit 33.93 ns.
   2. The sampler's aperture puts the model's sampling instant at the
      gate's half swing, while the top plate lags the output by the switch's
      RC, about 0.2 ns.
   3. The track memory is negative, because the stage overshoots as it
      recovers from the kick at the start of the track, and the overshoot
      grows with the kick. The channel deck gives -0.060 for a step of
      group 6, -0.043 for group 5 and -0.037 for group 4 at tt. The second
      tone sample, kicked by 0.24 V, shows -0.044 against the filter run
      with the sampler holding, and the first, kicked from the reset state,
      about zero. A single memory cannot follow both.

Fix
   The filter is fitted over its passband alone (commit 81097b5), which
   brings the model within 0.2 ns of the AC run at the tone. With that fit,
   the model alone gives 2.18 LSB rms against the same codes with the
   measured memory of -0.06, 1.06 LSB with no memory and 0.94 LSB with
   -0.02. The memory stays the one that the channel deck measures, because
   choosing it from the transistors' tone would tune the model to the row
   that judges it.
