Output cascode leaves HD3 short and takes the top of the swing
==============================================================

Symptom
   The distortion testbench gave an HD3 of 47.7 dB below the fundamental at
   tt, 27 C in wide mode (3 MHz), 39.6 dB at ss, 85 C and 45.9 dB at ff,
   0 C. A PMOS cascode MC on M3 (k times M1, gate on gate_m1), which holds
   M3's drain at M2's, moved these figures to 47.2 dB at tt and made the
   loop-gain probe read a phase margin of 16 degrees in wide mode.

Cause
   The probe breaks the loop on one side only, so MC's gate capacitance
   (about 0.6 pF) coupled the output branch into gate_m1 and the gate of M1.
   With MC on a second replica line of its own (gate_casc, decoupled by a
   1.35 pF cap_cmim) the margin was back at 68.5 degrees, but HD3 stayed at
   47.8 dB at tt and fell to 36.6 dB at ss, 85 C. At 0.5 MHz the cascode
   improved the static part only from 51.3 to 53.8 dB, so M3's drain
   voltage is not the main static term. The cascode's drop (about 0.15 V)
   comes off the top of the output swing, and at ss, 1.08 V and 85 C the
   output common mode then sank to 0.42 V, which put the output sink MS in
   triode at the negative peak (-19 mV).

Fix
   The cascode was dropped. Tried again on the final design (MS 2 µm long,
   output common mode 0.45·vdd, COW), it gave 46.4 dB at tt, 85 C and
   42.6 dB at ss, 85 C, against 48.1 and 45.5 dB without it. The output sink's headroom is the first lever
   at ss and 85 C (see filter-hd3-output-headroom.rst).

The figures come from the distortion and filter testbench decks, run by
ngspice at each corner on a copy of the schematic netlist with the change.
