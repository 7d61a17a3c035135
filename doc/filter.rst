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
1.2 times that at Y.

Each M3 drives the virtual ground VG of a fully differential transimpedance
amplifier (TIA, ``xschem/tia.sch``). A feedback resistor R_F and capacitor C_F
lie from each output back to its VG, so that each output is

.. math::

   v_{out} = -\frac{k R_F\, i_{in} H(s)}{1 + s R_F C_F}

with i_in the current that the mixer draws from X. M3 and the sink MS see a
fixed drain voltage, so their output conductance only scales the gain, and no
transistor drain follows the output. The swing falls on R_F, C_F and the
OTA's output stage, whose own distortion is divided by the loop gain (about
20 dB at 3 MHz). The TIA inverts, as the biquad does, so the side fed from
iinp drives outp and a positive input current raises the code.

R_F·C_F is a real pole near 14 MHz in wide mode. It narrows the band in
which the noise of M3, MS and R_F reaches the sampler, and the biquad's f0
sits about 10% above the corner to make up for it, so that the filter is of
third order. The mode pin adds a bank of three capacitors at X and another at
Y, each about two and a half times the whole capacitance of its node, which
divides ω0 by about 3.5 and keeps Q. It also adds a C_F bank of 6.6 pF in the
TIA, which moves the output pole to about 3 MHz. In low-noise mode the core's
f0 therefore sits further above the corner than in wide mode and the output
pole does more of the roll-off, because the core's HD3 grows with f/f0 while
the output pole is linear.

Each bank of the core is switched at its lower plate by an NMOS to vss. In
wide mode the X and Y banks float on their off switches, so their lower plates
sit near 0 V and move only with their nodes, by about 5 mV at X and 40 mV at
Y. Each bank then holds its node voltage, as it does in low-noise mode, and a
mode change moves no charge. The C_F bank (CBP, CBN) hangs from the output.
In low-noise mode SBP and SBN connect its lower plate to VG, which hardly
moves, so the switch carries no swing. In wide mode the small PMOS SSP and
SSN short it to the output instead, so that its lower plate follows the
output inside the rails.

At DC the current of M1 is fixed by the sink, so M2 carries I_B plus the
input current and the copy to M3 is linear. Only the capacitor currents see
the curvature of M2.

Transimpedance amplifier
------------------------

The OTA has two stages with Miller compensation. The PMOS input pair MP1 and
MP2 sits in its own n-well under the tail MT and runs in weak inversion. Its
loads MLC1 and MLC2 are NMOS devices whose whole current comes from the
common-mode feedback, and it drives the common-source NMOS outputs M5P and
M5N, which carry 150 µA from the PMOS loads M6P and M6N. That is about three
times the peak of k·i_in (45 µA at ff and 0 C). At 100 µA the output
stage's own curvature limited HD3 to about 56 dB in wide mode at ff and
0 C. RZ and CC (1.6 kOhm, 1.0 pF) set the crossover of the differential loop
at 35 to 46 MHz.

MS sinks k·I_B plus a shift current I_shift of about 17 µA, which flows from
the output through R_F. VG therefore sits I_shift·R_F (about 0.1 V) below
the output common mode, 0.32 to 0.36 V at ss, where both the input pair's
tail and MS keep more than 0.1 V of saturation margin.

No pair works at the output common mode of 0.42·vdd at ss and 0 C, so the
common-mode feedback senses both outputs through equal rppd resistors (RCP,
RCN) into the node ``sense``, which the 5 µA sink MSS holds about 0.12 V below
the output common mode. The reference ``ref`` is a divider of 0.42·vdd (RT,
RB) whose parallel value equals RCP/2, shifted down by the same current in
MSR, so that the shift cancels. The PMOS error pair MC1 and MC2 compares both
at 0.32 to 0.47 V and drives the load diode MD1.

The TIA has a second stable state. With the input pair off, the first
stage's loads pull the output devices' gates to vss, the PMOS loads drive
each output up through R_F into VG, and M3 outweighs MS, so VG climbs and the
pair stays off. Both .op and a supply ramp reach it without help. The
start-up clamp detects it at the tail node. MA, whose gate shares MT's gate,
conducts only when the tail node rises to within MT's overdrive of vdd, which
happens only when the pair is off. It then lifts ``detect`` against the
2.5 µA sink MDS, and MCLP and MCLN pull both outputs down, so VG falls and
the pair turns on. In normal operation MA leaks below 20 nA and ``detect``
stays below 1 mV.

Both loops are probed at 0 V sources in the schematic. Vloopp and Vloopn
break the differential loop at the pair's gates and take opposite
injections. Vloopc breaks the common-mode loop at the CMFB's output.

The bias cell gives the TIA two cascoded copies of the 10 µA reference: MPE
and MPEC source one into the NMOS diode MNR (``tia_n``), and MNE and MNEC sink
one from the PMOS diode MPR (``tia_p``). Every current of the TIA is a copy
of one of them.

Operating point
---------------

The bias cell sinks the PTAT reference on its ``ibias`` pin through MNI. MNJ
copies it into the PMOS reference MPA, and every bias current is a copy of
that, so gm stays nearly flat from 0 to 85 C. Both mirrors are cascoded. The
NMOS cascodes MNIC and MNJC take their gate from the ibias pin, which sits
about 0.2 V (the drop across RB) above the gate of MNI, so MNI and MNJ see the
same drain voltage. The PMOS cascodes MPAC to MPEC take their gate from a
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
is a single long NMOS (gm/I near 6). A cascode does not fit under Y at the Vgs
that keeps the sink's noise below that of M2, so the core's own sinks are
single devices. MS is a single NMOS, 2 µm long, fed from its own reference
diode MNO of the same length.

I_B is 2.75 times the reference (26.2 µA per side at tt and 27 C), and M2
and M3 are 2 µm long. Every thermal noise source of the filter scales with
I_B at a fixed gm/I, while the full-scale input current (±5.3 µA a side at
tt, model bench on the extracted core, .ci/run on a clean clone of eb7f275)
is fixed by the DAC's full scale and R_F, so I_B sets the balance
between HD3, which grows as m², and the noise row. The modulation index m of
a -1 dBFS tone is about 0.22 at tt and 27 C and 0.25 at ff and 0 C, where
R_F is lowest and the PTAT I_B is smallest. M1, M2, M3, MB and MS are scaled
with I_B at the densities that they had at 22.5 µA, so every voltage of the
core, gm/I, f0 and Q stay where they were.
The longer M2 lowers its gm/I and its flicker noise, and pulls Y down by its
larger overdrive, which is what limits MB at ss and 85 C.

The output common mode is 0.42·vdd, the level at which the comparator's
decision time and offset are measured. The CMFB holds it within 5 mV of
that at every corner.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - M2
     - 17.6/2 µm, 2 fingers
     - gm/I 6.9 at I_B (gm2 = 180 µS at tt), long against flicker noise
   * - M1
     - 47/0.5 µm, 8 fingers, bulk on X
     - gm/I 17.4 (gm1 = 456 µS), low saturation voltage at ff and 85 C
   * - M3
     - 123.2/2 µm, 14 fingers
     - k = 7, uncascoded for headroom
   * - MB
     - 6.6/4 µm, 11 fingers
     - I_B = 2.75 times the 10 µA reference, m of 0.25 at ff and 0 C; more I_B takes the noise row
   * - MS
     - 103.2/2 µm, 86 fingers
     - k·I_B plus I_shift (about 17 µA) at the reference's density, short for a low saturation voltage under VG
   * - C1, C2
     - 44.2 µm and 18 µm square cap_cmim (2.9 and 0.49 pF)
     - set f0 about 10% above the corner; the gates of M3 and M2 add about 2.3 pF to Y
   * - C1 bank, C2 bank
     - 3 × 2.71 pF, 3 × 2.10 pF
     - low-noise mode, Q kept, f0 about 3.5 times lower, so it stays well above the 0.8 MHz tone
   * - S1, S2
     - 20/0.13 µm
     - bank switches to vss, driven by a buffered copy of mode
   * - MPA to MPE
     - 24/2 µm
     - PMOS mirror, 10 µA each, wide for a gate high enough for MNJC at ss and 85 C
   * - MPAC to MPEC
     - 24/0.5 µm, own n-wells
     - PMOS cascodes
   * - MPK, MNK
     - 7.5/2 µm, 4.8/4 µm
     - bias of the PMOS cascodes
   * - MNI, MNJ, MNE, MNIC, MNJC, MNEC
     - 3.0/4 µm, 9.6/0.5 µm
     - input mirror, its copies into MPA and the TIA, and their cascodes
   * - RB
     - rppd 1 µm wide, 39 µm long
     - about 0.2 V between the cascode gates and MNI's gate
   * - MNC, MNO
     - 2.4/4 µm and 4.8/2 µm, 4 fingers
     - references of MB and MS, each as long as its sink (4 fingers against 11 and 86)
   * - MND, MNG
     - 20/2 µm, 4 fingers
     - replica sink, wide because gate_m1 falls to 0.24 V at ss and 85 C
   * - M2R, M1R
     - 3.7/2 µm, 17/0.5 µm
     - replica of M2 and M1

The TIA's devices are:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - MP1, MP2
     - 40/0.5 µm, 8 fingers, own n-well
     - input pair at 20 µA, gm/I near 20 (gm 0.35 mS), low |Vgs| above VG
   * - MT
     - 48/1 µm, 4 fingers
     - 40 µA tail; single, because it keeps only 0.26 V at ss and 0 C
   * - MLC1, MLC2
     - 4/1 µm, 2 fingers
     - first-stage loads, whole current from the CMFB, so the error pair runs balanced
   * - M5P, M5N
     - 30/0.5 µm, 6 fingers
     - output devices at the first cut's current density, so the first stage's output level stays put (gm near 1.7 mS)
   * - M6P, M6N
     - 180/1 µm, 15 fingers
     - output loads, 150 µA, about three times the peak current, so the output stage's curvature stays below the core's
   * - RZP, RZN; CCP, CCN
     - rppd 1 µm by 6 µm; 26 µm square cap_cmim (1.0 pF)
     - Miller compensation, zero in the left half plane, loop gain of about 20 dB at 3 MHz
   * - RFP, RFN
     - rppd 1 µm by 24 µm (6.24 kΩ at tt)
     - k·R_F = 43.7 kΩ, 0.25 V peak a side at full scale from about 5.7 µA
   * - CFP, CFN
     - 35 µm square cap_cmim (1.85 pF)
     - output pole near 14 MHz, which centres f-3dB in wide mode
   * - CBP, CBN
     - 66.5 µm square cap_cmim (6.6 pF)
     - low-noise C_F bank, output pole near 3 MHz, centres f-3dB in low-noise mode below the raised f0 of the core
   * - SBP, SBN
     - 10/0.13 µm, 2 fingers
     - bank switches to VG, where no swing is
   * - SSP, SSN
     - 0.5/0.13 µm
     - short the bank in wide mode, so its lower plate stays inside the rails
   * - RCP, RCN
     - rppd 1 µm by 190 µm (49 kΩ)
     - CM sense, light load on the outputs
   * - RT, RB
     - rppd 1 µm by 226 µm and 164 µm
     - 0.42·vdd, parallel value RCP/2
   * - MSS, MSR
     - 2/2 µm
     - 5 µA shift sinks, 0.12 V below the output CM
   * - MCT; MC1, MC2
     - 24/1 µm; 20/0.5 µm, own n-wells
     - CMFB error pair at 20 µA
   * - MD1, MD2
     - 2/1 µm
     - load diode at half the loads' density, short for a high pole at ``cmfb``; MD2 matches MC2's drain
   * - MNR, MPR
     - 4/2 µm, 12/1 µm
     - reference diodes of the TIA's NMOS and PMOS copies, W/L 12 for PMOS copies with about 0.1 V of saturation voltage
   * - MA, MDS
     - 12/1 µm, 1/2 µm
     - start-up detector and its 2.5 µA sink
   * - MCLP, MCLN
     - 2/0.13 µm
     - start-up clamps on the outputs
   * - MIP1 to MIN2
     - 0.13 µm long
     - mode buffers of the TIA's bank switches

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - bias
     - vdd vss ibias sink_core sink_out gate_m1 tia_n tia_p
   * - biquad
     - vdd vss in out mode sink_core sink_out gate_m1
   * - tia
     - vdd vss vgp vgn outp outn mode tia_n tia_p
   * - filter (``spice/filter.spice``)
     - vdd vss iinp iinn ibias mode outp outn

``sink_core`` biases MB, ``sink_out`` biases MS and ``gate_m1`` is the gate of
M1. The biquad's ``out`` is its VG. One bias cell serves both biquads and the
TIA, and ``filter`` is the hand-written assembly of the three with estimated
wire loads, which ``spice/diosar.spice`` and the filter testbenches
instantiate.

Results
-------

Every figure below comes from ``.ci/run`` on a clean clone of commit
5d1a1bb, on the schematic of the filter with the DAC extracted, through the
filter testbench, which drives both sides from the mixer model and loads them with
the sampler and the DAC. The biquad's loop gain is taken at Y of the P side,
where the biquad has a 0 V source ``Vloop`` in series. The testbench injects
a voltage there and then a current, and combines both into the loop gain
(Middlebrook's double injection). The TIA's differential loop is taken the
same way at Vloopp and Vloopn with opposite injections, and its common-mode
loop at Vloopc, each with the sampler tracking and holding (``hold`` at 0 and
at vdd). A TIA row takes the worse of the two. The command for each corner
and temperature, outside CI, is::

    make netlists
    signoff sim signoff/diosar.toml filter --corner CORNER --at temp=TEMP --samples 0

.. list-table::
   :header-rows: 1

   * - Corner
     - f-3dB wide (MHz)
     - f-3dB low-noise (MHz)
     - biquad PM wide, low-noise (deg)
     - TIA diff PM wide, low-noise (deg)
     - TIA CM PM wide, low-noise (deg)
     - TIA loop at 3 MHz (dB)
     - out CM (mV)
     - VG (mV)
     - tail margin (mV)
     - supply (µA)
   * - tt, 1.2 V, 0 C
     - 9.26
     - 2.47
     - 67.0, 68.2
     - 99.4, 94.1
     - 62.9, 63.0
     - 20.8
     - 503
     - 417
     - 219
     - 797
   * - tt, 1.2 V, 85 C
     - 9.09
     - 2.43
     - 67.2, 68.6
     - 99.0, 93.2
     - 62.3, 62.5
     - 20.5
     - 501
     - 375
     - 251
     - 1035
   * - ss, 1.08 V, 0 C
     - 8.31
     - 2.10
     - 65.8, 68.2
     - 105.3, 99.9
     - 65.8, 65.8
     - 19.4
     - 453
     - 367
     - 104
     - 769
   * - ss, 1.08 V, 85 C
     - 8.16
     - 2.08
     - 66.7, 69.2
     - 103.5, 97.4
     - 64.9, 64.9
     - 19.0
     - 451
     - 320
     - 138
     - 1003
   * - ff, 1.32 V, 0 C
     - 10.24
     - 2.92
     - 68.4, 68.4
     - 95.5, 90.5
     - 60.3, 60.3
     - 22.3
     - 553
     - 467
     - 337
     - 823
   * - ff, 1.32 V, 85 C
     - 9.99
     - 2.85
     - 68.9, 69.0
     - 95.0, 89.6
     - 59.7, 59.7
     - 22.1
     - 551
     - 427
     - 368
     - 1063

Every TIA margin in the table is the tracking one, which is the worse: with
the sampler holding, the differential margins are 3 to 6 degrees higher and
the common-mode ones about 2 degrees. The supply current is that of both
biquads, the bias cell, the TIA and the tracking sampler. The output common
mode is 0.417 to 0.419·vdd. At the operating point MS keeps at least 106 mV
of saturation margin (ss, 85 C), MB 54 mV (ss, 85 C), M1 50 mV (ff, 85 C),
M2 41 mV (ss, 0 C) and the CMFB's tail 112 mV (ss, 0 C), in the runs of
doc/failures/tia-hd3-fast-corner.rst with C_F at 2.0 pF.

With a C_F of 2.0 pF, f-3dB in wide mode sat about 3% lower than with the
22.5 µA core and the 100 µA output stage (7.81 to 9.91 MHz against 8.08 to
10.19 MHz), mostly through the wider output devices of the TIA. C_F is
therefore 1.85 pF (35 µm square), which brings the range to 8.16 to
10.24 MHz (``signoff sim signoff/diosar.toml filter --corner C --at temp=T
--samples 0`` on commit 431c1b4) and the noise at ss and
85 C from 0.874 to 0.887 mV with the first comparator. HD3 stays at least
57.1 dB at every corner.

The transresistance (44.2 kΩ at tt) does not scale with vdd, because I_B is
a PTAT current and R_F a resistor, while the DAC's full scale does. It falls
to 39.9 kΩ at ff with the low resistor corner, so a -1 dBFS tone there needs
6.3 µA.

Start-up
--------

The start-up testbench ramps the supply from 0 in 1 µs with ibias running,
brings up the bias cell, both biquads and the TIA with the sampler and DAC as
load, and prints VG and the drop from vdd to the pair's tail node at the
operating point and at the end of the run. The run lasts 1.2 µs past the
end of the ramp. A run that ends more than 5 mV from the operating point,
with VG above vdd/2 or with the tail node within 100 mV of vdd (the second
stable state) reports the whole run with the ramp (2200 ns for the 1 µs
ramp), so it fails the row whatever the ramp. With::

    signoff sim signoff/diosar.toml startup --corner CORNER --at temp=TEMP --samples 0

every corner settled in the right state in ``.ci/run`` on a clean clone of
commit 5d1a1bb: 333 and 311 ns (tt, 0 and 85 C), 398 and 343 ns (ss) and
274 and 266 ns (ff), each in low-noise mode, the slower one. VG ends at 320
to 467 mV, and the tail node 250 mV or more below vdd, so the clamp still
wins against the 150 µA output loads.
Without the clamp the same deck at ss and 0 C had no operating point, and
its low-noise ramp ended with VG at 570 mV and the tail node 66 mV below vdd
(doc/failures/tia-second-state.rst).

The row holds the 1 µs ramp. Other ramps were run at ss and 0 C with::

    signoff sim signoff/diosar.toml startup --corner ss --at temp=0 --at ramp=10n,100n,1u,20u --samples 0

on the schematic of every block but the DAC (commit 66ad6e5). Every
run ended in the right state, with VG at 361 to 367 mV. The low-noise mode
settled in 472, 409, 398 and 157 ns after ramps of 10 ns, 100 ns, 1 µs and
20 µs. In wide mode the 1 µs and 20 µs ramps settled in 100 and 16 ns, but
after the 10 ns and 100 ns ramps the outputs were still 5.33 and 5.05 mV
from the operating point at the end of the run, so these two report the
whole run (1210 and 1300 ns). A supply that rises faster than about 1 µs
therefore needs about 1.3 µs before the wide mode is within 5 mV.

Distortion
----------

The distortion testbench drives both sides from the mixer model with a tone
of -1 dBFS at the sampler, with the sampler tracking after one hold phase
and the DAC as load. It first takes the gain to the filter outputs at the
tone from an AC run, sets the input current from it, then runs one period to
settle and records two. The measurement (``diosar/distortion.py``) resamples
the record on a uniform grid and gives HD2, HD3 and THD of the differential
output in dB below the fundamental, the level at the top plates, the range of
every bank node and of VG, and the saturation margins at both peaks of the
output, the OTA's output devices and the pair's tail included. The command
is::

    signoff sim signoff/diosar.toml distortion --corner CORNER --at temp=TEMP --samples 0

and the table holds the figures of ``.ci/run`` on a clean clone of commit
5d1a1bb.

.. list-table::
   :header-rows: 1

   * - Corner
     - HD3 wide, 3 MHz (dB)
     - HD3 low-noise, 0.8 MHz (dB)
     - VG wide (mV)
     - M5 at a peak (mV)
     - tail at a peak (mV)
   * - tt, 1.2 V, 0 C
     - 63.4
     - 59.6
     - 401 to 433
     - 132
     - 218
   * - tt, 1.2 V, 85 C
     - 65.6
     - 63.3
     - 360 to 390
     - 84
     - 250
   * - ss, 1.08 V, 0 C
     - 69.9
     - 61.7
     - 351 to 382
     - 106
     - 103
   * - ss, 1.08 V, 85 C
     - 67.6
     - 64.2
     - 304 to 336
     - 58
     - 138
   * - ff, 1.32 V, 0 C
     - 58.6
     - 57.1
     - 452 to 482
     - 159
     - 335
   * - ff, 1.32 V, 85 C
     - 59.6
     - 59.2
     - 412 to 443
     - 111
     - 368

The C_F bank's lower plate stays within 251 to 798 mV in wide mode and within
2 mV of VG in low-noise mode. HD2 is more than 120 dB below the fundamental,
because the two sides have no mismatch in these runs.

HD3 is lowest at ff and 0 C, where R_F is at its low corner, so the tone
needs 6.3 µA, and the PTAT I_B is smallest (m = 0.25). There the core's
output current carries most of it, through the capacitor currents at Y,
which follow M2's gate voltage and therefore its curvature. With the
22.5 µA core a tone of 0.5 MHz gave 62.4 dB against 52.4 dB at 3 MHz. At the
peaks M1 keeps 17 mV of saturation margin at ff and 85 C, M2 26 mV at ss and
0 C, and MB 32 mV at ss and 85 C. The sizes were set in the attempts of
doc/failures/tia-hd3-fast-corner.rst.

Noise
-----

The noise testbench gives the .noise estimate of the whole channel in track,
integrated from 1 kHz to 10 GHz and differential at the DAC top plates
(``channel_mv``), and adds the comparator's estimate to it (``vn_mv``). It
also checks that rppd gives kT/C on a capacitor (``rppd_ktc_ratio``). With::

    signoff sim signoff/diosar.toml noise --corner ff --at temp=85 --samples 0

and the same at the other corners, ``vn_mv`` in ``.ci/run`` on a clean clone
of commit 5d1a1bb is largest at ss and 85 C (0.832 mV, the top plates
0.798 mV and the comparator 0.234 mV) and at tt and 85 C (0.828 mV). It is
0.814 mV at ff and 85 C and 0.718 to 0.736 mV at 0 C, and
``rppd_ktc_ratio`` is 0.999 everywhere. The noise of the core grows with
I_B, and the larger I_B that the third harmonic needed took about 0.04 mV
of the margin to the 0.9 mV row, which the double-tail comparator (0.234 mV
against 0.384 mV at ss and 85 C) gave back. The 0.80 mV budget is still
missed by 0.03 mV at 85 C, and the SNDR rows hold with it.

Limits
------

The cascoded input mirror leaves MNI and MNJ only 5 to 23 mV of saturation
margin over the corners, because the ibias pin and the PMOS reference share
about 1 V at ss. The start-up testbench returns the mixer resistor to a
source at the input node's voltage in place of the coupling capacitor,
because uncharged it draws about 8 µA through the 100 kΩ from X for about
0.1 s, which holds the outputs away from their operating point for as long.
