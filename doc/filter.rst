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

when the output sink MS carries exactly k·I_B. R_L and the capacitance at the
output (the fixed COW, the DAC through the tracking sampler and the drains)
form a real pole near 13 MHz in wide mode. It narrows the band in which the
noise of M3, MS and R_L reaches the sampler, and the biquad's f0 sits about
10% above the corner to make up for it, so that the filter is of third order.
The mode pin adds a bank of
three capacitors at X and another at Y, each about three times the whole
capacitance of its node, which divides ω0 by about four and keeps Q. It also
adds a bank of 5.8 pF at the output, which narrows the output node's noise
band.

Each bank is switched at its lower plate by an NMOS to vss. In wide mode the
X and Y banks float on their off switches, so their lower plates sit near
0 V and move only with their nodes, by about 5 mV at X and 40 mV at Y. Each
bank then holds its node voltage, as it does in low-noise mode, and a mode
change moves no charge. The output node swings by ±0.25 V, which would take
a floating lower plate to -0.21 V, where the off NMOS conducts. A small PMOS
(SP3) shorts the output bank in wide mode instead, so that its lower plate
follows the output inside the rails. At a mode change that bank takes its
charge from the output through R_L in a few tens of nanoseconds. The shorting
device carries no signal current, so it is a minimum device.

At DC the current of M1 is fixed by the sink, so M2 carries I_B plus the
input current and the copy to M3 is linear. Only the capacitor currents see
the curvature of M2.

Operating point
---------------

The bias cell sinks the PTAT reference on its ``ibias`` pin through MNI. MNJ
copies it into the PMOS reference MPA, and every bias current is a copy of
that, so gm stays nearly flat from 0 to 85 C. Both mirrors are cascoded. The
NMOS cascodes MNIC and MNJC take their gate from the ibias pin, which sits
about 0.2 V (the drop across RB) above the gate of MNI, so MNI and MNJ see the
same drain voltage. The PMOS cascodes MPAC to MPDC take their gate from a
diode MPK, narrower than MPA and fed by its own copy MNK, and MPA's gate is
taken above its cascode. Neither cascode bias depends on a current that its
own mirror makes, so the cell has no state without current, and it reaches
its operating point from a supply ramp of 1 µs with ibias running.

M2 must stay saturated with X a saturation voltage below vdd, while M1 needs
X - Y above its own saturation voltage, and X - Y is |Vgs2| - Vsd2. The gate of
M1 therefore comes from a replica: M2R and M1R carry 10 µA with M1R in its own
n-well and M2R's gate on the replica's bottom node, so that X tracks vdd and
both thresholds. M1 runs in weak inversion (gm/I near 17) to keep its
saturation voltage low. M2R is as long as M2, so that it follows M2's
overdrive, and its width divides the headroom between M1, which is shortest
at ff and 85 C, and M2, which is shortest at ss and 0 C.

Y sits one |Vgs| of M2 below vdd (0.58 V at tt and 27 C), so the I_B sink
is a single long NMOS (gm/I near 6). A cascode does not fit under Y at the Vgs that keeps the
sink's noise below that of M2, and the output sink needs all the room below
the negative peak, so the filter's own sinks are single devices. The output
sink MS is a single NMOS, 2 µm long, fed from its own reference diode MNO of
the same length.

I_B is 22.5 µA per side, and M2 and M3 are 2 µm long. Every thermal noise
source of the filter scales with I_B at a fixed gm/I, while the full-scale
input current of ±6 µA is fixed by the mixer. The lower I_B raises the
modulation index m to about 0.27 at full scale, and HD3 grows as m². The
longer M2 lowers its gm/I and its flicker noise, and pulls Y down by its
larger overdrive, which is what limits MB at ss and 85 C.

The output common mode is 0.45·vdd, not vdd/3. At ss, 1.08 V and 85 C a
-1 dBFS tone takes each output 0.2 V below its common mode, and MS, at 4 µm
long and 0.42·vdd, was in triode at that peak. At 2 µm its saturation
voltage is lower, and the higher common mode leaves it 41 mV of margin there.
The top of the swing still leaves M3 more than 100 mV of margin at every
corner. A cascode on M3, which would hold its drain still, needs about
0.15 V more at the top and leaves MS in triode at ss and 85 C
(doc/failures/filter-hd3-output-cascode.rst).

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
     - 75.6/2 µm, 63 fingers
     - k·I_B at the reference's density, short for a low saturation voltage at the negative peak
   * - C1, C2
     - 40 µm and 16.3 µm square cap_cmim (2.4 and 0.4 pF)
     - set f0 about 10% above the corner; the gates of M3 and M2 add about 3 pF to Y
   * - COW
     - 21.6 µm square cap_cmim (0.7 pF)
     - output pole near 13 MHz, against the output node's noise
   * - C1 bank, C2 bank
     - 3 × 2.92 pF, 3 × 2.27 pF
     - low-noise mode, sized for the whole capacitance of X and Y
   * - S1, S2, S3
     - 20/0.13 µm, 20/0.13 µm, 10/0.13 µm
     - bank switches to vss, driven by a buffered copy of mode
   * - SP3
     - 0.5/0.13 µm
     - shorts the output bank in wide mode, so its lower plate stays inside the rails
   * - RU, RD
     - rppd 1 µm wide, 77.8 µm and 63.6 µm long
     - output CM 0.45·vdd, and with the output resistance of M3 and MS a transresistance of 43.7 kΩ
   * - COB
     - 62.2 µm square cap_cmim (5.8 pF)
     - low-noise output bank, also centres f-3dB in low-noise mode
   * - MPA to MPD
     - 24/2 µm
     - PMOS mirror, 10 µA each, wide for a gate high enough for MNJC at ss and 85 C
   * - MPAC to MPDC
     - 24/0.5 µm, own n-wells
     - PMOS cascodes
   * - MPK, MNK
     - 7.5/2 µm, 4.8/4 µm
     - bias of the PMOS cascodes
   * - MNI, MNJ, MNIC, MNJC
     - 3.0/4 µm, 9.6/0.5 µm
     - input mirror and its cascodes
   * - RB
     - rppd 1 µm wide, 39 µm long
     - about 0.2 V between the cascode gates and MNI's gate
   * - MNC, MNO
     - 2.4/4 µm and 4.8/2 µm, 4 fingers
     - references of MB and MS, each as long as its sink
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

The tables of this section come from commit fde7717, before the X and Y banks
were left floating in wide mode (doc/failures/filter-bank-mode-change.rst)
and with the DAC's schematic. On the final design with the extracted DAC,
``.ci/run`` on a clean clone of commit 34057b4 gave a wide-mode corner of
8.46 to 9.95 MHz, a low-noise corner of 2.149 to 2.751 MHz, phase margins of
at least 68.9° and 69.3°, noise of at most 0.823 mV (ff, 85 C) and HD3 of
45.6 to 50.7 dB in wide mode and 46.5 to 50.5 dB in low-noise mode.

Every figure below comes from the schematic on commit fde7717, through the
filter testbench, which drives both sides from the mixer model and loads them
with the sampler and the DAC in track. The loop gain is taken at Y of the P
side, where the biquad has a 0 V source ``Vloop`` in series. The testbench
injects a voltage there and then a current, and combines both into the loop
gain (Middlebrook's double injection). The command is::

    make netlists
    signoff sim signoff/diosar.toml filter --corner CORNER -j 2

which runs the corner at 0 and 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - f-3dB wide (MHz)
     - f-3dB low-noise (MHz)
     - PM wide (deg)
     - PM low-noise (deg)
     - out CM (mV)
     - supply (µA)
     - transresistance (kΩ)
   * - tt, 1.2 V, 0 C
     - 9.51
     - 2.43
     - 70.2
     - 69.3
     - 530
     - 448
     - 44.3
   * - tt, 1.2 V, 85 C
     - 9.51
     - 2.41
     - 70.4
     - 69.6
     - 512
     - 559
     - 43.5
   * - ss, 1.08 V, 0 C
     - 8.59
     - 2.16
     - 68.9
     - 69.3
     - 476
     - 420
     - 46.6
   * - ss, 1.08 V, 85 C
     - 8.97
     - 2.16
     - 69.9
     - 70.2
     - 453
     - 530
     - 45.0
   * - ff, 1.32 V, 0 C
     - 10.09
     - 2.76
     - 71.4
     - 69.5
     - 581
     - 477
     - 41.5
   * - ff, 1.32 V, 85 C
     - 9.95
     - 2.71
     - 71.7
     - 70.0
     - 569
     - 590
     - 41.1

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
   * - tt, 1.2 V, 0 C
     - 207
     - 55
     - 447
     - 351
     - 375
   * - tt, 1.2 V, 85 C
     - 111
     - 78
     - 398
     - 222
     - 299
   * - ss, 1.08 V, 0 C
     - 268
     - 41
     - 382
     - 187
     - 322
   * - ss, 1.08 V, 85 C
     - 173
     - 62
     - 338
     - 55
     - 240
   * - ff, 1.32 V, 0 C
     - 147
     - 67
     - 514
     - 519
     - 427
   * - ff, 1.32 V, 85 C
     - 49
     - 91
     - 462
     - 393
     - 356

The transresistance does not scale with vdd, because I_B is a PTAT current
and R_L a resistor, while the DAC's full scale does. The difference shows as
gain error, which the specification reports and does not gate. At ff and
85 C a full-scale output needs 6.7 µA, slightly more than the mixer's 6.6 µA
at 1.32 V.

Distortion
----------

The distortion testbench drives both sides from the mixer model with a tone
of -1 dBFS at the sampler, with the sampler tracking after one hold phase
and the DAC as load. It first takes the gain to the filter outputs at the
tone from an AC run, sets the input current from it, then runs one period to
settle and records two. The measurement (``diosar/distortion.py``) resamples
the record on a uniform grid and gives HD2, HD3 and THD of the differential
output in dB below the fundamental, the level at the top plates, the range of
every bank node, and the saturation margins at both peaks of the output. The
command is::

    signoff sim signoff/diosar.toml distortion --corner CORNER -j 2

Each run takes about 30 s of CPU time for both modes.

.. list-table::
   :header-rows: 1

   * - Corner
     - HD3 wide, 3 MHz (dB)
     - HD3 low-noise, 0.8 MHz (dB)
     - level wide (dBFS)
     - smallest margin at a peak (mV)
   * - tt, 1.2 V, 0 C
     - 50.6
     - 50.4
     - -1.04
     - M2, 35
   * - tt, 1.2 V, 85 C
     - 48.1
     - 48.8
     - -1.07
     - M2, 57
   * - ss, 1.08 V, 0 C
     - 50.2
     - 50.4
     - -0.97
     - M2, 23
   * - ss, 1.08 V, 85 C
     - 45.5
     - 46.5
     - -1.09
     - MB, 26
   * - ff, 1.32 V, 0 C
     - 50.2
     - 50.0
     - -1.04
     - M2, 44
   * - ff, 1.32 V, 85 C
     - 48.7
     - 49.1
     - -1.06
     - M1, 9

THD is within 0.05 dB of HD3, and HD2 is more than 115 dB below the
fundamental, because the two sides have no mismatch in these runs. In wide
mode the lower plates of the banks stay within 0.26 to 1.03 V at every
corner, and in low-noise mode within 1 mV of vss.

**HD3 misses the specification's 55 dB at every corner.** The three attempts
and what remains are in doc/failures/filter-hd3-output-cascode.rst,
filter-hd3-bias-current.rst and filter-hd3-output-headroom.rst. At 0.5 MHz
HD3 is within 1.5 dB of its 3 MHz figure, so most of it is static. It comes
from M3, whose drain follows the output while M2's stays still, and at ss
and 85 C from MS and MB close to their knees at the peaks. At ff and 85 C M1
keeps only 9 mV at the peaks.

Noise
-----

The noise testbench gives the .noise estimate of filter and sampler in wide
mode, integrated from 1 kHz to 10 GHz and differential at the DAC top plates
(``channel_mv``), and adds the comparator's estimate to it (``vn_mv``). The
figures below are from commit fde7717, with the command::

    signoff sim signoff/diosar.toml noise --corner CORNER -j 2

.. list-table::
   :header-rows: 1

   * - Corner
     - filter outputs (mV)
     - channel_mv (mV)
     - comparator (mV)
     - vn_mv (mV)
   * - tt, 0 C
     - 0.641
     - 0.643
     - 0.338
     - 0.727
   * - tt, 85 C
     - 0.719
     - 0.722
     - 0.399
     - 0.825
   * - ss, 0 C
     - 0.646
     - 0.648
     - 0.318
     - 0.722
   * - ss, 85 C
     - 0.716
     - 0.718
     - 0.384
     - 0.814
   * - ff, 0 C
     - 0.632
     - 0.634
     - 0.361
     - 0.730
   * - ff, 85 C
     - 0.711
     - 0.714
     - 0.416
     - 0.826

Split by band at tt and 85 C (filter, sampler and DAC alone), about 0.26 mV
lies below 1 MHz, 0.59 mV from 1 to 20 MHz, where the current noise of M2,
MB and M1 enters like the input current, and 0.30 mV above 20 MHz, which is
the output node (M3, MS and R_L) and the sampler. COW cut the part above
20 MHz from 0.40 to 0.30 mV, and the whole channel from 0.80 to 0.72 mV.
Every thermal part of the filter scales with I_B at a fixed gm/I.

Limits
------

The output common mode runs from 0.42·vdd (ss, 85 C) to 0.44·vdd (0 C at
every corner), below its 0.45·vdd target, because MB and MS see other drain
voltages than their reference diodes. Near negative full scale at ss the
output sink enters triode and the filter's gain sags. The dc testbench
measures what this costs in linearity: 0.472 LSB at ss, against 0.633 LSB
before the output sink was shortened (``signoff sim signoff/diosar.toml dc
--corner ss -j 2`` on the filter of commit fde7717).

The cascoded input mirror leaves MNI and MNJ only 5 to 23 mV of saturation
margin over the corners, because the ibias pin and the PMOS reference share
about 1 V at ss. The cell was seen to start from a supply ramp of 1 µs with
ibias running, at ss and ff at 0 and 85 C, with the filter and the tracking
sampler loaded as in the filter testbench. In that run the mixer's coupling
capacitor was left out, because uncharged it draws about 8 µA through the
100 kΩ from X for about 0.1 s, which holds the outputs away from their
operating point for as long.
