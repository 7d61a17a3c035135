TIA second stable state
=======================

Symptom
   With the start-up clamp's gates tied to vss, the start-up testbench at ss
   and 0 C found no operating point, and its low-noise ramp ended with VG at
   570 mV and the input pair's tail node 66 mV below vdd.

Cause
   With the input pair off, the first stage's loads pull the gates of M5P and
   M5N to vss, M6P and M6N drive the outputs up through R_F into VG, and M3
   outweighs MS, so VG stays above the pair's reach. The CMFB acts through
   the first stage and cannot leave that state.

Fix
   MA, with its gate on MT's gate, conducts only when the tail node rises to
   within MT's overdrive of vdd. It lifts ``detect``, and MCLP and MCLN pull
   both outputs down until the pair conducts. The start-up testbench judges
   VG and the tail node at the end of the run as well as the operating point.

The figures come from runs of the filter, distortion and start-up benches
(``signoff sim signoff/diosar.toml BENCH --corner C --at temp=T --samples 0``)
on the first cut of the stage before it was committed in 3be7aa9, on the
schematic with the DAC extracted.
