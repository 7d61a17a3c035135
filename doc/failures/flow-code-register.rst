Code register missed setup behind the latches
=============================================

Symptom
   The first routed run with the latches clocked by clk missed setup at the
   slow corner by 0.52 ns, on data[1] and on every other bit of the code
   register (4.61 ns of arrival against 4.08 ns required).

Cause
   The register took every bit from its latch's output. A decision reaches
   the latch's data pin about 4.06 ns after the rising edge, and the latch
   and the register's enable mux add 0.55 ns. The analysis timed each bit as
   read at the edge after the latch opens, which is true only of the LSB.
   Bits 7 to 1 are decided at least one clock before the edge that reads
   them.

Fix
   Bits 7 to 1 have a multicycle of two from their latches to the register.
   The LSB is read at its latch's data pin (the latch's output OR its set
   condition), which drops the latch's own delay from that path. The worst
   setup slack at the slow corner is now 0.031 ns, on data[0].

The failing run was the flow on commit 2cd02f0 with the first constraints
(port buffers in place, no code-register exceptions).
