Double-tail latch that decides before the first stage
=====================================================

Symptom
   The first double-tail cut (pull-ups of 2 µm, a 4 µm latch tail, 2 µm
   latch NMOS and 1 µm latch PMOS) decided a 1 mV input the wrong way at tt,
   and the offset search ended at its ±30 mV limits at tt and ss. With 4 µm
   pull-ups and a 2 µm latch tail the decisions were right, but the offset
   sigma over 20 samples at tt was 12.4 mV at 0.42·vdd and 14.9 mV at
   0.21·vdd.

Cause
   The pull-ups must hold the latch nodes near vdd, where the latch NMOS
   have no loop gain over the pull-ups, until the first-stage drains approach
   vdd - \|Vtp\|. With 2 µm pull-ups against a 4 µm tail the latch nodes fell
   to 0.93 V as soon as clk rose, and the latch amplified the clock
   feedthrough on the drains (both dip to about -0.14 V) before the pair had
   built any difference. With 4 µm pull-ups the latch still flipped with the
   drains at about 0.45 V at tt, where the pull-ups run at a high overdrive
   and turn little of the drain difference into current. The latch devices
   then set the offset (3.9 mV of the total in a run with mismatch on the
   latch alone and a 1.5 µm first-stage tail).

Fix
   The pull-ups are 12 µm, as four separate 3 µm devices, against a 2 µm
   latch tail, and the latch NMOS are two separate 1 by 0.2 µm devices.

The figures come from the schematic with the modified netlist: runs of the
offset bench's deck at tt and ss, nominal and with seeds 1 to 10 or 1 to 20.
