Weaker tail with the pair's bulk on the tail
============================================

Symptom
   With the pair's bulk on the tail node and the tail switch reduced from 4
   to 2.5 µm, the decision for half an LSB at ss took 1824 ps at the sampled
   common mode and 1731 ps at the lowest, against 1700 ps.

Cause
   The bulk connection removes the body effect from the pair, which alone
   saved 20 ps at ss (1663 ps with the 4 µm tail). A weaker tail lowers the
   pair's current at the sampled common mode, where ss leaves the pair only
   about 0.1 V of overdrive, and that cost far more than the bulk saved.

Fix
   None. The tail stays at 4 µm with the pair's bulk on vdd.

The figures come from the schematic: signoff sim signoff/diosar.toml offset
--corner ss --samples 0 with the modified netlist.
