Agreement runs too short for the logic's delay
===============================================

Symptom
   After the d_cosim delay was raised from 0.6 to 1.3 ns, the agreement
   bench at ff stopped with "agree_level0_codes.txt ends before the last
   code can be read" (signoff sim signoff/diosar.toml agree --corner ff on
   commit d568c71).

Cause
   Each run ended 1.5 ns after the edge that ends its last frame. valid now
   rises 1.4 ns after that edge, and the code is read 0.4 ns later, past the
   end of the run.

Fix
   Each run ends 2.7 ns after that edge (commit 4d25029), and the bench ran at
   tt, ss and ff in .ci/run on 575749b.
