M1 leaves saturation at ff and 85 C
===================================

Symptom
   The filter testbench's operating point showed M1 6 mV from saturation at
   ff, 1.32 V and 85 C, while M2 kept 74 mV at ss, 1.08 V and 0 C. Widening
   the replica's M2R to help M1 cut M2's margin at ss to 27 mV.

Cause
   M1 needs X - Y above its saturation voltage, and X - Y is |Vgs2| - Vsd2. At
   ff and 85 C |Vgs2| is smallest, and with M1 at 30 µm (gm/I near 11 there)
   its own saturation voltage was 0.18 V, so only about 0.12 V was left to
   share between the two devices.

Fix
   M1 was widened to 60 µm, which puts it in weak inversion (gm/I near 13 at ff
   and 85 C, 17 at tt), and the replica's M2R was set to 2.4 µm to split what is
   left. The margins are now 52 mV for M1 at ff and 85 C and 36 mV for M2 at
   ss and 0 C.

The figures come from the schematic, in runs of the filter bench (signoff sim signoff/diosar.toml filter) at the time of the failure.
