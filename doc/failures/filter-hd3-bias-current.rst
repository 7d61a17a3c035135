Larger I_B lowers HD3 but breaks the noise row
==============================================

Symptom
   I_B was raised from 22.5 to 30 µA per side (MB 12 fingers, M2, M1, M3 and
   MS widened by 4/3, C1, C2 and the bank units by 4/3 in area), with MS
   2 µm long and the output common mode at 0.45·vdd. HD3 in wide mode rose
   to 49.7 dB at tt and 44.4 dB at ss, 85 C, and in low-noise mode to
   51.0 dB and 45.9 dB. The .noise of filter, sampler and DAC at the top
   plates (the channel part of the noise testbench) rose from 0.761 to
   0.835 mV at tt, 85 C. With the comparator's 0.399 mV this is about
   0.93 mV against the specification's 0.9 mV.

Cause
   HD3 from M2's curvature scales as m², and m = i_in/I_B only fell from
   0.27 to 0.2, which is worth about 2.6 dB. Every thermal noise current of
   the filter grows with the square root of I_B at a fixed gm/I, and the
   output sink and M3 carry k times as much.

Fix
   None kept. The same run with the output cascode of
   filter-hd3-output-cascode.rst gave 49.0 dB at tt and 40.9 dB at ss,
   85 C, and a transresistance of only 34.6 kΩ, so full scale would need
   more than the mixer's 6 µA.

The figures come from the distortion and filter testbench decks, run by
ngspice at each corner on a copy of the schematic netlist with the change.
