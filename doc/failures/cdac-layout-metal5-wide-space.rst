Metal5 bottom plates of the DAC units too close for wide lines
==============================================================

Symptom
   The drawn DAC broke the kit's M5.e rule (Metal5 lines 0.24 µm apart
   where one is wider than 0.39 µm and they run side by side for more than
   1.0 µm) in 272 places, between every pair of neighbouring units along a
   row. The DRC of ``signoff/cdac.toml`` passed all the same.

Cause
   Each cap_cmim unit draws its own Metal5 bottom plate 0.6 µm around the
   1.15 µm MIM, 2.35 µm wide. At a pitch of 2.56 µm along a row, neighbouring
   plates were 0.21 µm apart, which meets the plain Metal5 space (M5.b) but
   not M5.e. The kit's KLayout deck checks Mn.e as a separation of the metal
   against its own wide part with shielding on, so where both lines are wide
   the copy of the second plate hides the gap. It reports a narrow line
   beside a wide one, but never two wide lines.

Fix
   Units along a row are 2.59 µm apart, so the plates are 0.24 µm apart.
   The rows, the straps and the routing keep their places relative to the
   grid. ``tests/test_wide_metal_space.py`` measures M1.e to M5.f on every
   drawn block without shielding and runs in ``make check``. It finds the
   272 gaps in the cell drawn at 2.56 µm and none in any block now.
