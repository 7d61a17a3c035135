diosar datasheet
================

diosar is an 8-bit successive-approximation ADC with its own anti-alias
filter, for one band of a frequency-interleaved receiver on IHP SG13G2. The
mixer ahead of it delivers the band as a differential baseband current. A
current-mode biquad on each side turns that current into the voltage of an
rppd load, a bootstrapped transmission gate samples both loads onto the top
plates of a binary cap_cmim DAC, and a PMOS-input StrongARM comparator with
SAR logic resolves eight bits by monotonic switching. Each decision sets the
DAC directly through a set latch, from which the code is also read. The mode
pin chooses a 10 MHz filter at 25 MS/s or a 2.5 MHz filter at 6.25 MS/s.

Pins
----

=========  ==============  ====================================================
Pin        Direction       Description
=========  ==============  ====================================================
vdd, vss   supply          1.08 to 1.32 V, one supply for analog and logic
iinp, iinn input, current  mixer output current, zero DC, full scale ±6 µA peak
                           per side at 1.2 V, scaled with vdd
ibias      input, current  PTAT reference, 10 µA at 27 C, sunk by the IP
clk        input           250 MHz, 50% duty
rst_n      input           reset, active low, asynchronous assert
mode       input           0 wide, 1 low-noise, taken at a frame boundary
data[7:0]  output          code, offset binary, 0 at negative full scale
valid      output          high for one clock in every frame, from the second
                           frame after reset
=========  ==============  ====================================================

Operating conditions
--------------------

Unless a figure says otherwise, it holds at these conditions. The sign-off
corners are tt at 1.2 V and 27 C, ss at 1.08 V and 0 C, and ff at 1.32 V and
85 C, and rows that depend on temperature run at 0 and 85 C at each corner.

==========================  =========================================
Condition                   Value
==========================  =========================================
clock                       250 MHz from 50 Ω with 50 ps edges
mixer source                100 kΩ and 0.2 pF on each side
ibias                       10 µA·T/300.15 K from 1 MΩ and 1 pF
test tone                   -1 dBFS at the sampler, of that corner's
                            full scale, near 3 MHz (wide) and near
                            0.8 MHz (low-noise)
full scale                  2·vdd·128·Cu/C_T, 0.99 Vpp differential at
                            1.2 V on the extracted DAC
==========================  =========================================
