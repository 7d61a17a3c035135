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
drives the NAND's bottom NMOS, because it settles 1.4 ns before the falling
clock edge that starts an evaluation, and the clock drives the top one. The output
driver (MIO) inverts the NAND output into clk_cmp.

cmp_en must be stable while clk is low. The logic changes it within 0.81 ns
of a rising edge at the slow corner (1.3 ns in the channel benches), while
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
