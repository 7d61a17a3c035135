Comparator path lost at the latch gates
=======================================

Symptom
   With the set latches as Yosys inferred them, static timing found no path
   from cmpp or cmpn to dacp or dacn. The DAC outputs were timed from the
   falling clock edge instead (dacp[6] at 2.42 ns, 2.73 ns of slack at the
   slow corner), and cmpp ended at a clock-gating check on a nand2b with a
   slack of -1.53 ns.

Cause
   Each latch was enabled by the set condition, so cmpp, the pointer and
   the inverted clock all met in the gate logic ahead of the enable pin
   (sg13g2_dlhq GATE). OpenSTA propagates the clock through that logic, treats
   the enable as a clock pin and the latch output as launched by the clock.
   The comparator's input then ends at the gate as an enable, and its delay
   to the DAC is never summed.

Fix
   Each latch is now clocked by clk alone (sg13g2_dllrq, transparent while clk
   is low). The set condition enters the data pin and the latch holds itself
   through its own output, so cmpp reaches dacp through the latch's data
   pin, where the analysis borrows time and carries the arrival on to the
   output. clear releases the DAC through a gate on each output, because
   the latch itself clears only in the next low phase.

The figures come from the flow's synthesis and floorplan of the RTL of
commit 305f636 with flow/sar_logic.sdc, less its code-register exceptions,
and report_checks at the slow corner with an ideal clock.
