Group 6 settles slower on the drawn array
==========================================

Symptom
   The group-6 step of the extracted array settled to 1/4 LSB in 0.62 ns at tt
   and 0.95 ns at ss (cdac.settle_p6_ns), against 0.39 ns and 0.60 ns on the
   schematic with its 25 fF wire estimate.

Cause
   The drawn bottom-plate line of group 6 carries about 70 fF of wiring: its
   Metal4 tracks under four rows, the Metal3 bus beside the array and the
   Metal2 jog and drop to the driver, of which 25 fF go to vss and 30 fF to
   the lines of group 5 and of the other side's group 6.

Fix
   The last stage of the group-6 driver went from 2/4 µm to 3/6 µm and the
   middle stage from 0.8/1.6 µm to 1/2 µm, and the buses and jogs were spaced
   1.2 µm apart instead of 0.5 and 0.6 µm. The step now settles in 0.58 ns at
   tt and 0.86 ns at ss, still above the schematic's figure but within the
   1.4 ns that remain of the clock's high phase after the logic's delay.

The figures come from `signoff sim signoff/cdac.toml cdac --corner CORNER --samples 0`
on the extracted array.
