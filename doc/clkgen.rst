Clock generator
===============

The clock generator buffers the 250 MHz pad clock and makes the comparator's
clock from it. Its two outputs are

.. math::

   clk\_logic = clk, \qquad clk\_cmp = \overline{clk} \cdot cmp\_en

so the comparator evaluates while clk is low in every cycle where the logic
asserts cmp_en, and resets otherwise. The path from the pad edge to the
comparator's tail is three gates (input inverter, NAND, output driver) and
the inverter inside the comparator, each with a fan-out below four. The
generator's power is C·vdd²·f for the capacitance C that it switches in a
cycle. The measured current at tt corresponds to about 100 fF.

Operation
---------

An inverter (MI1) takes the pad clock after its 50 Ω source. Its output
drives the clk_logic inverter (MI3) and one input of a NAND gate. cmp_en
drives the NAND's bottom NMOS, because it settles at least 0.4 ns before the
falling clock edge that starts an evaluation, and the clock drives the top one. The output
driver (MIO) inverts the NAND output into clk_cmp.

cmp_en must be stable while clk is low. The logic changes it within 0.80 ns
of a rising edge at the slow corner (1.4 ns in the channel benches), while
clk is high and clk_cmp is low whatever cmp_en is, so
a change of cmp_en never cuts an evaluation short.

Ports
-----

===========  =========  ====================================================
Port         Direction  Description
===========  =========  ====================================================
vdd, vss     supply     1.08 to 1.32 V
clk          input      pad clock, 250 MHz, 50 % duty, through 50 Ω
cmp_en       input      logic level from the SAR logic's bridge
clk_logic    output     buffered clk for the logic's bridge
clk_cmp      output     comparator clock, high to evaluate
===========  =========  ====================================================

Sizes
-----

All devices are sg13_lv with L = 0.13 µm.

==========  ================  ==============================================
Device      Size              Reason
==========  ================  ==============================================
MI1P, MI1N  3 / 1.5 µm        pad input, fast edge into the NAND and MI3
MI3P, MI3N  1 / 0.5 µm        clk_logic, a bridge input and its wire
MGA, MGB    PMOS 3 µm         NAND pull-up
MGC, MGD    NMOS 3 µm         NAND pull-down stack, twice the width of a
                              single NMOS for equal edges
MIOP, MION  8 / 4 µm          clk_cmp, the comparator's 9 µm clock inverter,
                              its 2 µm latch tail and 6 fF of wire
==========  ================  ==============================================

Results
-------

The offset bench measures both delays from the pad clock (after its 50 Ω
source) to the output crossing vdd/2, and the generator's average supply
current over one 4 ns cycle with cmp_en high. Every figure comes from the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ss, 1.08 V, 85 C
     - ff, 1.32 V, 85 C
     - ff, 1.32 V, 0 C
   * - clk falling to clk_cmp rising (``clk_cmp_ps``)
     - 107 ps
     - 161 ps
     - 162 ps
     - 80 ps
     - 77 ps
   * - clk rising to clk_logic rising (``clk_logic_ps``)
     - 66 ps
     - 97 ps
     - 98 ps
     - 51 ps
     - 49 ps
   * - supply current (``clk_ua``)
     - 29.6 µA
     - 26.1 µA
     - 26.0 µA
     - 34.0 µA
     - 33.5 µA

The figures were made with these commands:

.. code-block:: sh

   signoff sim signoff/diosar.toml offset --corner tt,ss,ff --samples 0
   signoff sim signoff/diosar.toml offset --corner ss --at temp=85 --samples 0
   signoff sim signoff/diosar.toml offset --corner ff --at temp=0 --samples 0

The supply current includes the comparator's clock inverter gate and 6 fF of
wire on clk_cmp, and 4 fF of bridge input on clk_logic. With cmp_en high in 8
of 10 cycles it is about 35 µW at tt.

Layout
------

The cell clkgen is drawn by ``layout/clkgen.py`` with the kit's PCells. You
build it with ``make build/gds/clkgen.gds``, and ``make picture`` renders
``layout/clkgen.png`` from that GDS.

The cell is one row of five gate columns, from left to right MI3, MI1, the
NAND's clkb column (MGA over MGC), its cmp_en column (MGB over MGD) and the
output driver MIO. NMOS devices sit below a 2 µm gap and PMOS devices above
it, and each column's poly gate crosses the gap, where it is contacted. clkb
and gated run in Metal2 across the gap, and stack joins MGC and MGD in Metal1
below the NMOS row. The output driver is at the right edge, so clk_cmp leaves
from its drain strip with no wire inside the cell, and clk_logic leaves from
MI3 at the left edge. vss runs along the bottom on one long ptap1 and vdd
along the top on one long ntap1, inside an NWell that covers the PMOS row.
Taps side by side broke the buried-layer rules
(:doc:`failures/clkgen-layout-tap-buried-layer`).
Every device is drawn with one finger as in the schematic, so the extraction
gives exactly the schematic's ten devices. The cell is 8.4 by 17.65 µm (148
µm²).

.. image:: ../layout/clkgen.png
   :width: 300

Every port and every inner net is labelled on Metal1 in the top cell, so the
names survive the extraction and a bench can probe them.

==========  ========  ==============================================
Net         Kind      Label on
==========  ========  ==============================================
vdd, vss    port      the rails
clk         port      MI1's gate contact
cmp_en      port      the gate contact of MGB and MGD
clk_logic   port      MI3's drain strip
clk_cmp     port      MIO's drain strip
clkb        inner     MI3's gate contact
gated       inner     MGC's drain strip
stack       inner     the Metal1 joint below MGC and MGD
==========  ========  ==============================================

The generator has its own configuration (signoff/clkgen.toml) with one row on
the drawn block alone, clkgen_delay. Its bench drives clk from a 250 MHz
source with 50 ps edges through 50 Ω and cmp_en from vdd through 1 kΩ. It
loads clk_cmp with the comparator's schematic netlist, whose inputs are held
1 mV apart at 0.42·vdd, and 6 fF of wire, and clk_logic with 4 fF. The deck
includes the comparator's netlist from build/xschem, which signoff copies
into the run because comparator is not a cell of this configuration. The
delays are read in the second cycle.

The row's limit is 200 ps, the schematic's 164 ps at ss plus 36 ps. The
decision for 1/2 LSB, which includes this delay, must stay within 1.7 ns of
the falling clock at ss. It is 1185 ps on the schematic, and the drawn
comparator is expected to take most of the 515 ps that are left.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 0 C
     - tt, 85 C
     - ss, 0 C
     - ss, 85 C
     - ff, 0 C
     - ff, 85 C
   * - clk falling to clk_cmp rising (``delay_ps``), drawn
     - 94.8 ps
     - 97.1 ps
     - 144.3 ps
     - 145.0 ps
     - 68.2 ps
     - 70.9 ps
   * - the same, schematic
     - 107.8 ps
     - 110.5 ps
     - 163.3 ps
     - 164.0 ps
     - 78.0 ps
     - 81.2 ps
   * - clk rising to clk_logic rising (``clk_logic_ps``), drawn
     - 62.1 ps
     - 63.5 ps
     - 92.4 ps
     - 92.9 ps
     - 45.8 ps
     - 47.4 ps
   * - the same, schematic
     - 65.8 ps
     - 67.4 ps
     - 97.6 ps
     - 98.1 ps
     - 48.7 ps
     - 50.5 ps

The drawn cell is faster than the schematic because the extraction writes
pre_layout=0, which removes the kit's pre-layout allowance for gate overlap
capacitance. The extraction adds 8.9 fF of wiring capacitance in all, 2.0 fF
of it on clk_cmp and 2.6 fF on gated. The ss deck at 0 C run again with
pre_layout=1 on the extracted devices gave 177.8 ps with the wiring
capacitors and 163.3 ps without them, so the wiring costs about 15 ps and
the allowance about 33 ps at ss. One run of the bench takes about 6 s of CPU
time, drawn or schematic.

The figures were made with these commands:

.. code-block:: sh

   signoff run signoff/clkgen.toml
   signoff sim signoff/clkgen.toml clkgen --corner tt,ss,ff --samples 0
   signoff sim signoff/clkgen.toml clkgen --corner tt,ss,ff --schematic --samples 0
