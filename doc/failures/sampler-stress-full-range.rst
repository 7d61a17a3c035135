Bootstrap stress over the whole input range
===========================================

Symptom
   Once the sampler testbench checked every device of the cell, at the
   sampled common mode of 0.42·vdd and over 1.05 times full scale, through
   the track start and the hold edge of both extremes on both sides, the
   largest terminal voltage of the first cut was 1.496 V at ff (1.32 V,
   85 C) and 1.327 V at ss (1.08 V, 0 C). The earlier list of eight pairs on
   the P side, at vdd/3, had given 1.45 V and 1.24 V.

Cause
   At ss the worst pair was M37 (drain to source) at the hold edge with the
   N input at the bottom of its range. The gate pull-down drains ctop through
   M34 while cbot floats, because M12 opens with the gate and M20 waits for
   hold3, so Cb pulls cbot and nx to about 0.25 V below vss. At ff the worst
   pair was inside the phase chain. M5 and M6 (L = 0.5 µm) inject their
   channel charge into track3 and hold3, which overshoot the rails by up to
   0.18 V.

Fix
   M21 and M41 ground cbot from hold2, two stages after the gate starts to
   fall and while M20 still waits for hold3 at the start of tracking. M5 and
   M6 run at L = 0.25 µm with half the width. The stress at ss fell to
   1.287 V, inside the limit. At tt it is 1.361 V (M37 at the hold edge,
   because hold2 comes after the dip has begun) and at ff 1.446 V, both
   still missed. Driving M21 and M41 from hold1 instead gave 1.338 V at tt
   and 1.435 V at ff, but it was not kept. M21 then grounds cbot while M12
   still connects it to the input, and the held difference after a
   full-scale step moved by 1.1 mV at tt and 2.5 mV at ff (about 0.6 LSB),
   an error that depends on the input level.

The figures come from the schematic: signoff sim signoff/diosar.toml sampler
--corner ss --at temp=0 and --corner ff --at temp=85, before and after the
change.
