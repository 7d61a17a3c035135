Model tone behind the transimpedance stage
==========================================

Symptom
   With the transimpedance stage, the dc bench at tt (``signoff sim
   signoff/diosar.toml dc --corner tt --samples 0`` on commit 3be7aa9) gave
   dc.tone_rms_lsb = 3.10 LSB (transistors 159 225 240 194 112 38 14 50,
   model 163 227 238 190 108 36 15 54). The model leads the transistors.

Cause
   A transient of the same channel that saved the filter outputs and the top
   plates, and one of the filter alone with the sampler holding, split the
   difference into three parts.

   1. The fit of the filter's poles up to twice the corner left the model
      0.7 ns early at 3 MHz. The filter alone gave 34.62 ns of delay at
      3.003 MHz in steady state, its AC run 34.40 ns and the fit 33.93 ns.
      Above the corner the stage's own loop shapes the response, which the
      three poles cannot follow.
   2. The model's sampling instant is the gate's half swing, while the top
      plate lags the output by the switch's RC, about 0.2 ns.
   3. The track memory is negative, because the stage overshoots as it
      recovers from the kick at the start of the track, and the overshoot
      grows with the kick. The channel deck gives -0.060 for a step of
      group 6, -0.043 for group 5 and -0.037 for group 4 at tt. Against
      the filter alone, the second tone sample, kicked by 0.24 V, shows
      -0.044, and the first, kicked from the reset state, about zero. A
      single memory cannot follow both.

Attempts
   Each was run as the model alone against the same transistor codes.

   1. The model reads the logic's delay from the assembly
      (``doc/failures/model-logic-delay.rst``). This is right, and it moves
      the model 0.7 ns later, so the difference grew.
   2. The poles were fitted with the sampler tracking instead of holding:
      163 228 238 190 108 36 15 54, 3.20 LSB. Behind the closed loop the
      DAC hardly moves the poles, so the model's output node keeps one load.
   3. The poles are fitted over the passband alone (commit 81097b5), which
      brings the model within 0.2 ns of the AC run at the tone. With that
      fit the model gives 2.18 LSB rms with the measured memory of -0.06,
      1.06 LSB with no memory and 0.94 LSB with -0.02.

   4. The memory was made to depend on the kick, a = a0 + a1·|k| with
      k the previous held value less the present output, fitted by least
      squares to the memories that the channel deck measured after a
      group-6, a group-5 and a group-4 step (each track after 32 ns of
      hold, as in a frame) and never to the transistors' tone. At tt on
      commit 5b95e2f (``signoff sim signoff/diosar.toml dc --corner tt
      --samples 0`` with the deck extended by the two tracks) the three
      memories were -0.0260, +0.0144 and +0.0155 for steps of 235, 118
      and 59 mV, so the fit gave a0 = +0.036 and a1 = -0.251 /V. With the
      same transistor codes (161 227 241 194 111 36 12 50) the model gave
      162 228 240 194 107 35 13 50, 1.62 LSB rms, against 163 228 241 193
      109 35 12 51 and 1.225 LSB with the single group-6 memory. The
      smaller steps leave a positive memory, the stage's own incomplete
      settling, and the tone's fourth and fifth samples, which follow
      kicks near the group-6 step, moved the wrong way. The extension was
      taken out again.

   The memory stays the one that the channel deck measures, because
   choosing it from the transistors' tone would tune the model to the row
   that judges it. agree_tone stays open in ``signoff/pending``.
