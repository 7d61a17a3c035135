Separate instances in the StrongARM latch
=========================================

Symptom
   With every matched device of the StrongARM latch built from separate
   instances of the same total width (the input pair as eight 3 µm devices
   with ng = 2, the cross-coupled PMOS as four 1 µm devices, the latch NMOS
   as four 0.75 µm devices), the offset sigma at 0.21·vdd and tt still came
   to about 2.7 mV, which scales to about 4.3 mV at ff.

Cause
   Each group's share was measured with mismatch left on in that group
   alone. At 0.21·vdd it was 1.93 mV for the pair, 1.81 mV for the
   cross-coupled PMOS, 2.09 mV for the latch NMOS and 0.52 mV for all other
   devices. Separate instances brought the pair to 1.16 mV and the latch NMOS
   to 1.62 mV, but left the cross-coupled PMOS at 1.77 mV. Its term comes
   from the threshold draw of a 4 by 0.2 µm device (2.5 mV), which only area
   reduces, and more area in the latch stops the decision at ss
   (:doc:`comparator-large-latch`).

Fix
   The latch was replaced by a double-tail comparator, whose latch waits for
   the first stage (see :doc:`../comparator`). Separate instances are kept
   for the input pair, the pull-ups and the latch NMOS.

The figures come from the schematic of commit c8a4fdf with the modified
netlist: runs of the offset bench's deck at tt with seeds 1 to 20, and
mm_ok=0 on every instance outside the group under test.
