Filter HD3 at the fast corner with the TIA
==========================================

Symptom
   With the TIA, HD3 was 63.9 and 59.5 dB at ss and 85 C, but 52.4 and
   51.1 dB at ff and 0 C and 54.0 and 52.8 dB at ff and 85 C (wide and
   low-noise mode), against 55 dB.

Cause
   Two terms of similar size, which partly cancelled. The core's output
   current (M3) carried a third harmonic 52.4 dB down at ff and 0 C, about
   what the output showed. It is mostly the frequency-dependent part: the
   same tone at 0.5 MHz gave 62.4 dB. An ideal sink in place of MB (52.2 dB)
   and M1's gate 50 mV lower (52.1 dB) changed nothing, and an ideal copy of
   M2's current with a linear capacitor in place of M3's gate made it worse
   (49.8 dB), which suggests that the channel charge of M3 is more linear in
   the current than M2's gate voltage is. The term grows as m², and at ff the low R_F
   needs 6.3 µA for the tone while the PTAT I_B is lowest at 0 C.

   The TIA's own term was hidden by the cancellation. With the core replaced
   by an ideal linear current of the same size, the TIA alone gave 56.1 dB
   in wide mode at ff and 0 C (67.2 dB in low-noise mode, 63.7 dB at ff and
   85 C). Its output stage carried 100 µA against a peak of about 50 µA
   (k·i_in and the C_F current), and its curvature dominated.

Attempts
   The figures come from the distortion testbench (3 MHz and 0.8 MHz) run
   with ``signoff sim`` at each corner on a copy of the schematic netlist
   with the change. The 0.5 MHz figure and the probes above come from copies
   of that testbench with the tone changed or part of the circuit replaced
   by ideal elements. The noise is ``vn_mv`` of the noise testbench at ff
   and 85 C with today's comparator (0.426 mV).

   .. list-table::
      :header-rows: 1

      * - Change
        - HD3 ff 0 C (dB)
        - HD3 ff 85 C (dB)
        - HD3 ss 85 C (dB)
        - vn (mV)
        - Kept
      * - I_B +22% alone (MB 11 fingers, MS 88)
        - 51.7, 54.7
        - not run
        - not run
        - not run
        - no, f0 and M1's headroom moved and the wide mode lost
      * - core scaled by 4/3 (MB 12, MS 94, M1, M2, M3 and every capacitor of X and Y by 4/3)
        - 53.5, 55.0
        - 56.3, 56.1
        - 66.0, 63.7
        - 0.907
        - no, M3's current improved to 57.6 dB, but the TIA's term was left, and the noise row failed
      * - TIA alone, Miller capacitors 0.7 pF; input pair and tail 1.5 times
        - 59.1; 58.9 (TIA alone)
        - not run
        - not run
        - not run
        - no, the output stage limits
      * - TIA alone, output stage 150 µA (M6 15 fingers, M5 6 fingers)
        - 71.2, 81.5 (TIA alone)
        - not run
        - not run
        - 0.824 with the old core
        - yes
      * - core by 4/3 and output stage 150 µA
        - 60.6, 57.0
        - 61.4, 59.2
        - 69.9, 64.3
        - 0.896
        - no, 4 µV inside the noise row
      * - core by 11/9 (MB 11, MS 86) and output stage 150 µA
        - 58.7, 55.6
        - 59.7, 57.8
        - 67.8, 63.0
        - 0.873
        - yes, but the low-noise mode kept only 0.6 dB at ff and 0 C
      * - as above, X and Y banks of 3 × 2.71 and 3 × 2.10 pF, C_F bank 6.6 pF
        - 58.7, 57.2
        - 59.7, 59.3
        - 67.8, 64.2
        - 0.873
        - yes

   The last step raises the core's f0 in low-noise mode and moves more of
   the roll-off into the output pole, which is linear. Smaller banks with a
   larger C_F bank gave 57.7 dB at 2.76 MHz and 57.5 dB at 2.51 MHz (f-3dB in
   low-noise mode at ff and 0 C), and smaller banks alone 56.6 dB at
   2.98 MHz. The kept sizes put f-3dB at 2.89 MHz there and 2.05 MHz at ss
   and 85 C, about centred in the row. The banks float in wide mode, so the
   wide mode and the noise did not move.

Fix
   The core is scaled by 11/9 at the same current densities, so every
   voltage, gm/I, f0 and Q stay where they were, the TIA's output stage
   carries 150 µA, and the low-noise banks are set as in the last row. HD3
   now meets 55 dB in both modes at tt and at every corner at 0 and 85 C,
   with at least 2.2 dB to spare (the lowest is 57.2 dB, low-noise mode at
   ff and 0 C), and doc/filter.rst has the whole table. More I_B would give more (57.0 dB in
   low-noise mode at 4/3 before the bank change) but takes the noise to
   within 4 µV of its row, so any further step depends on the comparator's
   noise. The noise is now largest at ss and 85 C (0.874 mV).
