Model tone lagging the transistors
==================================

Symptom
   The first agreement run at tt (``signoff sim signoff/diosar.toml agree
   --corner tt`` on commit 1f22a41) matched the twelve DC levels within
   1 LSB, but the 8 tone codes differed by 4.49 LSB rms (transistors
   167 225 239 194 113 40 15 50, model 163 222 240 200 120 45 15 45). A
   sine fit of both gave the same amplitude (114.3 LSB) and a model that lags
   by 2.9 ns.

Cause
   The filter's poles were fitted to an AC run with the sampler tracking, so
   the DAC loaded the output node all the time and put the output pole at
   12.6 MHz. In the channel the DAC hangs on the output only during the 8 ns
   track, and the track memory already accounts for the charge that it
   shares there. The model counted that load twice, as extra phase lag.

Fix
   The AC run of ``benches/model/filter.sp`` holds the sampler, which moves
   the fitted output pole to 22.3 MHz at tt. The model alone, run again with
   the new parameters against the same transistor codes, gave
   169 226 238 193 111 39 15 51, 1.27 LSB rms, with the model now sampling
   about 0.8 ns later than the transistors. The DC levels did not move. The
   third harmonic is still taken with the sampler tracking, as in the
   distortion bench. The whole agreement bench at tt on that commit
   (24e5fe1) gave agree.tone_rms_lsb = 1.66 LSB (transistors
   167 224 237 193 113 41 17 52, model 169 226 238 193 111 39 15 51) and
   agree.code_error_lsb = 1.

   That model still held two timing errors of its own. The held sample was
   interpolated between the last two filter steps, which reads the output
   half a step (0.5 ns) early, and the testbench's input reached the filter
   a quarter step (0.25 ns) late. The held sample is now extrapolated from
   the last step, and the testbench gives the filter the input of its next
   step. Against the same transistor codes the model then gave
   170 226 238 192 110 38 16 53, 2.18 LSB rms (2.09 LSB without noise),
   sampling about 1.5 ns later than the transistors. With the output pole
   of the tracking sampler the same model samples about 2.2 ns earlier, so
   the transistors lie between the two fits. The cause of the remaining
   difference has not been found, and agree_tone is missed.
