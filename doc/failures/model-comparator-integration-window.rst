Model's comparator deck too short for the drawn cell
====================================================

Symptom
   With the drawn comparator, the model bench failed at ss (``signoff sim
   signoff/diosar.toml model --corner tt,ss --samples 0`` on commit
   af699ac) with ``measure tint trig(TARG): out of interval`` in the
   comparator deck, so the run gave no parameters.

Cause
   The deck times the integration phase from clk_cmp rising to drainp at
   vdd/3 in a transient that ended at 3 ns, about 0.85 ns after the edge.
   The drawn cell's drains carry 70 fF in place of 45 fF, and at ss they
   reached vdd/3 after the end of the run.

Fix
   The transient runs to 3.6 ns. The same bench at ss then gave its
   parameters and an SNDR of 46.76 dB in wide mode on the nominal sample
   (commit b0ede24).
