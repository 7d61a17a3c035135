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
node nx that turns the boost on, and hold3 (six stages, long channel) grounds
the bottom of Cb.

In hold, M16 and its cascode M15 pull g to vss, M20 grounds the bottom of Cb
(cbot) and M13 charges its top (ctop) to vdd. M17 holds nx at vdd, so M14 is
off. When hold falls, M18 connects nx to the still grounded cbot, M14 turns
on and charges g from Cb, and only then does hold3 release cbot. M12 then
lifts cbot to the input, and ctop and g follow it to about Vin + 0.88·vdd.
M19 keeps nx at the input while g is boosted.

The late release of cbot is deliberate. If cbot floats while M14 shares the
charge of Cb with g, cbot is pushed below vss. See
:doc:`failures/sampler-track-start-overstress`.

Every boosted node stays within vdd of its neighbours in steady state. M13 and
M14 sit in their own n-well tied to ctop, because ctop rises above vdd while
tracking. M15 keeps the gate-drain voltage of the pull-down below vdd.

Ports
-----

===========  =========  ==============================================
Port         Direction  Description
===========  =========  ==============================================
vdd, vss     supply     1.08 to 1.32 V
inp, inn     input      filter outputs, 0.1 to 0.75 V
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
M20, M40        NMOS 2 µm            grounds cbot in hold
M1, M3          0.5/1 µm             light load on hold and track2
M2              2/4 µm               drives both PMOS gates and both pull-downs
M4              0.5/1 µm             delay
M5, M6          0.5/1 and 1/2 µm     L = 0.5 µm, a delay that keeps cbot grounded until g is up
==============  ===================  ==================================================

The measured boost of 0.88·vdd at the typical corner gives Cpar of about
20 fF.

Results
-------

The figures below come from the schematic, with the real DAC as load, a 6 kΩ
rppd per side to a common mode source of vdd/3, 25 fF of estimated wire on
each top plate and 20 fF on hold. Each row was made by

.. code-block:: sh

   make build/xschem/sampler.spice build/xschem/cdac.spice
   signoff sim signoff/diosar.toml sampler --corner CORNER

The on-resistance is read with a 10 µA test current from each top plate, over
inputs from 0.1 to 0.75 V. "After hold" means while tracking after one real
hold phase, "operating point" means the DC solution with hold at 0.

=================================  ========  ========  ========
Figure                             tt        ss        ff
=================================  ========  ========  ========
Ron max after hold (Ω)             219       302       199
input at Ron max (V)               0.53      0.59      0.44
Ron at vdd/3 after hold (Ω)        214       280       199
boost g - inp at vdd/3 (V)         1.058     0.967     1.138
boost minimum over the range (V)   1.052     0.961     1.124
g at the operating point (V)       1.143     0.998     1.271
Ron at vdd/3, operating point (Ω)  417       916       296
Ron max, operating point (Ω)       2259      14120     750
acquisition error (mV)             143       187       100
acquisition time constant (ns)     4.12      5.09      3.33
largest bootstrap stress (V)       1.34      1.24      1.45
=================================  ========  ========  ========

The corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C) and ff (1.32 V, 85 C). The
acquisition error is the differential error left after an 8 ns track that
follows a step from negative to positive full scale. It is set by the 6 kΩ
source and C_T, and the switch adds about 4% of the time constant. This is
the linear memory of the previous sample that the filter output must accept.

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
edges of hold, clock feedthrough pushes g, nx and cbot past the rails for
about 50 ps. The testbench prints the largest terminal voltage of the P-side
bootstrap (stress_max_v, in the results above). The worst case is at the start
of tracking, when the falling hold1 edge pulls g below vss through M16 and M15
while nx is still at vdd, and it falls across M14 and M19. This exceeds vdd
by 0.14 V at tt and ff and is not yet resolved.
