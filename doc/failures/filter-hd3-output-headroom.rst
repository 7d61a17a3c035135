Output sink in triode at ss and 85 C
====================================

Symptom
   At ss, 1.08 V and 85 C the distortion testbench found the output sink MS
   4.6 mV inside triode at the negative peak of a -1 dBFS tone, and an HD3
   of 39.6 dB in wide mode and 40.9 dB in low-noise mode. The output bank's
   lower plate swung from -214 to +227 mV in wide mode at tt.

Cause
   MS was 4 µm long, with a saturation voltage of 0.26 V at ss and 85 C,
   while the output common mode of 0.42·vdd (0.42 V there) left 0.22 V at
   the negative peak. In wide mode the low-noise banks floated on their off
   switches, so each lower plate followed its node around 0 V.

Fix
   MS and its reference MNO are 2 µm long, which lowers the saturation
   voltage, and the output common mode is 0.45·vdd. RU and RD are 77.8 and
   63.6 µm long, for a transresistance of 43.7 kΩ at tt. A small PMOS (SP1,
   SP2, SP3) shorts each bank in wide mode, so its lower plate follows its
   node inside the rails and carries no signal current. HD3 at ss and 85 C
   rose to 44.8 dB in wide mode and 46.7 dB in low-noise mode. The channel
   noise at tt and 85 C rose from 0.761 to 0.783 mV in the same .noise
   deck, because the shorter MS has a higher gm.

   HD3 is still short of 55 dB at every corner. This is the third of three
   attempts (with filter-hd3-output-cascode.rst and
   filter-hd3-bias-current.rst). Raising R_L instead (MS at 4 µm, output
   common mode 0.46·vdd) gave 48.2 dB at tt and 41.0 dB at ss, 85 C, with
   more noise.

What remains
------------

With the fixed output capacitor COW added later (for noise), a 0.5 MHz tone
gives 49.5 dB at tt, 85 C and 46.0 dB at ss, 85 C, against 48.1 and 45.5 dB
at 3 MHz. The distortion is therefore mostly static at those corners, not
the part from M2's curvature that grows with frequency. The drain currents of
one side at 0.5 MHz, tt and 85 C, show where it comes from:

.. list-table::
   :header-rows: 1

   * - Current
     - Fundamental (µA)
     - Third harmonic (nA)
   * - M2
     - 5.0
     - 1.5
   * - M3
     - 34.6
     - 73
   * - MS
     - 10.4
     - 9.2

M2 carries I_B plus the input current almost exactly, as it must at low
frequency. M3 adds about 60 nA of third harmonic of its own, because its
drain follows the output over 0.44 V while M2's drain stays still. A cascode
that holds M3's drain would remove this, but at 1.08 V it leaves no room for
MS below the negative peak. On the final design it gave 46.4 dB at tt, 85 C
and 42.6 dB at ss, 85 C. Closing the gap needs more headroom at the output
than the supply range gives with this output stage.

The figures come from the distortion and filter testbench decks, run by
ngspice at each corner on a copy of the schematic netlist with the change.
The results of the kept design are in the filter design note.
