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

With gm1 = 2·gm2 and equal totals at X and Y, Q is 0.707. M3 drives a split
rppd load, so that each output is

.. math::

   v_{out} = V_{CM} - k R_L\, i_{in} H(s),
   \qquad
   R_L = R_U \parallel R_D,
   \qquad
   V_{CM} = vdd \cdot \frac{R_D}{R_U + R_D}

when the output sink MS carries exactly k·I_B. The mode pin adds three more
units of C1 at X and of C2 at Y, which divides ω0 by four and keeps Q, and a
bank of 6.5 pF at the output, which narrows the output node's noise band.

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
saturation voltage low. The width of M2R divides the headroom between M1,
which is shortest at ff and 85 C, and M2, which is shortest at ss and 0 C.

Y sits at 0.42 V at ss and 1.08 V, so the I_B sink is a single long NMOS
(gm/I near 6), and the mirrors in the bias cell are plain long devices. A
cascode does not fit under Y at the Vgs that keeps the sink's noise below that
of M2. The output sink MS is a single NMOS at gm/I near 8, fed from its own
reference diode.

The output common mode is 0.42·vdd, not vdd/3. At ss, 1.08 V and 0 C a
negative full-scale output reaches 0.135 V at vdd/3, where MS is deep in
triode. A sink with a saturation voltage that small needs gm/I near 14
instead of 8, and its noise current at the output grows in proportion. The
higher common mode still leaves the top of the swing 0.4 V below vdd at ss.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - M2
     - 16/1 µm, 2 fingers
     - gm/I 7.6 at I_B (gm2 = 283 µS at tt), strong inversion for low HD3
   * - M1
     - 60/0.5 µm, 8 fingers, bulk on X
     - gm/I 16.8 (gm1 = 626 µS), low saturation voltage at ff and 85 C
   * - M3
     - 112/1 µm, 14 fingers
     - k = 7, uncascoded for headroom
   * - MB
     - 8.4/4 µm, 7 fingers
     - I_B = 3.5 times the 10 µA reference
   * - MS
     - 122.4/4 µm, 51 fingers
     - 49 fingers carry k·I_B, and 2 more match M3, whose drain sits above M2's
   * - C1, C2
     - 4.78 pF, 4.20 pF cap_cmim
     - set f-3dB at 9.6 MHz; the gates of M2 and M3 add to Y
   * - C1 bank, C2 bank
     - 3 units of C1, 3 units of C2
     - low-noise mode
   * - S1, S2, S3
     - 20/0.13 µm, 20/0.13 µm, 10/0.13 µm
     - bank switches to vss, driven by a buffered copy of mode
   * - RU, RD
     - rppd 1 µm wide, 22.1 kΩ and 16.0 kΩ
     - R_L = 9.3 kΩ, which gives k·R_L = 41.3 kΩ with the output resistance of M3 and MS
   * - COB
     - 6.5 pF cap_cmim
     - low-noise output bank, also centres f-3dB in low-noise mode
   * - MPA to MPD
     - 6/2 µm
     - PMOS mirror, 10 µA each
   * - MNC, MNO
     - 2.4/4 µm and 4.8/4 µm, 2 fingers
     - references of MB and MS
   * - MND, MNG
     - 20/2 µm, 4 fingers
     - replica sink, wide because gate_m1 falls to 0.24 V at ss and 85 C
   * - M2R, M1R
     - 2.4/1 µm, 17/0.5 µm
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
     - 9.59
     - 2.48
     - 70.3
     - 69.3
     - 504
     - 741
   * - tt, 1.2 V, 0 C
     - 9.58
     - 2.48
     - 70.4
     - 69.3
     - 517
     - 690
   * - tt, 1.2 V, 85 C
     - 9.53
     - 2.46
     - 70.3
     - 69.4
     - 478
     - 850
   * - ss, 1.08 V, 0 C
     - 8.35
     - 2.18
     - 70.4
     - 69.6
     - 448
     - 646
   * - ss, 1.08 V, 85 C
     - 8.62
     - 2.19
     - 70.6
     - 69.9
     - 399
     - 803
   * - ff, 1.32 V, 0 C
     - 10.76
     - 2.86
     - 70.4
     - 69.2
     - 582
     - 735
   * - ff, 1.32 V, 85 C
     - 10.53
     - 2.80
     - 70.5
     - 69.4
     - 547
     - 896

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
     - 179
     - 53
     - 470
     - 325
     - 285
   * - tt, 0 C
     - 208
     - 48
     - 475
     - 362
     - 321
   * - tt, 85 C
     - 111
     - 66
     - 457
     - 245
     - 203
   * - ss, 0 C
     - 266
     - 36
     - 428
     - 200
     - 251
   * - ss, 85 C
     - 170
     - 53
     - 417
     - 81
     - 124
   * - ff, 0 C
     - 150
     - 58
     - 528
     - 527
     - 386
   * - ff, 85 C
     - 52
     - 76
     - 507
     - 413
     - 273

The differential transresistance is 41.3 kΩ at tt and 27 C. It does not
scale with vdd, because I_B is a PTAT current and R_L a resistor, while the DAC's
full scale does. The difference shows as gain error, which the specification
reports and does not gate (from 43.3 kΩ at ss and 0 C to 39.1 kΩ at ff and 85 C).

Limits
------

The output common mode runs up to 55 mV below 0.42·vdd (ss, 85 C) and up to
30 mV above it (ff, 0 C), because MB and MS see other drain voltages than
their reference diodes. Near negative full scale at ss and 0 C the output sink
enters triode and the filter's gain sags. The dc testbench measures what this
costs in linearity.
