Mode change kicks the filter's common mode to 1 V
=================================================

Symptom
   The function bench at ss converted the first two low-noise frames after
   the mode change wrong (codes 15 and 128 against 133 and 112), while every
   wide frame was right (``signoff sim signoff/diosar.toml function --corner
   ss`` on commit 474e71c, schematic filter and extracted DAC). The top-plate
   common mode at those samples was 0.955 V and 0.591 V against 0.49 V, so
   the PMOS-input comparator could not decide, and its latch kept the last
   decision of the frame before.

Cause
   In wide mode a PMOS shorted each bank, so the X and Y banks sat at 0 V
   across their plates. When the mode pin grounded their lower plates, each
   bank took its node voltage in charge from X and Y. Y fell, M2 and M3
   turned on hard, and the output common mode rose to 1.0 V and took about
   500 ns to come back. A transient of the bias, both biquads and their load
   at ss and 0 C with the mode pin stepped at 100 ns gave a peak of 1.006 V,
   and 0.965 V 150 ns later.

Fix
   The X and Y banks float on their off switches in wide mode, as in the
   first cut, so they hold their node voltage in both modes. Their lower
   plates move only with X and Y, within 6 mV and 40 mV of vss
   (distortion bench at tt, ss and ff), where neither the switch nor its
   junction conducts. The output bank keeps its shorting PMOS, because the
   output swings by ±0.25 V, and it takes its charge through R_L in a few
   tens of nanoseconds. The same transient then peaks at 0.480 V and dips to
   0.450 V at 150 ns. The wide-mode corner moved down by about 0.35 MHz at
   ss and 0 C (8.24 MHz, filter bench) and stays inside its row.
