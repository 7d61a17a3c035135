Sampling edge discharges the bootstrap capacitor into the input
===============================================================

Symptom
   At the rising edge of hold the input node dropped by up to 0.28 V and the
   held top plate by 6 mV (at tt, with M14 at 2 µm).

Cause
   M14 stays on while the pull-down discharges g, because nx is still at the
   input. The pull-down then drains ctop as well, Cb drags cbot below vss,
   and M12 draws the difference from the input before the switch has opened.

Fix
   M14 is reduced to 1 µm, which limits the charge lost from ctop. The kick is
   the same on both sides, so it appears as a common-mode pedestal of about
   4 mV. The differential error of the held sample stays within 0.1 mV of a
   straight line over full scale at tt in a nine-level run of the schematic
   outside the testbench. The
   excursion of cbot below vss (about -0.29 V) remains.
