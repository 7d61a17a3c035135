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

RESULTS_TABLE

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
