Capacitor DAC
=============

Each side of the DAC is a binary array of 128 cap_cmim units on the top plate
(topp or topn), grouped as 64, 32, 16, 8, 4, 2 and 1, with one dummy unit
whose bottom plate stays at vdd. The top plate also carries 34 rim units and
one attenuation capacitor, all with their bottom plates at vss. The unit is
1.15 by 1.15 µm, about 2.17 fF, because the kit's MIM.f rule asks for at
least 1.30 µm² a device and a 1.14 µm unit fails it. While tracking every
bottom plate sits at vdd. Switching the bottom plate of group K to vss moves
the top plate down by

.. math::

   \Delta V_K = vdd \cdot \frac{2^K C_u}{C_T}

where C_T is everything on the top plate: the 128 units, the rim units, the
attenuation capacitor, the drawn wiring, the sampler and the wire to it. One
LSB at the top plate is vdd·Cu/C_T, and the differential full scale is

.. math::

   V_{FS} = 2 \cdot vdd \cdot \frac{128\, C_u}{C_T}

which is 0.94 Vpp at 1.2 V on the extracted core, an effective C_T near 326
units, and scales with vdd (model bench, .ci/run on a clean clone of eb7f275;
datasheet, Input full scale). The kT/C noise of
one side is kT/C_T, about 77 µV rms at 27 C.

Each unit is its own instance (an xschem instance array such as
``Cp6[63:0]``), and the extraction keeps each as its own cap_cmim device, so
every unit draws its own mismatch. Copies made with m share one draw and must
not be used here.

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

In the drawn cell the supplies and the inputs are labelled on Metal1 (the
driver row's rails and each chain's first gate contact), and topp and topn on
the TopMetal1 spines.

Sizes
-----

======================  ====================  ==========================================
Device                  Size                  Reason
======================  ====================  ==========================================
unit                    cap_cmim 1.15 µm      smallest unit that passes MIM.f
rim units               34 units a side       edge environment for every switched unit
attenuation             cap_cmim 10.45 µm     with the rim units, the comparator and the top-plate coupling, sets C_T near 307 units
group 6 driver          0.3/0.6, 1/2,         64 units and about 70 fF of drawn wiring
                        3/6 µm
group 5 driver          0.3/0.6, 0.5/1,       half the load of group 6
                        1/2 µm
group 4 driver          last stage 0.5/1 µm   a quarter of the load
groups 3 to 0 drivers   0.3/0.6 µm each       minimum chain
======================  ====================  ==========================================

Driver sizes are NMOS/PMOS widths at L = 0.13 µm.

Floor plan
----------

The cell cdac is drawn by ``layout/cdac.py`` with the kit's PCells (cmim,
nmos, pmos, ptap1, ntap1, via_stack). You build it with ``make layout``,
which writes ``build/gds/cdac.gds``, and ``make picture`` renders
``layout/cdac.png`` from that GDS.

.. image:: ../layout/cdac.png
   :width: 600

Both arrays share one grid of 16 by 16 units. Each row carries one top-plate
net on a 1.64 µm TopMetal1 strap, rows are 3.28 µm apart and units along a
row 2.59 µm apart. Each unit's Metal5 bottom plate is 2.35 µm wide, and the
kit's M5.e rule asks for 0.24 µm beside a line wider than 0.39 µm, which sets
the pitch along a row. The rows run P N N P from the bottom, repeated four times,
so the set of P rows and the set of N rows are each symmetric about the
centre of the grid. Every group of two or more units is placed in pairs that
are mirror images through that centre:

=========  =======================  =======================
Group      P rows                   N rows
=========  =======================  =======================
6          0, 4, 11, 15             1, 5, 10, 14
5          3, 12                    2, 13
4 to 0     7 and 8                  6 and 9
=========  =======================  =======================

In the two small-group rows of a side, group 4 takes columns 0 to 3 and 12 to
15, group 3 columns 4, 5, 10 and 11, group 2 columns 6 and 9, and group 1
column 7 of the lower row and column 8 of the upper row. Group 0 and the
dummy at vdd fill the two places left.

A rim of units surrounds the grid: one unit at each end of every row, on that
row's top plate, and a full row below (on topp) and above (on topn). Their
bottom plates are joined in Metal5 to vss, so they are part of the
attenuation, and no strap of the array faces a vss strap. The straps leave the
array on TopMetal1 to a spine on each side (topp on the left, topn on the
right), which also joins the attenuation capacitor above the array. A Metal5
sheet at vss lies under each spine and under the straps' run to it, on both
sides alike.

Each switched unit drops through Via4 in the margin of its own bottom plate
to a Metal4 track of its group under its row. The tracks run left to one
Metal3 bus a group, and each bus reaches its driver in the row below the
array through a Metal2 jog and a Metal3 drop. The dummies' buses end on the
vdd rail.

Matching
--------

The kit's mismatch model has no gradient and the extraction no position, so
no simulation sees the placement. ``diosar/placement.py`` therefore reads the
drawn cell back from the GDS: it joins the metals and vias with KLayout,
names the nets from the port labels, finds each group by the number of units
on its bottom-plate net, and reports each group's centroid against the centre
of the 256 switched units, and the switched units that lack a unit on any of
their four sides. It also checks that the netlist that is simulated holds
groups of the same sizes. The cdac configuration holds two rows on it:

=================  ===================================================  ========  =======
Row                Figure                                               Limit     Drawn
=================  ===================================================  ========  =======
cdac_centroid      largest centroid distance, groups 6 to 1, both sides  0.5 µm   0.000 µm
cdac_ring          switched units without a full ring of neighbours     0         0
=================  ===================================================  ========  =======

A group of one unit cannot lie nearer the centre than its place in the grid
allows, so group 0 is reported apart (placement.centroid_lsb_um) and is not
held to the 0.5 µm limit. It is 2.09 µm from the centre on the P side and
5.09 µm on the N side, whose nearest rows are one and a half rows out
(``signoff run signoff/cdac.toml`` on commit 6f02fe8).

Verification
------------

``signoff run signoff/cdac.toml`` checks the drawn cell alone: DRC with the
kit's KLayout deck, LVS against ``build/xschem/cdac.spice``, extraction of
capacitance (parasitics "c"), the cdac bench on the extracted netlist at every
corner over 20 fixed-seed samples, and the placement rows. You can extract the
netlist alone with ``signoff extract signoff/cdac.toml cdac``, which writes
``build/extracted/cdac.spice``. Every channel bench in
``signoff/diosar.toml`` simulates that extracted array.

The cdac testbench (``benches/cdac.sp``) holds both top plates at 0.42·vdd
through 10 GΩ only, switches the groups one at a time 4 ns apart (P from group
6 down, then N) with 50 ps edges, and reads both top plates before each step.
A group's weight is its differential step, because a P step also moves topn
through the 36 fF between the two top plates. ``diosar/cdac.py`` divides the
weights by the mean unit step of both sides, builds the transition level of
every code from them (the first decision compares the input alone, and each
later one switches the P group when the bit is 1 and the N group when it is
0), and prints the largest distance of those levels from their best-fit line
as cdac.inl_lsb, together with the fourteen weights (weight_p6 to weight_n0)
for the model. A gain difference between the two sides shows as a step at the
major transitions, about 64 times the difference in LSB.

The planted fault ``tests/faults/cdac_unit_on_neighbour_group.patch`` lists
column 5 of the lower small-group row under group 2 as well as group 3, a slip
in the script's placement table that straps one unit of each side to the
neighbouring group's track. The [[fault]] entry rebuilds the GDS and must fail
LVS. In the run of the results below, LVS reported the merged group-3 capacitance of each
side at 9.26 µm² of MIM in the layout against 10.58 µm² in the schematic, and
group 2 at 6.61 against 5.29 µm².

Results
-------

`signoff run signoff/cdac.toml` on commit 87d3e14 passed every check: DRC
found no error (24 s), LVS matched (2 s), the extraction took 2 s, and the
planted fault above was caught. The extraction gave 324 cap_cmim devices,
each with its own w and l, and the cell covers 12606 µm².

The cdac testbench on the extracted array gave the figures below. The tt
column is the 20 fixed-seed samples of that run, as mean and (in parentheses)
standard deviation. The ss and ff columns come from `signoff sim
signoff/cdac.toml cdac --corner CORNER` on the same commit, over the same 20
seeds.

===================================  ==============  ==============  ==============
Figure                               tt              ss              ff
===================================  ==============  ==============  ==============
cdac.inl_lsb, worst (best) of 20     0.260 (0.068)   0.254 (0.064)   0.268 (0.077)
weight_p6 (LSB)                      63.884 (0.044)  63.895 (0.044)  63.871 (0.043)
weight_p5                            32.002 (0.042)  32.001 (0.042)  32.003 (0.042)
weight_p4                            16.005 (0.024)  16.004 (0.024)  16.006 (0.023)
weight_p3                            8.019 (0.015)   8.018 (0.015)   8.020 (0.015)
weight_p2                            4.017 (0.017)   4.016 (0.017)   4.018 (0.017)
weight_p1                            2.014 (0.014)   2.013 (0.014)   2.015 (0.014)
weight_p0                            1.009 (0.007)   1.008 (0.007)   1.009 (0.007)
weight_n6                            64.057 (0.042)  64.052 (0.043)  64.064 (0.042)
weight_n5                            32.039 (0.029)  32.035 (0.029)  32.042 (0.028)
weight_n4                            16.011 (0.029)  16.010 (0.030)  16.012 (0.029)
weight_n3                            7.997 (0.017)   7.997 (0.017)   7.996 (0.017)
weight_n2                            3.990 (0.012)   3.991 (0.012)   3.990 (0.011)
weight_n1                            1.979 (0.010)   1.981 (0.010)   1.978 (0.010)
weight_n0                            0.978 (0.009)   0.980 (0.009)   0.976 (0.009)
C_T of the array alone (mean units)  298.3 (0.1)     298.1 (0.1)     298.5 (0.1)
group 6 settling to 1/4 LSB (ns)     0.579 (0.006)   0.864 (0.008)   0.409 (0.006)
===================================  ==============  ==============  ==============

The N side's groups 2 to 0 weigh 1 to 3% less than the P side's. Their units
sit in rows 6 and 9, next to rows of group 6 of both sides, while the P side's
sit in the two central rows, but the cause has not been traced further. It is
a fixed difference of the drawing, and the model takes it with the weights.
The P and N weights of group 0 differ by 0.03 LSB. The mismatch of the
units adds a standard deviation of about 0.04 LSB to group 6 and 0.01 LSB to
group 0.

The sampler testbench samples the common mode, switches dp0 and then dp6, and
reads the top plate. Its LSB is the P group-0 step and its C_T in units is vdd
over that step. With the extracted array (`signoff sim signoff/diosar.toml
sampler --corner tt`, commit 87d3e14) it gave, against the schematic with its
wire estimates:

========================================  =========  =========
Figure at tt                              schematic  extracted
========================================  =========  =========
C_T (units of the P group-0 step)         306.5      309.5
differential full scale (V)               1.002      0.993
group 6 step (LSB)                        64.00      63.50
group 6 settling to 1/4 LSB (ns)          0.39       0.58
========================================  =========  =========

The group-0 unit of the P side weighs 1.009 mean units on the drawn array, so
the group-6 step reads 63.5 of its LSB. The sampler testbench then added its own
25 fF on each top plate, where the assembly has 10 fF. It now adds 10 fF too. The ss
and ff corners of the sampler testbench were not run with the drawn array
(about 14 minutes of two cores each).

The function testbench with the extracted array (`signoff sim
signoff/diosar.toml function --corner tt`, commit 87d3e14) converted all 17
frames with no wrong code (function.wrong_codes = 0, largest code error 1 LSB).
The dc testbench and the other corners of the channel were not run with the
drawn array on that commit.

Full scale in the channel
-------------------------

In the channel the comparator's input and the coupling between the top plates
add to C_T. The coupling is about 36 fF of drawn wiring, and a differential
step sees it twice. With the first attenuation capacitor (13.25 µm) the
function testbench measured an LSB of 3.533 mV at tt, a full scale of
0.905 Vpp (doc/failures/cdac-full-scale.rst). The attenuation capacitor is
now 11.35 µm, and the same testbench (`signoff sim signoff/diosar.toml
function --corner tt` on commit ecfa01f) measured 3.875 mV, an effective
C_T of 310 units and a full scale of 0.992 Vpp. The sampler testbench on
that commit reads 273.5 units, because it sees one top plate without the
comparator and with the other top plate held. `signoff run
signoff/cdac.toml` on that commit passed DRC, LVS, the fault and every row.

The drawn comparator and sampler add about 35 fF of wiring to each top
plate, which took 4% of the full scale in the model bench at tt (0.9058
against 0.9441 Vpp). The attenuation capacitor is therefore 10.45 µm, which
gave 0.9409 Vpp in the same bench
(doc/failures/cdac-full-scale-drawn-core.rst).

Wire loads
----------

The drawn array carries its own straps, spines and bottom-plate lines, so the
schematic has no wire estimate inside the cell. The assembly keeps 10 fF on
each top plate for about 100 µm from the spine to the sampler and the
comparator, the hold line and the control lines from the logic to the driver
inputs.
