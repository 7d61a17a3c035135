Capacitor DAC
=============

Each side of the DAC is a binary array of 128 cap_cmim units on the top plate
(topp or topn), grouped as 64, 32, 16, 8, 4, 2 and 1, with one dummy unit
whose bottom plate stays at vdd and one attenuation capacitor from the top
plate to vss. The unit is the smallest cap_cmim, 1.14 by 1.14 µm, about
2.13 fF. While tracking every bottom plate sits at vdd. Switching the bottom
plate of group K to vss moves the top plate down by

.. math::

   \Delta V_K = vdd \cdot \frac{2^K C_u}{C_T}

where C_T is everything on the top plate: the 129 units, the attenuation
capacitor, the sampler and the wire. One LSB at the top plate is vdd·Cu/C_T,
and the differential full scale is

.. math::

   V_{FS} = 2 \cdot vdd \cdot \frac{128\, C_u}{C_T}

which is 1.0 Vpp at 1.2 V with C_T at 307 units, and scales with vdd. The
kT/C noise of one side is kT/C_T, about 80 µV rms at 27 C.

Each unit is its own instance (an xschem instance array such as
``Cp6[63:0]``), so every unit draws its own mismatch. Copies made with m share
one draw and must not be used here.

Bottom-plate drivers
--------------------

Input dpK (or dnK) is a logic level from the SAR logic, 0 to leave group K at
vdd and 1 to switch it to vss. Each group has its own chain of three
inverters, so the group follows the inverse of its input. The last stage is
scaled with the group. Only the falling edge of a bottom plate counts during a
conversion, because the switching is monotonic. The rising edge returns every
group to vdd at the start of tracking and has the whole track to settle.

Ports
-----

===================  =========  ==================================================
Port                 Direction  Description
===================  =========  ==================================================
vdd, vss             supply     1.08 to 1.32 V, also the DAC references
topp, topn           inout      top plates, to the sampler and the comparator
dp6 ... dp0          input      P side, 1 switches the 2^K group to vss
dn6 ... dn0          input      N side, likewise
===================  =========  ==================================================

Sizes
-----

======================  ====================  ==========================================
Device                  Size                  Reason
======================  ====================  ==========================================
unit                    cap_cmim 1.14 µm      smallest unit, 129 per side
attenuation             cap_cmim 15.2 µm      0.35 pF, sets C_T near 307 units
group 6 driver          0.3/0.6, 0.8/1.6,     64 units and 25 fF of wire settle
                        2/4 µm                within 1/4 LSB in 0.6 ns at ss
group 5 driver          0.3/0.6, 0.5/1,       half the load of group 6
                        1/2 µm
group 4 driver          last stage 0.5/1 µm   a quarter of the load
groups 3 to 0 drivers   0.3/0.6 µm each       minimum chain
======================  ====================  ==========================================

Driver sizes are NMOS/PMOS widths at L = 0.13 µm.

Wire loads
----------

Until the array is drawn, the schematic carries estimated wire loads. With a
unit pitch of about 3 µm each array is about 36 µm square. The bottom plates
of groups 6 and 5 run through most of it, about 250 µm and 150 µm of lower
metal at about 0.1 fF/µm, so cdac.sch holds 25 fF and 15 fF from those nets to
vss. You must remove them when the extracted array replaces the schematic.
The top plates and the hold line are ports, so their estimates (25 fF per top
plate and 20 fF on hold) belong in the assembly.

Results
-------

The figures come from the schematic in the sampler testbench, which samples
the common mode, switches dp0 and then dp6, and reads the top plate. C_T in
units is vdd over the measured LSB step. Each row was made by

.. code-block:: sh

   make build/xschem/sampler.spice build/xschem/cdac.spice
   signoff sim signoff/diosar.toml sampler --corner CORNER

========================================  ======  ======  ======
Figure                                    tt      ss      ff
========================================  ======  ======  ======
C_T (units)                               306.5   306.5   306.5
differential full scale (V)               1.002   0.902   1.103
group 6 step (LSB)                        64.00   64.00   64.00
group 6 settling to 1/4 LSB (ns)          0.39    0.60    0.33
========================================  ======  ======  ======

C_T here leaves out the comparator input, which will add a few units and
lower the full scale by about 1%.
