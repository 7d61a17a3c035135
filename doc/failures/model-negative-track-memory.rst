Model bench refused a negative track memory
===========================================

Symptom
   The first model runs with the transimpedance stage stopped at ss and
   85 C and at ff and 0 C with "the track memory -0.05303 is out of range"
   (``signoff sim signoff/diosar.toml model --corner ss --at temp=85
   --samples 0`` on commit 3be7aa9), and gave no SNDR.

Cause
   The bench accepted a memory from 0 to 1 only, which holds for an RC
   output node. The closed-loop stage overshoots as it recovers from the
   kick at the start of the track, so the top plates end slightly beyond
   the output's value and the part of a step that is left is negative.

Fix
   The bench accepts a memory between -1 and 1 (commit d012b18). The same
   runs then gave 46.35 and 47.24 dB at ss and 85 C, and 45.21 and 45.98 dB
   at ff and 0 C, before the core was scaled for HD3 at the fast corner.
