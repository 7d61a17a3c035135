Sampler
=======

Each side of the sampler is a transmission gate from the filter output (inp,
inn) to the DAC top plate (topp, topn). The NMOS gate is bootstrapped: while
tracking, a capacitor Cb that was charged to vdd during hold sits between the
input and the gate node g, so the NMOS sees a gate-source voltage that does not
depend on the input:

.. math::

   V_{GS} = vdd \cdot \frac{C_b}{C_b + C_{par}}

where Cpar is the load on the boosted nodes (the gates of the switch and its
helpers, the drains on g and the well of the two PMOS on the capacitor top).
The PMOS of the gate is kept for the top of the input range, where the NMOS
runs out of overdrive at the fast corner and at the operating point.

Operation
---------

``hold`` is a logic level, 0 to track and 1 to hold, and the sampling instant
is its rising edge. A chain of six inverters makes every phase from it:
hold1 (two stages) opens both switches, track2 (three stages) controls the
node nx that turns the boost on, hold2 (four stages) grounds the bottom of Cb
early in hold, and hold3 (six stages, longer channel) keeps it grounded into
the start of tracking.

In hold, M16 and its cascode M15 pull g to vss, M21 and M20 ground the bottom
of Cb (cbot) and M13 charges its top (ctop) to vdd. M17 holds nx at vdd, so M14 is
off. When hold falls, M18 connects nx to the still grounded cbot, M14 turns
on and charges g from Cb, and only then does hold3 release cbot. M12 then
lifts cbot to the input, and ctop and g follow it to about Vin + 0.88·vdd.
M19 keeps nx at the input while g is boosted.

The late release of cbot is deliberate. If cbot floats while M14 shares the
charge of Cb with g, cbot is pushed below vss. See
:doc:`failures/sampler-track-start-overstress`. At the hold edge the
pull-down drains ctop through M14 while M12 opens, so cbot must be grounded
early as well. M21 does this from hold2, after the switch has opened, because
M20 waits for hold3. See :doc:`failures/sampler-stress-full-range`.

Every boosted node stays within vdd of its neighbours in steady state. M13 and
M14 sit in their own n-well tied to ctop, because ctop rises above vdd while
tracking. M15 keeps the gate-drain voltage of the pull-down below vdd.

Ports
-----

===========  =========  ==============================================
Port         Direction  Description
===========  =========  ==============================================
vdd, vss     supply     1.08 to 1.32 V
inp, inn     input      filter outputs, 0.42·vdd ± vdd·64·Cu/C_T
topp, topn   inout      DAC top plates
hold         input      logic level, 0 track, 1 hold
===========  =========  ==============================================

Sizes
-----

All devices are sg13_lv with L = 0.13 µm unless given.

==============  ===================  ==================================================
Device          Size                 Reason
==============  ===================  ==================================================
M10, M30        NMOS 4 µm            switch, about 220 Ω against the 6 kΩ source
M11, M31        PMOS 4 µm            top of the range at ff and at the operating point
M12, M32        NMOS 1 µm            lifts cbot to the input
C10, C30        cap_cmim 10 x 10 µm  152 fF, about seven times Cpar
M13, M33        PMOS 1 µm            recharges Cb in hold, bulk on ctop
M14, M34        PMOS 1 µm            connects Cb to g, bulk on ctop, small to limit the discharge of ctop at the sampling edge
M15, M35        NMOS 2 µm            cascode of the gate pull-down
M16, M36        NMOS 2 µm            gate pull-down, sets the sampling edge
M17, M37        PMOS 0.5 µm          holds nx at vdd in hold
M18, M38        NMOS 0.5 µm          starts the boost
M19, M39        NMOS 0.5 µm          keeps nx at the input while boosted
M20, M40        NMOS 2 µm            grounds cbot from hold3 into the start of tracking
M21, M41        NMOS 2 µm            grounds cbot from hold2, before Cb can pull it below vss
M1, M3          0.5/1 µm             light load on hold and track2
M2              2/4 µm               drives both PMOS gates and both pull-downs
M4              0.5/1 µm             delay
M5              0.25/0.5 µm          L = 0.25 µm, delay that keeps cbot grounded until g is up
M6              0.5/1 µm             L = 0.25 µm, the same delay, drives M20 and M40
==============  ===================  ==================================================

The measured boost of 0.88·vdd at the typical corner gives Cpar of about
20 fF.

Results
-------

The figures below come from the schematic at commit 6bf2eda, with the real
DAC as load, a 6 kΩ rppd per side from the sampled common mode of 0.42·vdd,
25 fF of estimated wire on each top plate and 20 fF on hold. They were made by

.. code-block:: sh

   make all
   signoff sim signoff/diosar.toml sampler --corner tt,ss,ff -j 2

Each run holds the differential input at +1.05 and then at -1.05 times that
corner's full scale through two hold phases of 8 ns tracks, so that each side
meets the track start and the hold edge at both ends of its range, and then
tracks a ramp over the same range. The range is 0.42·vdd ± 1.05·vdd·64/307
(0.241 to 0.767 V at tt, 0.217 to 0.690 V at ss, 0.265 to 0.843 V at ff).
The on-resistance is read on the ramp with a 10 µA test current from each top
plate. "After hold" means while tracking after a real hold phase, "operating
point" means the DC solution with hold at 0.

=================================  ========  ========  ========
Figure                             tt        ss        ff
=================================  ========  ========  ========
Ron max after hold, 0 C (Ω)        218       308       177
Ron max after hold, 85 C (Ω)       239       323       201
input at Ron max (V)               0.53      0.59      0.43
Ron at 0.42·vdd after hold (Ω)     218       290       194
boost g - inp at 0.42·vdd (V)      1.058     0.967     1.142
boost minimum over the range (V)   1.054     0.963     1.135
g at the operating point (V)       1.147     1.010     1.272
Ron max, operating point (Ω)       2259      14119     791
acquisition error (mV)             -148      -186      -107
acquisition time constant (ns)     4.08      4.92      3.37
C_T (units)                        306.5     306.5     306.5
largest stress (V)                 1.361     1.287     1.446
worst pair                         M37 d-s   M37 d-s   M14 g-d
=================================  ========  ========  ========

The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C) and ff (1.32 V, 85 C). The
stress at the other end of the temperature range is 1.374 V (tt, 0 C),
1.235 V (ss, 85 C) and 1.466 V (ff, 0 C). The acquisition error is the
differential error left after an 8 ns track that follows a step from
positive to negative full scale, about a fifth of the step at ss. It is set
by the 6 kΩ source and C_T, and the switch adds about 4% of the time
constant. The nine runs took 12.2 CPU minutes, 1.4 minutes each.

Operating point
---------------

At a DC operating point with hold at 0 the charge on Cb is undefined, and no
node can rise above vdd. M13 then acts as a diode keeper that holds ctop and
g just below vdd, and gate leakage of the switch sets how far below. The
switch is therefore much weaker at the operating point than after a hold
phase, above all at the top of the range at ss. At the common mode it stays
near 1 kΩ, which is small against the 6 kΩ source and leaves AC and noise
results close to the real tracking state. After a long track the boost droops
toward this same state. You must run at least one hold phase after reset
before a conversion is valid.

Voltage stress
--------------

In steady state no gate-source or gate-drain voltage exceeds vdd. At the
edges of hold, charge injection and clock feedthrough push g, nx and cbot
past the rails for about 50 ps. The stress figure (stress_max_v) is the
largest gate-source, gate-drain or drain-source voltage of any device of the
cell, and across each Cb, over the whole run. It is computed by
diosar/stress.py from every node of the cell, and the device list is read
from the netlist of the run, so a device that is added later is checked too.
The largest drain or source to bulk voltage is printed apart
(junction_max_v, 2.0 V at ff across M15, whose drain is the boosted gate),
because it stands across a reverse-biased junction and not across the oxide.

At tt and ss the worst pair is M37 at the hold edge with that side at the
bottom of its range, when Cb pulls cbot and nx below vss before M21 grounds
cbot. At ff the limit equals the supply, so any overshoot of a node that
swings from rail to rail fails it. The worst pairs there are M14 and M19 at
the start of tracking, when M16 leaves g about 0.08 V below vss and M17
leaves nx about 0.05 V above vdd. The first inverter of the phase chain alone
reaches 1.353 V. The row is not met at tt and ff. See
:doc:`failures/sampler-stress-full-range` and
:doc:`failures/sampler-stress-fast-corner`.

Layout
------

``layout/sampler.py`` draws the cell with the kit's PCells. You build it with
``make build/gds/sampler.gds`` and picture it with
``layout/sampler.py --picture layout/sampler.png build/gds/sampler.gds``.
The P side is drawn left of the cell's axis and the N side is its mirror
image, device for device and wire for wire. The phase chain sits on the axis
between them.

Each side has an NMOS row and a PMOS row, all gates vertical and at
minimum L except M5 and M6. Three channels of horizontal Metal2 tracks, one
track a net at a pitch of 0.6 µm, take the Metal1 stubs of the terminals:
below the NMOS row the sources and drains, between the rows the gates, and
above the PMOS row the PMOS sources and drains. A net that appears in more
than one channel is linked by one vertical Metal3 wire. The vss rail with its
substrate ties runs along the bottom edge and the vdd rail along the top of
the upper channel. The phase inverters join their gates in poly across the
middle channel and their drains in Metal1, and their outputs hold1, track2,
hold2 and hold3 run across the whole cell on shared tracks.

M13 and M14 of each side sit at the outer end of the PMOS row in their own
n-well, tapped to ctop. The vdd well holds the phase chain's PMOS, M11 and
M17 of both sides, and is tapped under the vdd rail. The two wells are 2.8 µm
apart. The boost capacitor lies above the rows, so its Metal5 bottom plate
(cbot) is over no device and is reached by one Metal3 wire through Via4 in
the plate's margin. The top plate (ctop) comes down through a TopMetal1 strap
and a via stack onto the ctop track next to M13 and M14. The switch M10 is at
the outer end of the NMOS row under M13 and M14, so the boosted gate g is one
track in each channel. inp and topp leave the cell on Metal2 at its left
edge, inn and topn at its right edge, on mirrored tracks. hold comes in on
Metal3 from the bottom edge to the first inverter's gate.

M5n is 0.25 µm wide, narrower than a contact, and is drawn without the PCell.
See :doc:`failures/sampler-layout-narrow-nmos`. The track width is set by
:doc:`failures/sampler-layout-track-notches`.

Every port and every net that a testbench probes is labelled in the top cell
on its own metal (datatype 25): the ports, track1 to hold3 on the inverter
drains, and g, ctop, cbot, nx and n1 of both sides on their tracks.

=====================  ==================================
Item                   Value
=====================  ==================================
cell                   37.0 x 35.4 µm
devices                36 MOS and 2 cap_cmim, as in the schematic
extraction             every device as drawn, 134 wiring capacitors, 100.0 fF in all
wiring on g            5.0 fF
wiring on ctop         6.3 fF, of which 1.0 fF to cbot
=====================  ==================================

Drawn results
~~~~~~~~~~~~~

``signoff run signoff/sampler.toml`` checks the cell alone: DRC with the
kit's KLayout deck, LVS against ``build/xschem/sampler.spice``, extraction of
capacitance, and the row sampler_switch_ron (at most 1000 Ω at every corner
at 0 and 85 C). Its testbench, ``benches/sampler_switch.sp``, drives each
input through the filter's 6 kΩ rppd and loads each top plate with 0.65 pF of
cap_cmim and 10 fF of wire in place of the DAC. hold comes from a source with
50 ps edges and 20 fF of wire. After one 8 ns hold phase, the common mode is
ramped over 0.42·vdd ± 1.05 times the corner's full scale while both
switches track, and a 10 µA test current from each top plate gives the
on-resistance. One run takes about 3 CPU seconds.

The table compares the drawn and extracted cell with the schematic. The
figures were made by
``signoff sim signoff/sampler.toml sampler --corner tt,ss,ff -j 2``, once on
the extracted cell and once with ``--schematic``.

==========  ==================  ==================  =====================  =====================
Corner      Ron max drawn (Ω)   Ron max sch. (Ω)    boost at 0.42·vdd,     boost at 0.42·vdd,
                                                    drawn (V)              sch. (V)
==========  ==================  ==================  =====================  =====================
tt, 0 C     225.1               212.5               1.035                  1.061
tt, 85 C    244.7               233.5               1.033                  1.060
ss, 0 C     326.7               298.9               0.946                  0.969
ss, 85 C    338.8               315.3               0.944                  0.968
ff, 0 C     179.5               173.2               1.118                  1.147
ff, 85 C    202.9               197.1               1.116                  1.146
==========  ==================  ==================  =====================  =====================

The boost at the common mode falls from 0.884·vdd to 0.862·vdd at tt, so
Cpar grows from about 20 fF to about 24 fF. The on-resistance rises by 6% at
tt and by 9% at ss, and stays a third of the limit.

With the drawn cell in the channel's sampler testbench (real DAC, tt,
``signoff sim`` on a copy of the channel's configuration that adds the
sampler's layout), Ron max after hold is 230.7 Ω at 0 C and 249.8 Ω at 85 C,
the boost at 0.42·vdd is 1.032 V and the largest stress is 1.354 V, across
M3n from drain to source at a hold edge. That stress is as on the schematic
(1.361 V), so sampler_stress is still missed at tt.
