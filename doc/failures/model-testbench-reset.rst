Model testbench that never reset the logic
==========================================

Symptom
   The first tone run of the model testbench never ended. After 200 ns
   hold and cmp_en were still unknown, and no conversion was written.

Cause
   The testbench declared rst_n low from time zero, so the logic's
   asynchronous reset saw no falling edge. The DC runs had passed only
   because each level pulls rst_n low again, which the first level did
   before any conversion was needed.

Fix
   rst_n starts high and is pulled low at time zero, so that the reset is an
   edge. Every wait for a conversion is bounded by a count of clocks, and the
   testbench stops with an error when the count runs out.

Seen in Icarus with the parameters of ``tests/cases/model/ideal.txt``.
