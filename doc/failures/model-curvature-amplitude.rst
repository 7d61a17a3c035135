Curvature taken at the distorted amplitude
==========================================

Symptom
   The known-answer test of the curvature recovered k3 = 0.4098 from a record
   made with k3 = 0.4 at 0.2 V a side, 2.4% high, while k3 = 0.05 passed.

Cause
   The formula solved y = x - k3·x³ for k3 with the amplitude of x, but was
   given the fundamental of y, which is smaller by 3·k3·A³/4.

Fix
   k3 is now computed from the fundamental F of y:
   k3 = 4·h3 / (F²·(1 + 3·h3)³), where h3 is the measured third harmonic over
   the fundamental. At the filter's HD3 near -50 dBc the two forms differ by
   less than 1%, so no earlier figure of the model moved.

Seen in ``tests/test_model.py`` (``test_curvature_of_a_known_cubic``).
