# diosar

diosar is an 8-bit successive-approximation ADC with its own anti-alias filter,
on IHP SG13G2. It converts one band of a frequency-interleaved receiver. The
mixer ahead of it delivers the band as a differential baseband current, and a
current-mode second-order lowpass turns that current into the voltage that the
converter samples. The mode pin chooses the speed:

| Mode | mode pin | Filter corner | Sample rate |
|---|---|---|---|
| wide | 0 | 10 MHz | 25 MS/s |
| low-noise | 1 | 2.5 MHz | 6.25 MS/s |

```
           mixer (bench)                diosar
  iinp ──► 100 kΩ, 0.2 pF ──► biquad ──► M3 ──► vgp ┐      ┌─► outp ──TG──► topp ──┬── cdac P
  iinn ──► 100 kΩ, 0.2 pF ──► biquad ──► M3 ──► vgn ┴─ TIA ┴─► outn ──TG──► topn ──┼── cdac N
  ibias ──► bias ──► biquad sinks, M1 gate, TIA bias                               │
  clk ──► clkgen ──► clk_logic, clk_cmp ──► comparator ◄───────────────────────────┘
  rst_n, mode ──► sar_logic (d_cosim) ──► dacp, dacn, hold ──► data[7:0], valid
```

Each biquad is a flipped voltage follower of two PMOS devices and two
capacitors, with ω0 = √(gm1·gm2/(C1·C2)) and Q = √(gm2·C1/(gm1·C2)). The mode pin
switches its capacitor banks. The output replica M3 copies the filtered
current into the virtual ground of a fully differential transimpedance stage
(TIA), whose rppd feedback resistors R_F turn it into the sampled voltage, so
that no transistor drain follows the output swing. A transmission gate with a bootstrapped NMOS
samples each output onto the top plate of a binary capacitor DAC of cap_cmim
units, and a double-tail comparator with a PMOS input pair resolves eight bits by monotonic
switching. Each decision sets the DAC through a set latch of the SAR logic,
from which the code is also read. The bias cell copies ibias through
cascoded mirrors. The converter's core is drawn: the DAC array with its
bottom-plate drivers, the comparator, the sampler and the clock generator,
each by a short KLayout script with the matching that it needs, and every
channel bench simulates their extraction. The filter and the bias cell are
still simulated from their schematics.

## Deviations from the specification

Four parts of the design differ from what the specification names. Three
were changed because the named part missed a row by a measured amount; the
fourth, the full scale, follows from the DAC's reference and the load on its
top plates.

| Specification | Built | Reason |
|---|---|---|
| StrongARM comparator | double-tail latch with a PMOS input stage | The StrongARM's offset sigma at the lowest common mode of a conversion (0.21·vdd) was 4.69 mV at tt and 7.39 mV at ff against the 4 mV limit (offset bench, 50 samples, on the StrongARM schematic before commit 4311c6b). Built from separate instances it was estimated near 4.3 mV at ff (`doc/failures/comparator-separate-instances.rst`). |
| rppd load resistors that set the sampled voltage | rppd feedback resistors R_F of a fully differential transimpedance stage | With the resistive load the filter's HD3 was 45.6 dB below the fundamental at ss and 85 C, and the model's SNDR 42.53 dB there against 45 dB (`.ci/run` on a clean clone of 575749b). The output drain followed the swing, and no drain does now. |
| second-order lowpass | the biquad and the real pole R_F·C_F of the transimpedance stage (third order) | The real pole narrows the band in which the noise of the output replica, its sink and R_F reaches the sampler. The biquad itself is the specified current-mode second-order lowpass. |
| 1.0 Vpp differential full scale | 2·vdd·128·Cu/C_T, 0.94 Vpp at 1.2 V (0.86 at 1.08 V, 1.01 at 1.32 V) and ±5.3 µA peak a side at tt | The DAC's reference is the supply, and the comparator, the sampler and the wiring add to C_T (datasheet, Input full scale, from `.ci/run` on a clean clone of eb7f275). |

## Results

Every figure below comes from `.ci/run` on a clean clone of commit eb7f275
(`signoff run` on each configuration in `signoff/`), as the worst over the
corners, temperatures and samples that the row names. The source column says
what was simulated: the channel with the comparator, sampler, clock
generator and DAC extracted from their drawn layouts and the filter and bias
cell from their schematics, a drawn block alone from its extraction, the
real-number model with the block figures of that corner and sample, the RTL
in Icarus, or the logic routed by OpenROAD. Rows marked open are in
`signoff/pending`.

| Row | Limit | Figure | Worst at | Source | Status |
|---|---|---|---|---|---|
| function_tt, wrong conversions at tt | 0 | 0 | tt | extracted core and DAC | met |
| function, wrong conversions | 0 | 0 | tt, ss, ff | extracted core and DAC | met |
| dc_linearity, largest distance from the best-fit line | ≤ 1 LSB | 0.430 LSB | tt | extracted core and DAC | met |
| filter_wide, -3 dB corner | 7.5 to 12.5 MHz | 8.16 to 10.24 MHz | ss, 85 C | extracted core and DAC | met |
| filter_lownoise, -3 dB corner | 1.875 to 3.125 MHz | 2.079 to 2.921 MHz | ff, 0 C | extracted core and DAC | met |
| filter_loop_wide, phase margin | ≥ 45° | 65.8° | ss, 0 C | extracted core and DAC | met |
| filter_loop_lownoise, phase margin | ≥ 45° | 68.2° | tt, 0 C | extracted core and DAC | met |
| noise, wide mode, .noise estimate | ≤ 0.9 mV rms | 0.828 mV rms | ss, 85 C | extracted core and DAC | met |
| comparator_offset, sigma of 50 samples | ≤ 4 mV | 2.59 mV | tt | extracted core and DAC | met |
| power, wide mode | ≤ 2.0 mW | 1.743 mW | tt | extracted core and DAC, logic as kit cells | met |
| sndr_wide, -1 dBFS near 3 MHz | ≥ 45 dB | 45.97 dB | ss, 85 C, sample 3 | model | met |
| sndr_lownoise, -1 dBFS near 0.8 MHz | ≥ 46 dB | 46.92 dB | ff, 85 C, sample 3 | model | met |
| model_agreement, twelve DC levels | ≤ 1 LSB | 1 LSB | tt, ff | model against extracted core and DAC | met |
| logic_bench, wrong conversions | 0 | 0 |  | RTL and model in Icarus | met |
| logic_bench_length, conversions checked | ≥ 1000 | 3063 |  | RTL and model in Icarus | met |
| logic_reset, unknown outputs after reset | 0 | 0 |  | RTL in Icarus | met |
| flow_violations, routing DRC and antenna | 0 | 0 |  | routed logic | met |
| flow_setup, worst setup slack | ≥ 0 ns | 0.003 ns | slow | routed logic | met |
| flow_hold, worst hold slack | ≥ 0 ns | 0.073 ns | fast | routed logic | met |
| comparator_offset_stretch | ≤ 2.5 mV | 2.59 mV | tt | extracted core and DAC | missed (stretch) |
| sndr_lownoise_stretch | ≥ 47 dB | 46.92 dB | ff, 85 C, sample 3 | model | missed at 4 of 36 points (stretch) |
| dc_transition (own row), steps outside the codes either side of a level on a transition, ff, 0 C | 0 | 0 | ff, 0 C | extracted core and DAC (a753e00) | met |
| sndr_wide_typical (own row), tt, nominal sample | ≥ 45 dB | 46.98 dB | tt | model | met |
| agree_tone (own row), rms code difference over 8 tone conversions | ≤ 1 LSB | 1.500 LSB | ss | model against extracted core and DAC | open, missed at ss |
| filter_startup (own row), settling after a 1 µs supply ramp | ≤ 1000 ns | 398 ns | ss, 0 C | extracted core and DAC | met |
| tia_loop_diff_wide (own row), TIA differential loop | ≥ 45° | 95.1° | ff, 85 C | extracted core and DAC | met |
| tia_loop_cm_wide (own row), TIA common-mode loop | ≥ 45° | 59.7° | ff, 85 C | extracted core and DAC | met |
| tia_loop_diff_lownoise (own row) | ≥ 45° | 89.7° | ff, 85 C | extracted core and DAC | met |
| tia_loop_cm_lownoise (own row) | ≥ 45° | 59.8° | ff, 85 C | extracted core and DAC | met |
| filter_hd3_wide (own row), dB below the fundamental | ≥ 55 dB | 58.6 dB | ff, 0 C | extracted core and DAC | met |
| filter_hd3_lownoise (own row) | ≥ 55 dB | 57.1 dB | ff, 0 C | extracted core and DAC | met |
| comparator_offset_low_cm (own row), sigma of 50 samples | ≤ 4 mV | 3.73 mV | tt | extracted core and DAC | met |
| comparator_systematic_offset (own row), nominal trip point at both common modes | ≤ 0.5 mV | 0.125 mV | ff | extracted core and DAC | met |
| comparator_decision (own row), 1/2 LSB at the sampled CM | ≤ 1700 ps | 1433 ps | ss | extracted core and DAC | met |
| comparator_decision_low_cm (own row) | ≤ 1700 ps | 1233 ps | ss | extracted core and DAC | met |
| sampler_on_resistance (own row) | ≤ 1000 Ω | 347 Ω | ss, 85 C | extracted core and DAC | met |
| sampler_on_resistance_ss_high (own row), slow devices at 1.32 V | ≤ 1000 Ω | 223 Ω | ss, 85 C, 1.32 V | extracted core and DAC | met |
| sampler_stress (own row) | ≤ 1.32 V | 1.450 V | ff | extracted core and DAC | open, missed |
| DRC and LVS of cdac, comparator, sampler and clkgen | clean, matched | clean, matched |  | layout | met |
| cdac_linearity (cdac.toml), worst of 20 samples | ≤ 1 LSB | 0.281 LSB | tt | extracted DAC | met |
| cdac_centroid (cdac.toml), groups 6 to 1 | ≤ 0.5 µm | 0.0 µm |  | layout | met |
| cdac_ring (cdac.toml), units without four neighbours | 0 | 0 |  | layout | met |
| comparator_offset_drawn (comparator.toml), sigma of 50 samples at 0.21·vdd | ≤ 4 mV | 3.49 mV (3.12 at tt, 3.42 at ss, 3.49 at ff) | ff | extracted comparator alone | met |
| sampler_switch_ron (sampler.toml) | ≤ 1000 Ω | 339 Ω | ss, 85 C | extracted sampler alone | met |
| clkgen_delay (clkgen.toml), clk to clk_cmp | ≤ 200 ps | 145 ps | ss, 85 C | extracted clock generator alone | met |

After that run the DAC's units were moved 2.59 µm apart along a row, so that
their Metal5 plates meet the kit's M5.e rule
(`doc/failures/cdac-layout-metal5-wide-space.rst`). In `.ci/run` on a clean
clone of a754477 every row of the table gives the same figure but five. On
the model, sndr_wide is 45.95 dB (ss, 85 C, sample 2), sndr_lownoise and
sndr_lownoise_stretch 46.76 dB (ff, 85 C, sample 1, the stretch row missed
at 1 of 36 points) and sndr_wide_typical 46.96 dB. On the extracted DAC
alone, cdac_linearity is 0.206 LSB.

After that the SAR logic's latches were made to lock each other out when
both comparator outputs rise together (`doc/failures/logic-overlap-both-latches.rst`),
and the logic's outputs in the channel benches moved from 1.3 to 1.5 ns
after their cause. In `.ci/run` on a clean clone of ddfe048 sndr_wide was
46.05 dB, sndr_lownoise 46.86 dB and sndr_wide_typical 46.87 dB on the model,
and agree_tone 1.225 LSB at tt and 1.581 at ss, so the delay was set to 1.4 ns
(commit a753e00). In `.ci/run` on a clean clone of a753e00 agree_tone is
0.866 LSB at tt, 1.500 at ss and 0.866 at ff, sndr_wide 46.07 dB (ss, 85 C,
sample 1), sndr_lownoise 46.87 dB (ff, 85 C, sample 1), sndr_wide_typical
46.94 dB and dc_transition 0 steps. The routed logic of a753e00 gives
flow_setup 0.0175 ns and flow_hold 0.0747 ns.

Six planted faults are caught: a C2 bank switch on the wrong mode polarity
(filter_wide, 2.95 MHz), the TIA's output loads drawn with 5 fingers instead
of 15 (the model's SNDR at tt falls to 20.64 dB), the code read from the N
latches (logic_bench, 914 wrong conversions), the N latch's set condition
without cmpp (logic_bench, 30 failed frames of the overlap test), an 8 µm stub of Metal2 on the
comparator's drainp alone (comparator_systematic_offset, 0.73 to 1.33 mV at
every corner) and a DAC unit strapped to its neighbouring group (LVS of
cdac).

The SNDR of the worst point, ss at 85 C in wide mode, splits into its parts
as follows (`python3 -m diosar.model budget` on that point's parameter file
of the same run, noise seed 3, `doc/model.rst`):

| Part | SNDR without it | Share of noise and distortion |
|---|---|---|
| every part | 45.97 dB | |
| sampled noise, 0.795 mV rms | 48.00 dB | 37.3% |
| comparator offset and noise | 46.14 dB | 3.8% |
| DAC group weights | 46.54 dB | 12.3% |
| filter HD3, 71.6 dB | 45.98 dB | 0.1% |
| track memory, -0.025 | 46.19 dB | 4.8% |
| quantisation alone | 48.76 dB | |

At ss and 85 C the six samples give 45.97 to 46.52 dB in wide mode and
47.04 to 47.52 dB in low-noise mode. The drawn comparator raised the
offset sigma at the lowest common mode at tt in the channel from 2.03 mV
(schematic, clean-clone run of 5d1a1bb) to 3.73 mV, and to 3.49 mV at ff on the comparator alone, because of the
wiring on its latch nodes (`doc/comparator.rst`); the rows hold, but the
stretch row of 2.5 mV is now missed. The model's tone agrees with the
transistors within 0.87 LSB rms at tt and ff and misses at ss with 1.50 LSB
(`doc/failures/model-agree-tone-tia.rst`), and the sampler's stress, which no
rail-to-rail node meets at the ff supply, stays missed after three recorded
attempts. The datasheet (`doc/datasheet.rst`) has the curves of the model
at tt, the input full scale at every corner, the results of every row at
every corner and the clock jitter budget, and the crossed corners of the
specification's ranges are in `doc/corners.rst`.

The channel on transistors converts a -1 dBFS tone at 2.73 MHz in wide mode
at tt with an SNDR of 46.5 dB over 64 codes (`signoff sim signoff/diosar.toml
tone --corner tt` on commit 4fcc235, the first cut with the schematic DAC).
This run has no device noise, because ngspice's devices are silent in a
transient, so it shows distortion and quantization only. `doc/tone_tt.png`
is the plot that `make tone` writes (diosar/tone.py) from that run.

![Codes and spectrum of a tone at tt](doc/tone_tt.png)

Each drawn block is one short script under `layout/` on KLayout's API, with
the kit's PCells, and `make picture` writes its picture. The DAC puts both
arrays of 1.15 µm units in one 16 by 16 common-centroid grid with rows of P
and N top plates in pairs, a rim of units at vss, the attenuation capacitors
above and the bottom-plate drivers below. The comparator lies on one mirror
axis, with the input pair common-centroid in two rows and the pull-ups and
latch NMOS cross-coupled, each row with a dummy at both ends. The sampler's
two sides are mirror images about the phase chain, with each boost
capacitor's bottom plate away from its switch. The clock generator is one
row whose output driver sits where clk_cmp leaves.

![Drawn DAC](layout/cdac.png)

![Drawn comparator](layout/comparator.png)

![Drawn sampler](layout/sampler.png) ![Drawn clock generator](layout/clkgen.png)

## Getting started

You need the IHP SG13G2 PDK in `PDK_ROOT`, ngspice 45 with d_cosim, Verilator,
Icarus Verilog, xschem, Yosys with read_slang, KLayout's Python module
(`PYTHON_EXE`, or the klayout package of `requirements.txt`), Magic and netgen
for the extraction, OpenROAD-flow-scripts in `FLOW_HOME` for the logic's flow,
Python 3.11 and `signoff`, the project's sign-off tool. `signoff` judges every row of the specification against the benches, and
only a run whose last line reads SIGNOFF PASS is signed off.

Convert a -1 dBFS tone near 3 MHz in wide mode on the real-number model with
the typical corner's block figures (`model/parameters_tt.txt`), in about ten
seconds, with its spectrum in `build/demo/model_spectrum.png`:

    make demo

Run the tests:

    make check

Both commands install the Python packages of `requirements.txt` and build
what they need first. The same tone on transistors, the whole channel in
ngspice at tt, is `make tone` (about 25 minutes, plot in
`build/demo/tone.png`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and logic |
| iinp, iinn | input, current | mixer output current, zero DC, full scale ±5.3 µA peak per side at tt (4.4 at ss, 6.3 at ff) |
| ibias | input, current | PTAT reference, 10 µA at 27 C, sunk by the IP |
| clk | input | 250 MHz, 50% duty |
| rst_n | input | reset, active low, asynchronous assert |
| mode | input | 0 is wide, 1 is low-noise, taken at a frame boundary |
| data[7:0] | output | code, offset binary, 0 at negative full scale |
| valid | output | high for one clock in every frame when data is updated, except the first frame after reset |

A positive differential current (iinp above iinn) raises the code. Full scale is
2·vdd·128·Cu/C_T, 0.94 Vpp differential at 1.2 V on the extracted core (0.86
Vpp at 1.08 V, 1.01 Vpp at 1.32 V), so it scales with vdd. These figures and
the currents above are the model bench's fits to its block runs on the
extracted core, in `.ci/run` on a clean clone of eb7f275; the datasheet's
Input full scale gives them at every corner, temperature and sample.

## Verification

The benches are plain ngspice decks that `signoff` runs at the corners of the
specification (tt at 1.2 V and 27 C, ss at 1.08 V and 0 C, ff at 1.32 V and
85 C), at 0 and 85 C where a row asks for both ends of the range, and over 50
fixed-seed mismatch samples for the comparator's offset. Every bench that
holds the DAC, the comparator, the sampler or the clock generator simulates
its extraction. Every deck drives the
filter from the mixer model (100 kΩ returned through a large capacitor, and
0.2 pF, on each side), feeds ibias from a PTAT source with 1 MΩ and 1 pF, and
the clock from 50 Ω with 50 ps edges.

| Bench | Rows | Content |
|---|---|---|
| function | function_tt, function | reset, a priming frame, 16 wide frames at 15 phases of a tone, a mode change and 4 low-noise frames, with a tone of 1.05 times full scale in each mode; a conversion is wrong when it is missing, more than 1 LSB from the ideal code of the held voltage, or held more than 1 LSB away from the filter output |
| dc | dc_linearity, model_agreement, agree_tone | command bench: the block runs of the model at the nominal sample, then the twelve DC levels over ±80% of full scale, each its own whole-channel run from the operating point, and a short wide-mode tone, on transistors and on the model; INL from the transistors' codes, and the code differences |
| filter | filter_wide, filter_lownoise, filter_loop_wide, filter_loop_lownoise, tia_loop_diff_wide, tia_loop_cm_wide, tia_loop_diff_lownoise, tia_loop_cm_lownoise | AC of the filter with the sampler and DAC as load, the biquad's loop broken at Y by Middlebrook's method, and the TIA's differential loop (both pair gates, opposite injections) and common-mode loop (the CMFB output), each with the sampler tracking and holding |
| distortion | filter_hd3_wide, filter_hd3_lownoise | transient of the filter with the sampler and DAC as load, -1 dBFS at the sampler in each mode over a coherent record; HD2, HD3, THD, VG, the range of every bank node and the saturation margins of the core and the TIA at both peaks |
| startup | filter_startup | vdd ramped from 0 in 1 µs with ibias running, on the bias cell, both biquads and the TIA with their load, in both modes; a run that ends in the TIA's second stable state (VG above vdd/2) fails |
| noise | noise | .noise of the channel in track at the top plates, with the boosted gates at their tracking voltage, and of the comparator's integration phase at both ends of its common mode |
| offset | comparator_offset, comparator_offset_low_cm, comparator_systematic_offset, comparator_decision, comparator_decision_low_cm | 12-step binary search of the comparator's trip point at the sampled and at the lowest common mode, their shift and the larger of the two on the nominal cell, the decision time for 1/2 LSB, and the capacitance of both drains and both latch nodes in reset |
| power | power | one wide frame after the priming frame, with the SAR logic synthesised to sg13g2_stdcell |
| sampler | sampler_on_resistance, sampler_on_resistance_ss_high, sampler_stress | on-resistance of both gates over 0.42·vdd ± 1.05 times full scale, acquisition, DAC steps, and the stress of every device through both edges |
| cdac (cdac.toml) | cdac_linearity | each group's weight on both sides of the extracted array, and the 256 levels built from them |
| placement (cdac.toml) | cdac_centroid, cdac_ring | each group's centroids and the units without four neighbours, read from the drawn cell |
| comparator (comparator.toml) | comparator_offset_drawn | the drawn comparator alone from an ideal clock, 8-step search of the trip point at 0.21·vdd, and the capacitance of its drain and latch nodes |
| sampler (sampler.toml) | sampler_switch_ron | the drawn sampler alone on 0.65 pF a side, on-resistance of both gates over the input range after a hold phase |
| clkgen (clkgen.toml) | clkgen_delay | the drawn clock generator alone into the comparator's schematic, clk to clk_cmp and clk_logic |
| model | sndr_wide, sndr_lownoise, sndr_wide_typical | command bench: short runs of the filter (AC and HD3 in both modes), the channel in track (track memory, group steps, sampled noise) and the comparator (offset, decision time and noise at both common modes) at the corner and sample, then the real-number model driven by rtl/sar_logic.sv in Icarus on a coherent -1 dBFS tone of 1024 conversions in each mode |
| transition | dc_transition | command bench: a wide-mode DC level on the transition from code 155 to 156 at ff, 1.32 V and 0 C, where the comparator's outputs rise nearly together in the group-1 decision, four conversions from the operating point, and one conversion 1 nA a side either side of it |
| logic | logic_bench, logic_bench_length, logic_reset | command bench: sar_logic around the model in Icarus against the bench's own reference conversion, over both modes, DC levels, tones, mode changes, resets and late decisions, a reset test from unknown state, and an overlap test that raises both comparator outputs together or a few picoseconds apart |
| flow | flow_violations, flow_setup, flow_hold | command bench: the stock OpenROAD-flow-scripts flow on sg13g2_stdcell, timed at the slow and fast Liberty corners with a 5% derate |
| tone | none | the transistor run of `make tone` |

The SAR logic runs inside ngspice through d_cosim with Verilator, behind
bridges with 50 ps edges, and its outputs change 1.4 ns after their cause,
above the routed logic's slowest path from the comparator to the DAC. The
noise figures are .noise estimates, because ngspice has no periodic noise
analysis and its devices are silent in a transient. Each bench's runs and CPU
time are in `doc/verification.rst`. `make crossed` runs the short benches at
the crossed corners of the specification's ranges, outside CI.

What is not met is listed in `signoff/pending`, with the figure and the
reason. The datasheet is `doc/datasheet.rst`.

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, biquad, tia, sampler, cdac, comparator, clkgen |
| spice | hand-written assembly of the channel and of the filter |
| rtl | SAR logic and its d_cosim wrapper |
| model | real-number model of the analog channel, its Icarus testbench and the typical parameter file |
| flow | configuration, constraints and script of the logic's OpenROAD flow |
| benches | ngspice testbenches with their shared sources (benches/sources.inc), the model's block decks (benches/model) and the logic's Icarus testbenches (benches/logic) |
| diosar | measurements that the benches call |
| layout | the drawing scripts of the DAC, comparator, sampler and clock generator with their pictures, their shared drawing helpers, and the script that writes each block's LEF abstract |
| scripts | synthesis of the logic to kit cells, the datasheet's curves and tables, and the table of each bench's run times |
| signoff | configurations, locked limits, the pending list, and the crossed corners (not run by CI) |
| doc | design notes, the review table and notes on design failures |
| tests | pytest tests of the measurements and the logic bench, their inputs and the planted faults |
