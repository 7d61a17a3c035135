Design review
=============

The plan was read against the specification and its locked limits before any
circuit was drawn, and a second reading followed. Each finding below was worked
by hand at the worst corner. The table keeps the failing case, its severity,
the fix, and the run that covers it. A run named as a later step does not exist
yet, and its row or part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - At ss, 1.08 V and 0 C, with M1 and M2 both at gm/I 7, M2 stays saturated
       only for X below 0.80 V while X sits 0.77 V above M1's gate, so M1's gate
       has no valid range across the corners.
     - fatal
     - M1 runs in weak inversion in its own n-well with its bulk on X, and its
       gate comes from a replica of M2 and M1 in the bias cell.
     - filter bench (saturation margins of M1, M2, M3 and both sinks at every
       corner and both temperatures), function and dc_linearity at ss
   * - O2
     - An output common mode set by R_L·(k·I_B - I_sink) lands at 0.53 V at ss,
       and the +80% level drives M3's cascode into triode.
     - serious
     - Split rppd load with a sink matched to k·I_B, M3 long and without a
       cascode, and a mixer model that carries no DC. The common mode is now
       0.42·vdd (second review, case 2).
     - dc_linearity at ss, ``out_cm_mv`` of the function and filter benches
   * - O3
     - At ss and 0 C the thresholds of both devices of a plain transmission
       gate add up to about 1.06 V, so near 0.5 to 0.6 V neither conducts well.
     - serious
     - The NMOS of each gate is bootstrapped to Vin + vdd while tracking.
     - sampler bench (on-resistance from 0.1 to 0.75 V at every corner),
       function at ss
   * - O4
     - At a sampled common mode of 0.5 V the PMOS pair has almost no overdrive at
       ss and needs 2 to 4 ns to regenerate, against 1.7 ns.
     - serious
     - The comparator is sized for the input common mode of the channel, and the
       offset bench times a 1/2 LSB decision at every corner.
     - offset bench (``tdec_ps``), function at ss
   * - O5
     - valid would pulse only when data changed.
     - minor
     - valid pulses once every frame. The priming frame after reset is the only
       frame without it.
     - function bench (a conversion without valid counts as wrong), logic bench
       (later step)
   * - L1
     - A drawn DAC had no configuration that could pass.
     - fatal for the checks
     - The drawn array gets ``signoff/cdac.toml`` of kind analog with its own
       locked limits, and the models configuration simulates its extraction.
     - later step (drawn DAC)
   * - L2
     - At 1.08 V the top of the swing compressed by about 1 LSB.
     - serious
     - As O2.
     - dc_linearity at ss, the model's HD3 block run (later step)
   * - L3
     - The mixer's 100 kΩ returned to 0.7 V injected DC and damped Q, so the
       corner at ss and 85 C fell near 7.3 MHz.
     - serious
     - The mixer's resistor is returned through a large capacitor, and the
       -3 dB corner rather than f0 is centred.
     - filter_wide and filter_lownoise at 0 and 85 C
   * - L4
     - The worst SNDR corner was never simulated.
     - minor
     - The SNDR rows run at 0 and 85 C at every corner.
     - sndr_wide and sndr_lownoise (later step, model)
   * - L5
     - If zero outputs meant hold, the AC and noise benches would lose the
       sampler and DAC at their operating point.
     - minor
     - All-zero logic outputs mean track, bottom plates at vdd and the
       comparator idle, and every bench holds rst_n low for two clocks.
     - filter and noise benches at their operating point, logic reset test
       (later step)
   * - B1
     - Filter HD3 was -51 dBc rather than -60 dBc.
     - serious
     - The plan raised I_B to 35 µA. A transient of both biquads on the
       schematic, with the sampler and DAC as load, at ff and 0 C and a
       -1 dBFS tone at 3 MHz, gave -48.4 dBc for the first cut, mostly static
       nonlinearity of the output stage, and -48.8 dBc after I_B was lowered
       to 22.5 µA to meet the noise row. That transient is not a bench of the
       project. Still open.
     - sndr rows at ff and 0 C, the model's HD3 block run (later step)
   * - B2
     - At constant current the spread of f0 filled the ±25% window.
     - serious
     - ibias is the chip's PTAT reference.
     - filter_wide and filter_lownoise at 0 and 85 C
   * - B3
     - The noise budget left out M1 and the output sink.
     - minor
     - Budget of 0.82 mV with the comparator at 0.35 mV, and a low-noise output
       bank. The first cut gave 0.96 mV for the channel alone, so I_B went down
       to 22.5 µA with longer M2 and M3, as recorded in the note on wide-mode
       noise.
     - noise bench, which prints its parts
   * - B4
     - Logic power was low.
     - minor
     - 0.45 mW for the logic in the budget.
     - power row, with the logic as kit cells
   * - B5
     - The power bench is the longest run.
     - note
     - It stays short enough for CI.
     - CI time of each landing

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A sampler too weak to acquire in 8 ns converts stale samples, and a
       check of each code against the held voltage alone still passes.
     - serious
     - The function bench applies a tone of 1.05 times full scale in both modes
       and counts a conversion as wrong when the held voltage differs by more
       than 1 LSB from the filter output at the sampling edge, after one
       aperture delay fitted to all samples.
     - function_tt, function
   * - S2
     - At ss and 1.08 V the output falls to about 0.135 V at negative full
       scale, where a cascoded sink cannot work and a single NMOS sink near
       weak inversion is too noisy.
     - serious
     - Uncascoded output sinks at gm/I near 8 and an output common mode of
       0.42·vdd.
     - dc_linearity at ss, noise
   * - S3
     - Half-cycle paths between comparator, logic and DAC were neither budgeted
       nor timed, and a logic with no delay flatters them.
     - serious
     - The d_cosim outputs change 0.6 ns after the clock, a slow-corner
       estimate for kit flip-flops, in every bench. Input and output delays of
       the flow follow with the flow.
     - function and dc_linearity at every corner, flow rows (later step)
   * - S4
     - Monotonic switching lowers the comparator's common mode during a
       conversion, so its offset moves, and an offset measured at one common
       mode can pass while another fails.
     - serious
     - The offset bench measures the offset at the sampled and at the lowest
       common mode with the same mismatch draw, and both are held to 4 mV. The
       model will take an offset for each decision.
     - comparator_offset and comparator_offset_low_cm, model (later step)
   * - S5
     - At a DC operating point and after a long reset the bootstrap capacitor's
       charge is undefined, so the switch is weaker than in real tracking, the
       noise reads low and the first frame converts a stale sample.
     - serious
     - The logic runs one priming frame after reset whose code is not flagged
       valid, so the bootstrap capacitor is charged before the first valid
       conversion. The noise bench measures the boost late in a track phase in
       a transient and holds each boosted gate there for its .noise run. With
       the first-cut filter at tt and 27 C, a copy of the channel part of that
       bench on the schematic read 0.93 mV at the bare operating point and
       0.96 mV with the gates held.
     - function (the priming frame is not counted), noise
