Filter noise in wide mode above its share
=========================================

Symptom
   A .noise analysis of the filter testbench's circuit at tt, 1.2 V and 27 C
   in wide mode, from 1 kHz to 10 GHz, gave 0.97 mV rms differential at the
   DAC top plates and 1.14 mV at the filter outputs. The noise budget gives the
   filter about 0.75 mV (0.57 mV for the cores, 0.48 mV for the output nodes). In low-noise mode the figure is 0.57 mV.

Cause
   About 0.40 mV comes from below 1 MHz, which is flicker noise. Lengthening
   M2 and M3 reduced it and lengthening MB did not. The band from 1 to 20 MHz
   gives about 0.73 mV, set by the current noise of M2 and MB (gm 283 µS and
   226 µS), which enters like the input current. The output node above
   20 MHz adds about 0.48 mV.

Fix
   Not fixed. Lengthening M2 and M3 to 2 µm cut the total to 0.78 mV, but
   M3's gate then loads Y with an estimated 4 pF, more than C2, and the corner fell
   to 5.7 MHz, so part of that gain was lost bandwidth. At 1.5 µm, with C2
   reduced by a first estimate, the total was 0.91 mV. Not yet tried: a
   longer M2 with a smaller k, which lowers M3's gate load at Y, and a fixed
   capacitor at each output in wide mode.
