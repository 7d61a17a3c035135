Comparator clock late at the slow corner
========================================

Symptom
   At ss, 1.08 V and 0 C, clk_cmp rose 350 ps after the falling edge of the
   pad clock, and the comparator's tail turned on 390 ps after it. That was a
   fifth of the 2 ns evaluation phase.

Cause
   The gating was a NOR of the buffered clock and the inverted enable,
   followed by two inverters. The pad clock passed five gates, and the NOR's
   series PMOS made the slowest rising edge of the chain.

Fix
   clk_cmp is now the inverted NAND of the inverted clock and cmp_en, three
   gates from the pad, with the clock on the top device of the NMOS stack and
   an 8/4 µm output driver. clk_cmp now rises 161 ps after the pad edge at
   ss, with 6 fF of wire on it.

The figures come from the schematic, in runs of the offset bench (signoff sim signoff/diosar.toml offset) at the time of the failure.
