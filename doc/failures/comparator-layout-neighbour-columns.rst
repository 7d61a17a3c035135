Latch columns next to a drain column
====================================

Symptom
   With the drains balanced to 0.007 fF, the nominal trip point of the
   drawn comparator at 0.21·vdd was 0.73 mV at tt, 0.62 mV at ss and
   1.03 mV at ff, against the 0.5 mV of comparator_systematic_offset.
   latchp carried 0.74 fF more than latchn.

Cause
   A net that crosses the axis does so at one end of its group and its twin
   at the other end. The groups ended in such a crossing column, so the
   pull-ups' drainn column faced the latchp column of the latch PMOS 1.2 µm
   away over their whole height, while drainp faced no latch column. The
   extraction gave 0.48 fF from drainn to latchp against 0.23 fF from drainp
   to latchn. latchp also carried 0.40 fF more to vss than latchn.

Fix
   Each group now ends in a column of a net common to both sides (vdd, vss,
   tail or ltail), outermost at both ends, and the gap between groups was
   widened from 1.2 to 1.6 µm. The drain to latch couplings are then equal,
   the latch nodes differ by 0.35 fF, and the nominal trip point is 0.21 mV
   at tt, 0.15 mV at ss and 0.26 mV at ff. The rest of the latch difference
   is 0.34 fF more from latchp to vss, whose source in the layout was not
   found.

The figures come from
``signoff sim signoff/comparator.toml comparator --corner tt,ss,ff --samples 0``
before and after the change, and the couplings from
``signoff extract signoff/comparator.toml comparator``.
