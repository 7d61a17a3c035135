Comparator
==========

The comparator is a double-tail latch with a PMOS input stage. The first
stage is a clocked PMOS pair whose drains (drainp, drainn) integrate from vss.
The second stage is an NMOS latch with its own tail, whose nodes (latchp,
latchn) are held at vdd by PMOS pull-ups gated by the first-stage drains. One
inverter on each latch node gives outputs that return to zero in every reset
phase. The input pair is PMOS because monotonic switching lowers the top
plates during a conversion: the input common mode starts at the sampled common
mode (0.42·vdd, about 0.5 V at 1.2 V) and ends about a quarter of full scale
lower (0.21·vdd, about 0.25 V).

The double tail replaces a StrongARM latch whose offset sigma at 0.21·vdd was
4.69 mV at tt and 7.39 mV at ff, against the 4 mV of comparator_offset_low_cm.
You can find the designs that were tried on the way under
:doc:`failures/comparator-separate-instances`,
:doc:`failures/comparator-double-tail-early-latch` and
:doc:`failures/comparator-double-tail-slow-stage`.

Operation
---------

``clk`` high is evaluation and ``clk`` low is reset. An inverter inside the
cell makes clkb, which drives the first-stage tail MT and the drain resets.
The latch tail MT2 takes clk directly.

In reset the drains are pulled to vss, the pull-ups are fully on and hold
both latch nodes at vdd, MT2 is off, and both outputs are low. When clk rises,
MT and MT2 turn on together. The pair charges its drains, the side with the
lower input voltage faster. While the drains are low, the pull-ups are
stronger than MT2, so the latch nodes stay near vdd, where the latch has no
loop gain. As the drains approach vdd - \|Vtp\| the pull-ups weaken, and the
latch node whose pull-up sees the faster drain falls first. With
v(inp) > v(inn), drainn rises faster, MUP weakens first, latchp falls and outp
rises. The latch PMOS then restore the other node to vdd. Both drains end at
vdd, so neither stage draws current once the latch has settled.

The SAR logic takes the first output to rise into the set latch of the
capacitor under trial (see :doc:`logic`), so the comparator needs no output
latch of its own.

Choice of topology
------------------

The kit draws a length error (2 nm sigma) and a width error (4 nm sigma) for
every instance, besides the threshold and mobility terms that scale with
area. In the StrongARM, the latch devices had to stay short for regeneration
at ss, and the pair's integration gain was small at 0.21·vdd, so the latch
set the offset there. Three ways out were weighed:

* Separate instances for the StrongARM's matched devices bring the length
  term down by the square root of their number, but leave the threshold term
  of the cross-coupled PMOS, and the estimate at ff stayed near 4.3 mV.
* A static preamplifier draws current all the time and puts a pole between
  the DAC and the latch that must settle in every decision.
* A double tail lets the latch wait until the first stage has integrated to
  about vdd - \|Vtp\|, and its latch regenerates from its own tail at full
  gate drive instead of near threshold.

The double tail was chosen. It decides at ss in 1185 ps against 1573 ps for
the StrongARM, and that margin pays for a larger input pair at a lower
overdrive, which lowers both the offset and the noise. The pair, the
pull-ups and the latch NMOS are built from separate instances.

Offset
------

Each device has a threshold mismatch that follows Pelgrom's law, with the
kit's coefficients for sg13_lv:

.. math::

   \sigma(V_T) = \frac{A_{VT}}{\sqrt{W L}}, \qquad
   A_{VT} = 2.2\ \text{mV·µm (PMOS)},\ 3.9\ \text{mV·µm (NMOS)}

For the input pair (48 µm by 0.5 µm a side) this is 0.45 mV a device. The
length and width draws belong to each instance, so for n separate instances
in parallel their share of the current falls by √n. Copies made with m share
one draw and do not average.

The latch and the pull-ups are referred to the input through the gain of the
first stage at the moment the latch starts,

.. math::

   A_1 \approx \left(\frac{g_m}{I_D}\right)_{pair} V_D

where V_D is the drain level at which the pull-ups hand over. V_D is 0.4 to
0.9 V from ss to ff, against about one PMOS threshold in the StrongARM. The
pull-ups are near their threshold at that moment, so they turn a drain
difference into a large current difference.

Runs with mismatch in one group of devices alone (20 samples at tt and
0.21·vdd) show the latch NMOS as the largest term (2.4 mV), then the pair
(0.75 mV) and the pull-ups (0.46 mV). Every other device adds less than
0.1 mV. These runs used the offset bench's deck with mm_ok=0 on every instance
outside the group.

Noise
-----

During integration the pair's drain current noise is integrated on the drain
nodes for a time T_int, which acts as a window of noise bandwidth 1/(2·T_int):

.. math::

   \overline{v_n^2} = \int_0^\infty S_{in}(f)\,
   \left(\frac{\sin \pi f T_{int}}{\pi f T_{int}}\right)^2 df
   \approx \frac{S_{in}}{2\,T_{int}}

where S_in is the input-referred density with the tail on. The noise bench
takes S_in from .noise, with the pair drains held at vdd/6 through 1 H chokes
so that the operating point is the middle of integration. It measures T_int
in a transient as the time from the rising edge of clk_cmp to the pair drains
reaching vdd/3. The latch nodes of the double tail split about 75 to 150 ps
after that, so the window is short and the figure is an upper estimate of
the first stage's noise. The noise of the pull-ups and the latch is divided
by A_1 and left out, as is regeneration noise. ngspice has no periodic noise
analysis, so this figure is an estimate.

Decision time
-------------

At ss, 1.08 V and 0 C, with 1 mV at 0.42·vdd, clkgen takes 165 ps
from the falling pad clock edge to clk_cmp, the drains take a further
765 ps to reach vdd/3, the latch nodes are 50 mV apart 75 ps later, and the
falling node passes vdd/2 and the output inverter switches within another
210 ps. The pair has only about 0.1 V of overdrive there, so the first
stage is most of the time. At 0.21·vdd the pair runs at a higher overdrive
and the decision is about 250 ps faster.

Ports
-----

=========  =========  ======================================================
Port       Direction  Description
=========  =========  ======================================================
vdd, vss   supply     1.08 to 1.32 V
inp, inn   input      DAC top plates, common mode 0.21·vdd to 0.45·vdd
clk        input      from clkgen (clk_cmp), high to evaluate
outp       output     high from a decision with v(inp) > v(inn) to the next reset
outn       output     high from a decision with v(inp) < v(inn) to the next reset
=========  =========  ======================================================

Sizes
-----

All devices are sg13_lv with L = 0.13 µm unless given. Matched devices are
separate instances, so each draws its own mismatch. The clock load on clk_cmp
is the 9 µm clock inverter and the 2 µm gate of MT2.

==================  ==================  ========================================
Device              Size                Reason
==================  ==================  ========================================
MCKP, MCKN          6 / 3 µm            clock inverter, turns MT and the drain
                                        resets in about 40 ps at ss
MT                  PMOS 3 µm           first-stage tail, limits the pair's
                                        current so that the pair stays at a
                                        low overdrive at 0.21·vdd
MIP0-7, MIN0-7      PMOS 6 / 0.5 µm,    input pair, 48 µm a side for Pelgrom
                    ng = 4, eight a     and noise, eight instances a side
                    side                against the length and width draws
MRDP, MRDN          NMOS 0.5 µm         drain reset, clears well within the
                                        2 ns reset phase
MT2                 NMOS 2 µm           latch tail, weaker than the pull-ups
                                        while the drains are low, so the latch
                                        waits for the first stage
MUP0-3, MUN0-3      PMOS 3 µm, four     pull-ups, 12 µm a side, hold the latch
                    a side              nodes near vdd until the drains near
                                        vdd - \|Vtp\|; their gates are most of
                                        the drain capacitance
MXP, MXN            PMOS 2 µm           latch PMOS, off until the latch has
                                        decided, so they add no offset
MLP0-1, MLN0-1      NMOS 1 / 0.2 µm,    latch NMOS, the largest offset term;
                    two a side          longer than minimum and separate
                                        against the 2 nm length draw
MOPx, MONx          2 / 1 µm            output inverter for the bridge, the
                                        logic's input and the wire
==================  ==================  ========================================

Layout
------

The cell is drawn by ``layout/comparator.py`` with the kit's PCells and is
built with ``make build/gds/comparator.gds``. ``layout/comparator.py --picture
PNG GDS`` draws ``layout/comparator.png``. The cell is 116 µm wide and 23 µm
high.

Every row lies on one horizontal axis, with the P side above it and the N side
below it. The lower half is the upper half mirrored about the axis with every
sided net exchanged for its twin, so the mirror maps each P-side device, track
and column onto its N-side twin. From left to right the groups are:

==================  =============================================================
Group               Arrangement
==================  =============================================================
input pair          two rows of ten, ABBAABBA above BAABBAAB (A is MIP, B is
                    MIN), with a dummy at both ends of each row
MT                  on the axis
pull-ups            two rows of six, ABBA above BAAB (A is MUP, B is MUN), with
                    a dummy at both ends of each row
MXP, MXN            one device a side
MOPP, MONP          one device a side
MCKP, MCKN          on the axis, at the edge of the well
MRDP, MRDN          one device a side
MT2                 on the axis
latch NMOS          two rows of four, AB above BA (A is MLP, B is MLN), with a
                    dummy at both ends of each row
MOPN, MONN          one device a side
==================  =============================================================

In each row the drain tracks run in Metal2 on the axis side of the devices,
0.6 and 1.6 µm from the axis, and the drain strips run down to them in
Metal1. The source track lies over the fingers and the gate tracks lie above
them, 1 µm apart. Vertical Metal3 columns at both ends of a group join a net's
tracks in the two rows and reach its Metal4 trunk. The drain, supply and
output trunks lie above the supply rails, with their twins below. The latch
trunk runs over the rows, 3.3 µm from the axis and 0.2 µm wide, from the
pull-ups to the output NMOS, because above the rails its columns and its run
beside the supply trunks added 7.5 fF to each latch node (see
:doc:`failures/comparator-layout-latch-trunk`). A net that
crosses the axis does so at one end of its group and its twin at the other
end, so a half turn of the group maps each crossing onto its twin's. Each
group ends in a column of a net that both sides share (vdd, vss, tail or
ltail), which keeps the sided columns of neighbouring groups apart (see
:doc:`failures/comparator-layout-neighbour-columns`). clk runs on the axis in
Metal2, clkb and ltail in Metal4.

The dummies have every terminal on the supply rail of their row and are
dropped by LVS. The ntap1 and ptap1 rails along the top and bottom edges are
the supply rails. Every port and every probed inner net is labelled in the
top cell:

=================================  ========
Nets                               Layer
=================================  ========
vdd, vss, outp, outn               Metal4
drainp, drainn, latchp, latchn     Metal4
clkb, ltail                        Metal4
clk                                Metal2
inp, inn, tail                     Metal3
=================================  ========

Results
-------

Every figure comes from the double-tail schematic described here
(xschem/comparator.sch, as committed in 4311c6b), run before that commit from the same netlist. The offset bench drives each input through 0.65 pF
of cap_cmim (C_T) from the common mode, clocks the comparator at 250 MHz
through clkgen, and finds each offset by a 9-step binary search over
±30 mV, to 0.12 mV, at the sampled common mode (0.42·vdd, vos_mv) and at the
lowest (0.21·vdd, vos_low_mv). The shift vos_shift_mv is the difference of
the two for the same mismatch draw. The decision time runs from the falling
edge of the pad clock to the output crossing vdd/2, with half an LSB
(vdd/614) of overdrive beyond the offset, so it includes clkgen. The supply
current is the comparator's average over one 4 ns cycle with a decision. At
25 MS/s with eight decisions in a 40 ns frame this is 0.8·vdd·I, or 145 µW at
tt (48 µW for the StrongARM). More than half of it flows from the pull-ups
through the latch into MT2 while the drains rise. The kick is the largest
rise of the top plates' common mode during evaluation, and the differential
change that is left on them at the end of the next reset phase.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 85 C
   * - offset sigma at 0.42·vdd, 50 samples
     - 1.47 mV
     - 1.40 mV
     - 1.59 mV
   * - offset sigma at 0.21·vdd, 50 samples
     - 2.03 mV
     - 2.02 mV
     - 2.60 mV
   * - sigma of the shift, 50 samples
     - 0.61 mV
     - 0.67 mV
     - 1.07 mV
   * - decision time at 0.42·vdd (``tdec_ps``)
     - 790 ps
     - 1185 ps
     - 595 ps
   * - decision time at 0.21·vdd (``tdec_low_ps``)
     - 648 ps
     - 938 ps
     - 526 ps
   * - supply current at 0.42·vdd and 0.21·vdd
     - 151, 156 µA
     - 124, 123 µA
     - 175, 189 µA
   * - clkgen supply current (``clk_ua``)
     - 30.9 µA
     - 27.3 µA
     - 35.5 µA
   * - common-mode kick at 0.42·vdd and 0.21·vdd
     - 102, 161 mV
     - 57, 108 mV
     - 152, 224 mV
   * - differential kick left after reset
     - -0.04, -0.05 mV
     - -0.04, -0.06 mV
     - -0.04, -0.04 mV
   * - noise at 0.42·vdd and 0.21·vdd, 85 C
     - 0.243, 0.243 mV
     - 0.234, 0.232 mV
     - 0.254, 0.256 mV

The decision times are those of the nominal sample. Over the 50 samples at
ss they stay within 1163 to 1210 ps at 0.42·vdd and 922 to 958 ps at
0.21·vdd. The StrongARM of commit c8a4fdf gave a common-mode kick of 61 and
96 mV at tt, and a noise of 0.416 and 0.426 mV at ff and 85 C, in the same
benches. The larger pair raises the kick,
which the decision times include, and the first stage gives back its charge
in reset, so almost none of it is left on the plates. The figures were made
with these commands:

.. code-block:: sh

   signoff sim signoff/diosar.toml offset --corner tt --samples 50 -j 2 --out build/signoff/cmp-offset-tt
   signoff sim signoff/diosar.toml offset --corner ss --samples 50 -j 2 --out build/signoff/cmp-offset-ss
   signoff sim signoff/diosar.toml offset --corner ff --samples 50 -j 2 --out build/signoff/cmp-offset-ff
   signoff sim signoff/diosar.toml offset --corner tt,ss,ff --samples 0 -j 1 --out build/signoff/cmp-offset-nominal
   signoff sim signoff/diosar.toml noise --corner tt,ss,ff --at temp=85 -j 1 --out build/signoff/cmp-noise

One run of the offset bench takes about 10 to 20 CPU seconds, so 50 samples
take about 10 to 15 CPU minutes. The noise bench takes a few CPU minutes a
run. Its comparator figure is a .noise estimate of the integration phase,
taken at both ends of the common mode, and noise.vn_mv uses the larger.

Extraction
----------

``signoff extract signoff/comparator.toml comparator`` writes the netlist
that every check of the drawn cell simulates to
``build/extracted/comparator.spice``. Magic gives one device for each gate
stripe, so each input pair instance of four fingers becomes four devices of
w = 1.5 µm. The netlist also holds 64 wiring capacitors.

====================  =========================  ======================================
Devices               Schematic                  Extracted
====================  =========================  ======================================
input pair            16, w = 6 µm, ng = 4       64, w = 1.5 µm
all other devices     24                         24, as drawn
dummies               none                       24: 16 stripes of the pair's four, four
                                                 pull-ups and four latch NMOS, with
                                                 every terminal on vdd or vss
total                 40                         112
====================  =========================  ======================================

Every extracted device draws its own mismatch. The threshold and mobility
terms scale with area, so the four stripes of a pair instance draw together
what the 6 µm device drew. The length error of 2 nm is 0.4% of a 0.5 µm
stripe, as of the whole device, but four stripes average it to 0.2%. The
width error of 4 nm is 0.27% of a 1.5 µm stripe against 0.07% of 6 µm, and
averages to 0.13%. The split therefore lowers the pair's length draw and
raises its width draw, and together the two fall from about 0.41% to 0.24%
of the current of one pair instance. Every other device is drawn with one
stripe, so its draws are unchanged.

The comparator testbench (``benches/comparator.sp``) holds the drawn cell
alone. It clocks clk from an ideal 250 MHz source with 50 ps edges, feeds
each input from 0.21·vdd plus or minus vd/2 through 100 kΩ onto 0.65 pF of
cap_cmim (20.8 by 20.8 µm), and loads each output with 4 fF. Eight fresh 3 ns
transients, each with 1 ns of reset, bisect the trip point over ±20 mV to 0.16 mV (vos_low_mv, signed),
and a trip point at the edge of that window gives no figure.
An AC run in reset then drives 1 A into each of drainp, drainn, latchp and
latchn in turn, and takes each node's capacitance as imag(1/v)/(2π·1 GHz).
The bench prints the four capacitances and the absolute differences
cdrain_diff_ff and clatch_diff_ff. One run takes about 5 CPU seconds on the
extracted netlist.

==========================  ==========  ==========  ==========
Figure                      tt          ss          ff
==========================  ==========  ==========  ==========
offset sigma, schematic     2.31 mV     2.40 mV     2.76 mV
offset sigma, extracted     3.12 mV     3.42 mV     3.49 mV
trip point at 0.21·vdd      0.08 mV     0.08 mV     0.08 mV
trip point at 0.42·vdd      0.08 mV     0.08 mV     0.08 mV
drain node, each            70.0 fF     70.1 fF     69.8 fF
drainn less drainp          0.030 fF    0.029 fF    0.030 fF
latch node, each            40.7 fF     40.7 fF     40.7 fF
latchp less latchn          0.019 fF    0.018 fF    0.019 fF
==========================  ==========  ==========  ==========

The sigma rows are over 50 fixed-seed samples at 0.21·vdd, against the 4 mV
of comparator_offset_drawn. The schematic's row was run with the bench's
earlier search, ten steps over ±30 mV with 2 ns of reset. The trip points are those of the nominal
extracted netlist, against the 0.5 mV of comparator_systematic_offset, and
0.08 mV is the middle of the search step next to zero. On the schematic the
drain nodes are 45.4 fF and the latch nodes 25.3 fF at tt.

The offset sigma rises by 26 to 43% from the schematic to the extraction,
and almost all of the rise comes from the wiring on the latch nodes. Run by
hand through ngspice from the decks of the ff run, the same 50 samples give
2.43 mV with every wiring capacitor taken out of the extracted netlist, and
3.83 mV with the latch nodes' wiring alone. The likely reason, not measured,
is that a slower fall of the latch nodes lets the drains rise further before
the latch decides, where the pull-ups turn a drain difference into less
current, so the latch NMOS, the largest term, weigh more at the input. Each
latch node carries 22.2 fF of wiring, of which 6.0 fF couples latchp to
latchn, 7.3 fF goes to vdd and 3.9 fF to vss. The drain wiring matters
little. Each drain carries 35.4 fF, of which 9.7 fF couples drainp to drainn,
and shields that cut that coupling to 0.85 fF left the sigma at ff unchanged
(see :doc:`failures/comparator-layout-latch-trunk`).

The planted fault ``tests/faults/comparator_drain_wire.patch`` extends the
upper drain track of drainp 8 µm past the end of the input pair, as a routing
slip would. It adds 0.54 fF to drainp alone and moves the nominal trip point
to -1.02, -0.70 and -1.33 mV at 0.21·vdd and to -0.86, -0.55 and -1.17 mV at
0.42·vdd (tt, ss and ff), so comparator_systematic_offset fails at every
corner. That is 1.2 to 1.5 mV per fF at ss and 2.3 to 2.6 mV per fF at ff.

The figures were made with these commands, the patched ones from a copy of
the tree with the patch applied:

.. code-block:: sh

   signoff run signoff/comparator.toml -j 2
   signoff sim signoff/comparator.toml comparator --corner tt,ss,ff --samples 50 -j 2 --schematic --out build/signoff/comparator-work-sch
   signoff sim signoff/comparator.toml comparator --corner tt --samples 50 -j 2 --out build/signoff/comparator2-tt
   signoff sim signoff/comparator.toml comparator --corner ss --samples 50 -j 2 --out build/signoff/comparator2-ss
   signoff sim signoff/comparator.toml comparator --corner ff --samples 50 -j 2 --out build/signoff/comparator2-ff
   signoff sim signoff/comparator.toml comparator --corner tt,ss,ff --samples 0 -j 2 --out build/signoff/comparator2-work
   signoff sim signoff/comparator.toml comparator --corner tt,ss,ff --samples 0 -j 2 --at level=0.42 --out build/signoff/comparator2-work-high

``signoff run`` passed DRC with the kit's KLayout deck, LVS, the extraction
and the offset row at all three corners (SIGNOFF PASS). Its 150 runs of the
bench took 388 s on two cores, about 5 CPU seconds a run.

Open points
-----------

The latch NMOS are the largest remaining offset term. Four separate devices
a side, or a longer channel, would lower it at the cost of part of the
515 ps left at ss. The offset at 0.21·vdd and ff (2.60 mV) is the largest of
the table.

The supply current is three times that of the StrongARM, because MT2 draws
current through the pull-ups until the drains have risen. A weaker MT2 with
weaker pull-ups keeps the ratio and lowers that current, at the cost of a
slower fall of the latch node.

The drawn cell's offset sigma at ff (3.49 mV) is still 0.7 mV above the
schematic's, and the latch nodes' 22.2 fF of wiring is the lever. Each 1 fF
less on both latch nodes gave about 0.035 mV at ff. The rest is spread over
the Metal2 tracks of the pull-ups and the latch NMOS, whose latchp and latchn
tracks alternate 0.8 to 1 µm apart, and over the Metal3 columns. Source wires
between those tracks cut the coupling but added more capacitance to ground
than they removed. Placing the latch NMOS next to the pull-ups would shorten
the latch trunk and columns further, but clkb and ltail then both need the
axis in Metal4 over the same span, so one of them needs another layer.
