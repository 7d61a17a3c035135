Filter
======

Each side of the mixer current enters a current-mode biquad, a flipped voltage
follower made of PMOS devices. M2 sources current from vdd into the input node
X, which also carries C1 and the mixer. M1 is a common-gate device from X into
node Y, where C2 and the sink MB (I_B) sit, and Y drives the gate of M2. The
admittance into X is

.. math::

   Y_{in} = s C_1 + g_{m1} + \frac{g_{m1} g_{m2}}{s C_2}

so X looks like C1, a resistor 1/gm1 and an inductor C2/(gm1·gm2) in parallel.
The output device M3 = k·M2 copies the inductor current:

.. math::

   \frac{i_{out}}{i_{in}} = \frac{k\, g_{m1} g_{m2}}{s^2 C_1 C_2 + s\, g_{m1} C_2 + g_{m1} g_{m2}},
   \qquad
   \omega_0 = \sqrt{\frac{g_{m1} g_{m2}}{C_1 C_2}},
   \qquad
   Q = \sqrt{\frac{g_{m2} C_1}{g_{m1} C_2}}

With gm1 about 2.5·gm2, Q is 0.707 when the total capacitance at X is about
1.2 times that at Y. M3 drives a split rppd load, so that each output is

.. math::

   v_{out} = V_{CM} - k R_L\, i_{in} H(s),
   \qquad
   R_L = R_U \parallel R_D,
   \qquad
   V_{CM} = vdd \cdot \frac{R_D}{R_U + R_D}

when the output sink MS carries exactly k·I_B. The mode pin adds a bank of
three capacitors at X and another at Y, each about three times the whole
capacitance of its node, which divides ω0 by about four and keeps Q. It also
adds a bank of 6.5 pF at the output, which narrows the output node's noise
band.

At DC the current of M1 is fixed by the sink, so M2 carries I_B plus the
input current and the copy to M3 is linear. Only the capacitor currents see
the curvature of M2.

Operating point
---------------

The bias cell sinks the PTAT reference on its ``ibias`` pin through the NMOS
diode MNI. MNJ copies it into the diode-connected PMOS MPA, and every bias
current is a copy of that, so gm stays nearly flat from 0 to 85 C.

M2 must stay saturated with X a saturation voltage below vdd, while M1 needs
X - Y above its own saturation voltage, and X - Y is |Vgs2| - Vsd2. The gate of
M1 therefore comes from a replica: M2R and M1R carry 10 µA with M1R in its own
n-well and M2R's gate on the replica's bottom node, so that X tracks vdd and
both thresholds. M1 runs in weak inversion (gm/I near 17) to keep its
saturation voltage low. M2R is as long as M2, so that it follows M2's
overdrive, and its width divides the headroom between M1, which is shortest
at ff and 85 C, and M2, which is shortest at ss and 0 C.

Y sits one |Vgs| of M2 below vdd (0.58 V at tt and 27 C), so the I_B sink
is a single long NMOS (gm/I near 6), and the mirrors in the bias cell are
plain long devices. A cascode does not fit under Y at the Vgs that keeps the
sink's noise below that of M2. The output sink MS is a single NMOS at gm/I
near 8.5, fed from its own reference diode.

I_B is 22.5 µA per side, and M2 and M3 are 2 µm long. Every thermal noise
source of the filter scales with I_B at a fixed gm/I, while the full-scale
input current of ±6 µA is fixed by the mixer. The lower I_B raises the
modulation index m to about 0.27 at full scale, and HD3 grows as m². The
longer M2 lowers its gm/I and its flicker noise, and pulls Y down by its
larger overdrive, which is what limits MB at ss and 85 C.

The output common mode is 0.42·vdd, not vdd/3. At ss, 1.08 V and 0 C a
negative full-scale output reaches 0.135 V at vdd/3, where MS is deep in
triode. A sink with a saturation voltage that small needs gm/I near 14
instead of 8.5, and its noise current at the output grows in proportion. The
higher common mode still leaves the top of the swing 0.4 V below vdd at ss.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - M2
     - 14.4/2 µm, 2 fingers
     - gm/I 6.8 at I_B (gm2 = 149 µS at tt), long against flicker noise
   * - M1
     - 38.5/0.5 µm, 8 fingers, bulk on X
     - gm/I 17.4 (gm1 = 377 µS), low saturation voltage at ff and 85 C
   * - M3
     - 100.8/2 µm, 14 fingers
     - k = 7, uncascoded for headroom
   * - MB
     - 5.4/4 µm, 9 fingers
     - I_B = 2.25 times the 10 µA reference
   * - MS
     - 75.6/4 µm, 63 fingers
     - k·I_B at the reference's density
   * - C1, C2
     - 2.67 pF, 0.81 pF cap_cmim
     - set f-3dB at 9.7 MHz; the gates of M3 and M2 add about 3 pF to Y
   * - C1 bank, C2 bank
     - 3 × 2.92 pF, 3 × 2.27 pF
     - low-noise mode, sized for the whole capacitance of X and Y
   * - S1, S2, S3
     - 20/0.13 µm, 20/0.13 µm, 10/0.13 µm
     - bank switches to vss, driven by a buffered copy of mode
   * - RU, RD
     - rppd 1 µm wide, 18.2 kΩ and 13.2 kΩ
     - R_L = 7.6 kΩ, which with the output resistance of M3 and MS gives a transresistance of 42.9 kΩ
   * - COB
     - 6.5 pF cap_cmim
     - low-noise output bank, also centres f-3dB in low-noise mode
   * - MPA to MPD
     - 6/2 µm
     - PMOS mirror, 10 µA each
   * - MNC, MNO
     - 2.4/4 µm and 4.8/4 µm, 4 fingers
     - references of MB and MS
   * - MND, MNG
     - 20/2 µm, 4 fingers
     - replica sink, wide because gate_m1 falls to 0.24 V at ss and 85 C
   * - M2R, M1R
     - 3.7/2 µm, 17/0.5 µm
     - replica of M2 and M1

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - bias
     - vdd vss ibias sink_core sink_out gate_m1
   * - biquad
     - vdd vss in out mode sink_core sink_out gate_m1

``sink_core`` biases MB, ``sink_out`` biases MS and ``gate_m1`` is the gate of
M1. One bias cell serves both biquads.

Results
-------

Every figure below comes from the schematic through the filter testbench,
which drives both sides from the mixer model and loads them with the sampler
and the DAC in track. The loop gain is taken at Y of the P side, where the
biquad has a 0 V source ``Vloop`` in series. The testbench injects a voltage
there and then a current, and combines both into the loop gain (Middlebrook's
double injection). The command is::

    make build/xschem/bias.spice build/xschem/biquad.spice \
         build/xschem/sampler.spice build/xschem/cdac.spice
    signoff sim signoff/diosar.toml filter --corner CORNER

with ``--at temp=27`` for the first row.

.. list-table::
   :header-rows: 1

   * - Corner
     - f-3dB wide (MHz)
     - f-3dB low-noise (MHz)
     - PM wide (deg)
     - PM low-noise (deg)
     - out CM (mV)
     - supply (µA)
   * - tt, 1.2 V, 27 C
     - 9.72
     - 2.40
     - 70.7
     - 69.7
     - 520
     - 479
   * - tt, 1.2 V, 0 C
     - 9.72
     - 2.41
     - 70.7
     - 69.6
     - 524
     - 447
   * - tt, 1.2 V, 85 C
     - 9.61
     - 2.36
     - 70.9
     - 69.9
     - 511
     - 548
   * - ss, 1.08 V, 0 C
     - 8.69
     - 2.10
     - 69.7
     - 69.6
     - 463
     - 407
   * - ss, 1.08 V, 85 C
     - 8.99
     - 2.09
     - 70.4
     - 70.3
     - 444
     - 504
   * - ff, 1.32 V, 0 C
     - 10.37
     - 2.77
     - 71.8
     - 69.9
     - 582
     - 489
   * - ff, 1.32 V, 85 C
     - 10.05
     - 2.69
     - 72.2
     - 70.4
     - 572
     - 591

The supply current is that of both biquads, the bias cell and the tracking
sampler. The saturation margins (Vds minus the model's saturation voltage)
at the operating point are:

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 (mV)
     - M2 (mV)
     - M3 (mV)
     - MB (mV)
     - MS (mV)
   * - tt, 27 C
     - 177
     - 64
     - 434
     - 308
     - 307
   * - tt, 0 C
     - 206
     - 57
     - 451
     - 347
     - 334
   * - tt, 85 C
     - 109
     - 80
     - 399
     - 222
     - 245
   * - ss, 0 C
     - 266
     - 42
     - 397
     - 190
     - 274
   * - ss, 85 C
     - 170
     - 64
     - 350
     - 65
     - 180
   * - ff, 0 C
     - 146
     - 69
     - 509
     - 508
     - 391
   * - ff, 85 C
     - 47
     - 94
     - 456
     - 385
     - 306

The differential transresistance is 42.9 kΩ at tt and 27 C. It does not
scale with vdd, because I_B is a PTAT current and R_L a resistor, while the DAC's
full scale does. The difference shows as gain error, which the specification
reports and does not gate (from 46.2 kΩ at ss and 0 C to 39.7 kΩ at ff and 85 C).

Noise
-----

The noise testbench gives the .noise estimate of filter and sampler in wide
mode, integrated from 1 kHz to 10 GHz and differential at the DAC top plates
(``channel_mv``), and adds the comparator's estimate to it (``vn_mv``). The
command is::

    signoff sim signoff/diosar.toml noise --corner CORNER

.. list-table::
   :header-rows: 1

   * - Corner
     - filter outputs (mV)
     - channel_mv (mV)
     - comparator (mV)
     - vn_mv (mV)
   * - tt, 0 C
     - 0.739
     - 0.694
     - 0.338
     - 0.772
   * - tt, 85 C
     - 0.830
     - 0.776
     - 0.399
     - 0.873
   * - ss, 0 C
     - 0.755
     - 0.697
     - 0.318
     - 0.766
   * - ss, 85 C
     - 0.842
     - 0.774
     - 0.384
     - 0.863
   * - ff, 0 C
     - 0.722
     - 0.684
     - 0.361
     - 0.774
   * - ff, 85 C
     - 0.811
     - 0.765
     - 0.416
     - 0.871

The thermal noise of M2, MB, M1, M3 and MS makes up most of the figure, in
that order at tt and 85 C. Flicker noise of M2 is the largest part below
1 MHz. Every thermal part scales with I_B.

Limits
------

The output common mode runs from 10 mV below 0.42·vdd (ss, 85 C) to 28 mV
above it (ff, 0 C), because MB and MS see other drain voltages than their
reference diodes. Near negative full scale at ss and 0 C the output sink
enters triode and the filter's gain sags. The dc testbench measures what this
costs in linearity.

At ff, 1.32 V and 0 C, a -1 dBFS tone at 3 MHz gives an HD3 of about
-49 dBc at the filter output, with the sampler and DAC as load. Most of it is
static and comes from the output stage (-53 dBc at 0.5 MHz), and the rest
from M2's curvature, which grows with m².
