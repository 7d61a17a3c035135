Late decision left its capacitor unswitched
============================================

Symptom
   In the model bench at ss, 0 C, sample 1, one low-noise conversion read
   31 where its neighbours read 64, and the record's SNDR fell from about
   45.6 to 37.2 dB.

Cause
   A decision too late for its window left both set latches of that
   capacitor clear, so neither side of it was switched. Monotonic switching
   lowers one side at every decision, and the later decisions then resolved a
   residue that was short by the whole weight of that capacitor. The plan
   had assumed that such a decision costs at most the neighbouring code.

Fix
   Once the pointer has moved past a capacitor whose latches are both clear,
   the logic lowers its N side, which is what a decision of 0 does, and the
   code reads 0 for that bit. The later decisions then resolve the residue to
   within one step. The logic bench's reference conversion does the same, and
   the flow holds the path from the pointer to dacn to 1.2 ns after the
   rising edge, so that the switch settles before the next evaluation.

The symptom comes from signoff sim signoff/diosar.toml model --corner ss
--samples 2 on commit 53f4172 (model branch). The fix was checked with
signoff sim signoff/diosar.toml logic (0 failures in 3063 conversions with
1826 late decisions) and the flow bench.
