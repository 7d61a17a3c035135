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
     - The d_cosim outputs change 1.4 ns after their cause in every bench,
       above the routed logic's slowest path from the comparator to the DAC
       (1.35 ns at the slow corner), and the flow holds the comparator's
       arrival as its input delay and the DAC's settling as its output
       requirement.
     - function and dc_linearity at every corner, flow_setup and flow_hold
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

Review of the first cut
-----------------------

The landed first cut was read again from its netlists, benches and CI logs,
with transients of both biquads loaded by the sampler and DAC near -1 dBFS.
Figures in the fix column come from the runs named in the last column, as
run by ``.ci/run`` on a clean clone of commit 34057b4, on the schematic of
the filter, comparator and sampler and the extracted DAC.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Filter HD3 at -1 dBFS was -47.8 dBc at tt, -48.2 dBc at ff and 0 C
       and -38.5 dBc at ss and 85 C in wide mode at 3 MHz, against the
       -55 dBc of the SNDR budget. At ss and 85 C the output sink entered
       triode at the negative peak.
     - fatal
     - The output sink is 2 µm long, the output common mode is 0.45·vdd and a
       fixed 0.7 pF sits on each output. HD3 rose to 45.6 dB below the
       fundamental at ss and 85 C and 50.7 dB at tt and 0 C. Three recorded
       attempts (output cascode, larger I_B, sink headroom) leave the static
       part of the output stage, so the rows stay open.
     - filter_hd3_wide and filter_hd3_lownoise (distortion bench, every
       corner at 0 and 85 C), listed in ``signoff/pending``
   * - R2
     - In wide mode the low-noise banks floated, and the output bank's lower
       plate swung from -0.21 to +0.25 V through its off NMOS switch.
     - serious
     - A small PMOS shorts each bank in wide mode, so its lower plate follows
       its node. The bank nodes stay between 0.26 and 1.03 V in wide mode.
     - distortion bench (``bank*_min_mv`` and ``bank*_max_mv`` in both modes)
   * - R3
     - The comparator's offset sigma was 2.2 mV at the sampled common mode
       and 4.8 mV at the lowest, where the last decisions are made.
     - serious
     - Not fixed. A current-limited tail, larger latch devices and a weaker
       tail each pushed the 1/2 LSB decision at ss past 1.7 ns, which the
       first cut meets with 15 ps to spare. The offset bench now prints the
       shift between both common modes with one draw, and the noise bench
       takes the comparator at both ends of its common mode.
     - comparator_offset, comparator_offset_low_cm (listed in
       ``signoff/pending``), comparator_decision and
       comparator_decision_low_cm, noise
   * - R4
     - The stress list left out M15, and the bench ran at vdd/3 over 0.1 to
       0.75 V while the top plates reach 0.83 V at ff.
     - serious
     - The stress figure covers every terminal pair of every device of the
       sampler through both edges at 0.42·vdd plus and minus 1.05 times that
       corner's full scale. The bootstrap capacitor's lower plate is grounded
       from hold2 and the phase chain is shorter. The row is met at ss and
       missed at tt (1.360 V) and ff (1.447 V), because every rail-to-rail
       node overshoots a limit equal to the ff supply.
     - sampler_stress (listed in ``signoff/pending``),
       sampler_on_resistance over the same range
   * - R5
     - The bias had no cascode, against the specification's cascode-mirror
       bias.
     - serious
     - The reference and distribution mirrors of the bias cell are cascoded.
       The filter's own sinks stay single devices, for the reason in the
       filter note.
     - filter bench margins, filter_startup
   * - R6
     - Noise had 3% margin (0.873 mV at tt and 85 C) on the schematic DAC.
     - minor
     - A fixed output capacitor narrows the output node's noise band. The row
       now stands on the extracted DAC, at 0.823 mV worst (ff, 85 C).
     - noise (extracted DAC, every corner at 0 and 85 C)
   * - R7
     - CI took 42 to 50 minutes on 8 cores, the power run alone 28 to 39.
     - serious
     - The power bench averages two frames, the function bench checks 20
       conversions in 1340 ns instead of 17 in 1750 ns, and each dc level
       runs 96 ns instead of 140 ns. Each bench's runs and CPU minutes are
       in the verification note.
     - CI time in ``doc/verification.rst``
   * - R8
     - No start-up was shown for the M1 gate replica and the flipped voltage
       follower.
     - minor
     - A start-up bench ramps vdd from 0 in 1 µs with ibias running, on the
       bias cell and both biquads with their load, in both modes.
     - filter_startup (every corner at 0 and 85 C)
   * - R9
     - Every bench repeats the same supply, PTAT, mixer and clock section,
       the function bench checked 17 conversions, and the dc levels follow
       the nominal full scale.
     - minor
     - The function bench checks 20 conversions, 16 of them wide at 15
       distinct phases. The dc levels follow the corner's vdd and its
       measured transresistance, and only C_T's MOS part is nominal. The
       shared section of the benches is still repeated, because moving it
       touches every deck that the sign-off simulates.
     - function_tt, function, dc_linearity

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The model had no track memory, while an 8 ns track at ss leaves about
       a fifth of the previous sample.
     - serious
     - The model holds y[n] = (1 - a)·x[n] + a·y[n-1] with a measured at
       each corner.
     - The model bench measures a at each corner and sample and prints it
       (model.track_memory: 0.193 at tt, 0.218 at ss, 0.169 at ff, from
       ``signoff sim signoff/diosar.toml model`` on commit 53f4172). The
       agreement bench's tone row agree_tone is missed (1.66 LSB rms at tt,
       commit 24e5fe1) and listed in ``signoff/pending``.
   * - P2
     - A late decision reached the code register and both DAC control
       registers through different gates, so the code and the DAC could
       disagree.
     - serious
     - Each decision is stored once, in a set latch for each capacitor, and
       the code is read from those latches.
     - The logic bench checks 3063 conversions against its own reference,
       1826 of their decisions too late for their window, with a slow
       comparator in one of its two parameter files (``signoff sim
       signoff/diosar.toml logic`` on commit d568c71, 0 failures). A
       late decision now lowers the N side of its capacitor
       (``doc/failures/logic-late-decision.rst``).
   * - P3
     - A 2.56 µm pitch fails TopMetal1 spacing between rows of different
       top-plate nets.
     - serious
     - Each row of the drawn grid carries one top-plate net, with rows of
       different nets 3.28 µm apart and units 2.59 µm apart along a row.
     - DRC of ``signoff/cdac.toml``
   * - P4
     - CI could not finish in 30 minutes once the model is in.
     - serious
     - Each whole-channel transient is cut to what its figure needs, and a
       model run is held to 1.5 CPU minutes.
     - CI time in ``doc/verification.rst``: 2223 s (37.1 minutes) for ``.ci/run`` on a clean clone of commit 575749b, 236 CPU minutes in all, with the model's 37 runs at 31 and the three faults' reruns at 1 CPU minute
   * - P5
     - cdac_linearity cannot tell a common-centroid array from a bunched one,
       because the kit's mismatch has no gradient.
     - serious
     - The placement bench reads each group's P and N centroids and the
       units without a full ring of neighbours from the drawn cell.
     - cdac_centroid and cdac_ring in ``signoff/cdac.toml``
   * - P6
     - No clocked register between the comparator and the DAC closes at
       250 MHz at the slow corner.
     - serious
     - The comparator's return-to-zero outputs set one latch for each
       capacitor while the counter points at it.
     - flow_setup (0.003 ns) and flow_hold (0.073 ns) on the routed block,
       with the comparator's arrival as input delay and the DAC's settling
       as output requirement (``signoff sim signoff/diosar.toml flow`` on
       the RTL of commit d568c71), and the logic bench.

Review of the landed channel, model and logic
---------------------------------------------

The channel as it landed with the resistive output load was read again from
its netlists, benches, notes and CI logs, with a clean-clone CI run of it, a
DC sweep of the kit's rppd model and single benches at single corners. The
same table holds the review of the transimpedance output stage that
replaced the load (T1 to T6). Figures in the last column come from
``.ci/run`` on a clean clone of commit 5d1a1bb, on the schematic with the
DAC extracted and on the model, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The drains of M3 and MS followed the output over ±0.25 V, so their
       output conductance was part of the load, and at 1.08 V the peaks
       brought both near their knees. No sizing of that stage reaches 55 dB
       of HD3 at ss and 85 C, because I_B·R_T stays near 1 V whatever k is.
     - fatal for the SNDR rows
     - M3 and MS drive the virtual ground of a fully differential
       transimpedance stage, so no transistor drain follows the output
       (``doc/filter.rst``). The folded output of the fallback was built
       beside it and dropped (``doc/failures/filter-folded-output.rst``).
     - filter_hd3_wide and filter_hd3_lownoise (58.6 and 57.1 dB at ff and
       0 C, the lowest), sndr_wide and sndr_lownoise (46.02 and 46.76 dB
       over 36 points)
   * - R5.2
     - The comparator's offset at ff was measured outside CI only: 3.85 mV
       at the sampled and 7.39 mV at the lowest common mode over 50
       samples.
     - serious
     - A comparator whose offset holds over the conversion's common-mode
       range (``doc/comparator.rst``), with the table of both common modes
       at all three corners.
     - comparator_offset (1.47 mV) and comparator_offset_low_cm (2.03 mV) at
       tt in CI, and the 50-sample runs at ss and ff in
       ``doc/comparator.rst`` (at most 2.60 mV)
   * - R5.3
     - The model sampled the tone 1.5 to 2.2 ns away from the transistors.
     - serious
     - The model reads the logic's delay from the assembly (it had kept
       0.6 ns after the assembly moved to 1.3 ns), and fits the filter over
       its passband alone. The remaining difference is the output stage's
       recovery from the track-start kick, which overshoots by an amount
       that grows with the kick (``doc/failures/model-agree-tone-tia.rst``).
     - agree_tone, missed with 1.225, 1.696 and 1.275 LSB at tt, ss and ff,
       and listed in ``signoff/pending``
   * - R5.4
     - The dc and agreement benches converted the same twelve levels on
       transistors twice, about 93 of 236 CPU minutes.
     - serious for CI time
     - One command bench, dc, converts the levels once and prints inl_lsb,
       code_error_lsb and the tone's figures. The benches that hold the
       filter share ``benches/sources.inc``.
     - dc_linearity, model_agreement, agree_tone. The dc bench took 47.2 CPU
       minutes, and the whole CI run 26.1 minutes and 197 CPU minutes
       (``doc/verification.rst``)
   * - R5.5
     - The noise row had 9% margin (0.823 mV at ff, 85 C), and the TIA adds
       to it.
     - serious
     - The comparator's share is lowered (``doc/comparator.rst``).
     - noise (0.832 mV at ss and 85 C, the comparator 0.234 mV of it)
   * - R5.6
     - The model's curvature came from a distortion run whose sampler
       tracked all the time, a condition that the channel never has.
     - minor
     - The model's filter run switches the sampler as a conversion does, 8 ns
       of track in every 40 ns frame (32 ns of hold in every 160 ns frame in
       low-noise mode), and takes the third harmonic from whole periods of
       the tone and the frame.
     - sndr_wide, sndr_lownoise (the model bench prints hd3_wide_db and
       hd3_lownoise_db, 75.2 and 64.1 dB at ss, 85 C, sample 3)
   * - R5.7
     - The flow's setup slack is 3 ps at the slow corner on the LSB read, and
       make demo compiled the model twice.
     - minor
     - make demo hands the compiled model to the demo. The setup slack is
       left as it is, because the row holds with it.
     - flow_setup (0.003 ns); make demo
   * - T1
     - No CMFB input pair works at the sensed common mode of 0.45·vdd at
       ss and 0 C.
     - serious
     - The CMFB senses both outputs through equal rppd resistors into a node
       shifted about 0.12 V down by a current sink, against a reference
       shifted the same way.
     - The filter bench prints the CMFB pair's tail margin (112 mV at ss and
       0 C, the lowest); tia_loop_cm_wide and tia_loop_cm_lownoise (59.7°)
   * - T2
     - The TIA has a second stable state, with the input pair off and VG
       near 0.85 V, that a supply ramp or source stepping reaches.
     - serious
     - A start-up clamp pulls the outputs down while the pair's tail sits
       near vdd (``doc/failures/tia-second-state.rst``).
     - filter_startup at every corner at 0 and 85 C (398 ns at most, every
       run in the right state); the start-up bench fails a run that ends
       with VG above vdd/2
   * - T3
     - A common mode of 0.45·vdd slows the first decision past 1.7 ns at
       ss.
     - serious
     - The CMFB sets 0.42·vdd, and I_shift keeps VG at 0.32 to 0.47 V.
     - comparator_decision (1185 ps at ss); the filter bench prints the
       output CM (0.417 to 0.419·vdd)
   * - T4
     - The OTA's noise was counted over too narrow a band, so the channel
       comes to about 0.83 mV, above the 0.80 mV budget.
     - minor
     - The budget's margin comes from the comparator.
     - noise, with its parts printed (0.832 mV)
   * - T5
     - R_F's reason was off by the full scale.
     - minor
     - R_F carries 0.25 V peak a side from about 5.7 µA.
     - none needed
   * - T6
     - With R_F at its low corner, a -1 dBFS tone needs 6.3 µA at ff and
       0 C, and the curvature of M2 grows with m².
     - minor
     - The distortion rows hold every corner (``doc/failures/tia-hd3-fast-corner.rst``).
     - filter_hd3_wide at ff and 0 C (58.6 dB)

Review of the landed channel and of the drawn core
--------------------------------------------------

The landed channel (commit 49f8d9f) was read again from its netlists,
benches, notes and a clean-clone CI run, with probes of single benches at
single corners, and the plan for the drawn comparator, sampler and clock
generator was reviewed before they were drawn (E1 to E4). Figures in the
last column come from ``.ci/run`` on a clean clone of commit eb7f275, with the
comparator, sampler, clock generator and DAC extracted from their layouts,
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The README and the datasheet presented the design as the
       specification's, while the comparator, the element that sets the
       sampled voltage and the filter's order differ from it.
     - serious
     - A table of deviations in the README and in the datasheet: what the
       specification names, what was built, and why, with the figures of
       what was replaced.
     - the tables themselves (no run)
   * - D2
     - The comparator's offset over mismatch was judged at tt alone in CI.
       Its figures at ss and ff came from runs outside CI, so a change that
       moved them would have landed unseen.
     - serious
     - The drawn comparator's own configuration judges the offset at the
       lowest common mode over 50 samples at tt, ss and ff, on its
       extraction.
     - comparator_offset_drawn (3.12, 3.42 and 3.49 mV at tt, ss and ff on the drawn cell against 4 mV; 2.31 to 2.76 mV on its schematic in the same bench)
   * - D3
     - The integrating drains carried no wiring. A difference of 1 fF
       between drainp and drainn is an offset of about 1.3 mV at ss and
       2 mV at ff, which moves the mean and which no mismatch sigma shows.
     - serious
     - The comparator is drawn with both sides mirrored about one axis, and
       its systematic offset is a row of its own at every corner. The
       offset bench prints the extracted capacitance of both drain and
       both latch nodes.
     - comparator_systematic_offset (0.066 to 0.125 mV, the largest at ff); cdrain_diff_ff and
       clatch_diff_ff of the offset bench (0.030 fF between the drains and 0.019 fF between the latch nodes at every corner)
   * - D4
     - The input full scale in current moves with R_F and the core's gain:
       the model bench at ss, 85 C, sample 3 fitted 48.2 kΩ against 43.7 kΩ
       nominal, so the nominal -1 dBFS current reaches the top code there.
     - minor
     - The datasheet gives the input full scale in µA at each corner and
       temperature from the gain that the model bench fits.
     - ``doc/datasheet_full_scale.rst`` (4.40 to 4.49 µA peak a side at ss, 5.27 to 5.32 at tt and 6.29 to 6.34 at ff)
   * - D5
     - The start-up bench reported 0 ns, a pass, whenever its supply ramp
       was longer than the simulated time, because an unsettled run gave
       the time left after the ramp, clamped at zero.
     - minor
     - The run lasts 1.2 µs past the ramp, and a run that does not settle
       in the right state reports the whole run with its ramp. The range
       of ramps that was run is in ``doc/filter.rst``.
     - filter_startup (398 ns at ss and 0 C, every run in the right state); ramps of 10 ns, 100 ns and 20 µs at ss,
       0 C on commit 66ad6e5 (the two short ramps leave the wide mode 5.33
       and 5.05 mV out after 1.2 µs, so they fail the row's 1000 ns)
   * - D6
     - agree_tone stays missed. A memory that depends on the step, fitted
       to the channel deck's steps, had not been tried.
     - minor
     - Tried as the fourth attempt: the memories after group-6, 5 and 4
       steps at tt were -0.026, +0.014 and +0.016, and the fitted memory
       gave 1.62 LSB rms against 1.225 LSB with the single memory, so it
       was taken out (``doc/failures/model-agree-tone-tia.rst``).
     - agree_tone, open in ``signoff/pending`` (1.500 LSB at ss, 0.866 at tt and 0.791 at ff)
   * - D7
     - The filter's devices keep little saturation margin at the peaks of
       a -1 dBFS tone: M1 16.8 mV at ff and 85 C, M2 26.0 mV at ss and 0 C,
       MB 32.6 mV and the TIA's M5 57.6 mV at ss and 85 C (clean-clone run
       of 49f8d9f).
     - minor now, serious once the filter is drawn
     - None yet. The HD3 rows hold, and the filter's drawing, which adds
       wiring drops and mismatch, must restore the margin.
     - filter_hd3_wide and filter_hd3_lownoise (58.6 and 57.1 dB at ff and 0 C, the lowest), with the margins
       printed by the distortion bench
   * - D8
     - The README and the datasheet gave 1.0 Vpp and ±6 µA a side at 1.2 V;
       the channel has 0.94 Vpp and ±5.3 µA.
     - minor
     - Both give the table's figures and list the full scale as a deviation.
     - ``doc/datasheet_full_scale.rst`` (no new run)
   * - D9
     - The DAC's unit plates broke the kit's M5.e in 272 places, 0.21 µm
       apart where two wide Metal5 lines need 0.24 µm, and the sign-off's
       DRC passed them.
     - serious
     - Units along a row are 2.59 µm apart, and an unshielded check of M1.e
       to M5.f runs on every drawn block in ``make check``
       (``doc/failures/cdac-layout-metal5-wide-space.rst``).
     - ``tests/test_wide_metal_space.py`` (272 on the DAC of 465d855, none in any block on 6f02fe8)
   * - D10
     - Outputs rising together set both latches of a capacitor, and the
       code and the DAC disagreed (1.43 LSB at ff, 0 C).
     - serious
     - cmpp locks out the N latch, and dacn needs a clear P latch.
     - dc_transition, overlap test
   * - E1
     - The sampler's stress script read every line of the cell as a kit
       device, so the extraction's wiring capacitors and floating-metal
       resistors would have voided the sampler bench.
     - serious
     - The script takes the kit's devices, passes over the extraction's
       wiring elements and still fails on an unknown model, with a
       known-answer case in the extracted style. Every probed inner net is
       labelled in its block's top cell.
     - tests/test_stress.py; the sampler bench on the drawn sampler at
       every corner (sampler_on_resistance 347 Ω at ss and 85 C; sampler_stress stays open at 1.450 V)
   * - E2
     - The drain balance was put three times too loose, and a single ABBA
       row of pull-ups cannot be mirrored.
     - serious
     - Pull-ups and latch NMOS in two cross-coupled rows with dummies at
       the row ends, on the pair's mirror axis.
     - comparator_systematic_offset; cdrain_diff_ff and clatch_diff_ff
   * - E3
     - A signed systematic offset with a lone max fails whenever it is
       negative, and a 9-step search leaves a 0.117 mV bracket.
     - serious
     - The row takes the larger absolute trip point of both common modes
       from a 12-step search (15 µV).
     - comparator_systematic_offset, and the planted fault
       comparator_drain_wire (caught at every corner, 0.73 to 1.33 mV)
   * - E4
     - The drawn core's simulation cost was not budgeted.
     - serious
     - Each block's cost was measured before its layout key landed: a power
       run at tt on a clean clone took 507 and 489 CPU seconds with the
       sampler or the clock generator drawn against 516 without, and a
       function run at tt 842 against 676 seconds with the whole core drawn.
       The offset bench and the model's comparator deck time their decisions
       with 10 ps steps, and the comparator's own bench resets for 1 ns and
       searches in 8 steps of 20 ps.
     - ``doc/verification.rst``; missed: .ci/run took 36.4 minutes and 269 CPU minutes (user time) on 8 cores on a clean clone of eb7f275, against 30 and 240
