Decision taken into a register before the DAC
==============================================

Symptom
   A trial of the first cut of sar_logic through the stock flow at the slow
   corner, with the comparator's arrival as the input delay of cmpp and cmpn
   and the DAC's settling as the budget to dacp and dacn, missed setup by
   0.27 ns. A variant that took each decision into one flip-flop and
   selected the DAC state from it missed by 0.42 ns on the DAC outputs.

Cause
   A decision for half an LSB arrives about 3.5 ns after the logic's rising
   edge at ss, and the register that takes it must then drive the DAC
   through clock insertion, clock-to-output, a select and an output buffer
   (about 1.4 ns). The first cut also read cmpp into the code register and
   into the DAC registers through different gates, so a decision near the
   capture edge could reach the code one way and the DAC the other.

Fix
   The decision sets the DAC directly. Each capacitor of each side has a set
   latch, open while the pointer is at that capacitor and clk is low, and the
   code is read from the same latches at the end of the frame. The
   comparator's outputs return to zero in every reset phase, so its output
   latch was removed, which also took two gate delays out of every decision
   (1573 ps for half an LSB at ss, from 1684 ps).

The figures of the fix come from the schematic: signoff sim
signoff/diosar.toml offset --corner ss --samples 0 on commit 305f636.
