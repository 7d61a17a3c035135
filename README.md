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
  iinp ──► 100 kΩ, 0.2 pF ──► biquad ──► outn ──TG──► topn ──┬── cdac N
  iinn ──► 100 kΩ, 0.2 pF ──► biquad ──► outp ──TG──► topp ──┼── cdac P
  ibias ──► bias ──► biquad sinks, M1 gate                    │
  clk ──► clkgen ──► clk_logic, clk_cmp ──► comparator ◄──────┘
  rst_n, mode ──► sar_logic (d_cosim) ──► dacp, dacn, hold ──► data[7:0], valid
```

Each biquad is a flipped voltage follower of two PMOS devices and two
capacitors, with ω0 = √(gm1·gm2/(C1·C2)) and Q = √(gm2·C1/(gm1·C2)). The mode pin
switches its capacitor banks. A transmission gate with a bootstrapped NMOS
samples each output onto the top plate of a binary capacitor DAC of cap_cmim
units, and a PMOS-input StrongARM comparator with synchronous SAR logic
resolves eight bits by monotonic switching.

## Results

Every figure below comes from the schematic of every block, simulated by
`signoff run signoff/diosar.toml` on commit 4fcc235, as the worst over the
corners and temperatures that the row names. `.ci/run` on a clean clone of
commit 8351022 gave the same figures, with the comparator's offsets within
0.01 mV. Rows marked open are in `signoff/pending`.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| function_tt, wrong conversions at tt | 0 | 0 | tt | met |
| function, wrong conversions | 0 | 0 | tt, ss, ff | met |
| dc_linearity, largest distance from the best-fit line | ≤ 1 LSB | 0.633 LSB | ss | met |
| filter_wide, -3 dB corner | 7.5 to 12.5 MHz | 8.69 to 10.37 MHz | ss, 0 C | met |
| filter_lownoise, -3 dB corner | 1.875 to 3.125 MHz | 2.085 to 2.769 MHz | ss, 85 C | met |
| filter_loop_wide, phase margin | ≥ 45° | 69.7° | ss, 0 C | met |
| filter_loop_lownoise, phase margin | ≥ 45° | 69.6° | ss, 0 C | met |
| noise, wide mode, .noise estimate | ≤ 0.9 mV rms | 0.873 mV rms | tt, 85 C | met |
| comparator_offset, sigma of 50 samples | ≤ 4 mV | 2.12 mV | tt | met |
| power, wide mode | ≤ 2.0 mW | 1.13 mW | tt | met |
| sndr_wide, model | ≥ 45 dB | | | open, model not built |
| sndr_lownoise, model | ≥ 46 dB | | | open, model not built |
| model_agreement | ≤ 1 LSB | | | open, model not built |
| logic_bench, logic_bench_length, logic_reset | | | | open, not built |
| flow_violations, flow_setup, flow_hold | | | | open, not built |
| comparator_offset_stretch | ≤ 2.5 mV | 2.12 mV | tt | met (stretch) |
| sndr_lownoise_stretch | ≥ 47 dB | | | not built (stretch) |
| comparator_offset_low_cm (own row) | ≤ 4 mV | 4.59 mV | tt | open, missed |
| sampler_on_resistance (own row) | ≤ 1000 Ω | 318 Ω | ss, 85 C | met |
| sampler_stress (own row) | ≤ 1.32 V | 1.45 V | ff | open, missed |

The channel on transistors converts a -1 dBFS tone at 2.73 MHz in wide mode
at tt with an SNDR of 46.5 dB over 64 codes (`signoff sim signoff/diosar.toml
tone --corner tt` on commit 4fcc235). This run has no device noise, because
ngspice's devices are silent in a transient, so it shows distortion and
quantization only. `doc/tone_tt.png` is the plot that `make demo` writes
(diosar/tone.py) from that run.

![Codes and spectrum of a tone at tt](doc/tone_tt.png)

## Getting started

You need the IHP SG13G2 PDK in `PDK_ROOT`, ngspice 45 with d_cosim, Verilator,
xschem, Yosys with read_slang, Python 3.11 and `signoff`, the project's sign-off
tool. `signoff` judges every row of the specification against the benches, and
only a run whose last line reads SIGNOFF PASS is signed off.

Convert a -1 dBFS tone near 3 MHz in wide mode at the typical corner, with a
plot of the codes in `build/demo/tone.png`:

    make demo

Run the tests:

    make check

Both commands install the Python packages of `requirements.txt` and build
everything they need first.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, one supply for analog and logic |
| iinp, iinn | input, current | mixer output current, zero DC, full scale ±6 µA peak per side |
| ibias | input, current | PTAT reference, 10 µA at 27 C, sunk by the IP |
| clk | input | 250 MHz, 50% duty |
| rst_n | input | reset, active low, asynchronous assert |
| mode | input | 0 is wide, 1 is low-noise, taken at a frame boundary |
| data[7:0] | output | code, offset binary, 0 at negative full scale |
| valid | output | high for one clock in every frame when data is updated, except the first frame after reset |

A positive differential current (iinp above iinn) raises the code. Full scale is
2·vdd·128·Cu/C_T, which is 1.0 Vpp differential at 1.2 V, so it scales with
vdd.

## Verification

The benches are plain ngspice decks that `signoff` runs at the corners of the
specification (tt at 1.2 V and 27 C, ss at 1.08 V and 0 C, ff at 1.32 V and
85 C), at 0 and 85 C where a row asks for both ends of the range, and over 50
fixed-seed mismatch samples for the comparator's offset. Every deck drives the
filter from the mixer model (100 kΩ returned through a large capacitor, and
0.2 pF, on each side), feeds ibias from a PTAT source with 1 MΩ and 1 pF, and
the clock from 50 Ω with 50 ps edges.

| Bench | Rows | Content |
|---|---|---|
| function | function_tt, function | reset, a priming frame, 9 wide frames, a mode change and 8 low-noise frames, with a tone of 1.05 times full scale in each mode; a conversion is wrong when it is missing, more than 1 LSB from the ideal code of the held voltage, or held more than 1 LSB away from the filter output |
| dc | dc_linearity | twelve runs from the operating point over ±80% of full scale, set from the transresistance that the deck measures first |
| filter | filter_wide, filter_lownoise, filter_loop_wide, filter_loop_lownoise | AC of both sides with the sampler and DAC as load, and the loop gain broken at Y by Middlebrook's method |
| noise | noise | .noise of the channel in track at the top plates, with the boosted gates at their tracking voltage, and of the comparator's integration phase |
| offset | comparator_offset, comparator_offset_low_cm | binary search of the comparator's trip point at the sampled and at the lowest common mode, and the decision time for 1/2 LSB |
| power | power | eight wide frames with the SAR logic synthesised to sg13g2_stdcell |
| sampler | sampler_on_resistance, sampler_stress | on-resistance of both gates from 0.1 to 0.75 V, acquisition, DAC steps and device stress |
| tone | none | the demonstration run of `make demo` |

The SAR logic runs inside ngspice through d_cosim with Verilator, behind
bridges with 50 ps edges, and its outputs change 0.6 ns after the clock. The
noise figures are .noise estimates, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

What is not met or not built yet is listed in `signoff/pending`, with the
figure and the reason. The real-number model, the logic's own benches and
flow, and the drawn DAC come later.

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, biquad, sampler, cdac, comparator, clkgen |
| spice | hand-written assembly of the channel |
| rtl | SAR logic and its d_cosim wrapper |
| benches | ngspice testbenches |
| diosar | measurements that the benches call |
| scripts | synthesis of the logic to kit cells |
| signoff | configuration, locked limits and the pending list |
| doc | design notes, the review table and notes on design failures |
| tests | pytest tests of the measurements |
