Crossed corners
===============

The locked corners pair slow devices with the low supply and cold, and fast
devices with the high supply and hot. The specification's ranges allow other
pairings, and each block's short benches were run once at these crossings,
outside CI:

===========  =======  ======  =====  ==========================
Crossing     Process  vdd     Temp   res, cap
===========  =======  ======  =====  ==========================
sf           sf       1.2 V   0, 85  typical
fs           fs       1.2 V   0, 85  typical
ff_low       ff       1.08 V  85     bcs
ss_high      ss       1.32 V  0      wcs
ss_bcs       ss       1.08 V  0      bcs, passives against slow devices
ff_wcs       ff       1.32 V  85     wcs, passives against fast devices
===========  =======  ======  =====  ==========================

Rows with both ends of the temperature range ran at 0 and 85 C at every
crossing. The configurations are ``signoff/crossed/diosar-crossed.toml`` and
``signoff/crossed/cdac-crossed.toml``, which add these corners to the
channel's and the drawn DAC's. CI does not run them. You run them with

.. code-block:: sh

   make crossed

The table below comes from ``make crossed`` on commit 5d8984d, with the
transimpedance stage and the double-tail comparator, the filter, sampler and
comparator on their schematic and the DAC extracted. Each figure is the
worst over both temperatures, and f-3dB gives both. The last two rows come
from ``make crossed`` on commit 41bc8cc, because the DAC has not changed
since, and are without mismatch.

==============================  ===========  ===========  ===========  ===========  ===========  ===========
Figure                          sf           fs           ff_low       ss_high      ss_bcs       ff_wcs
==============================  ===========  ===========  ===========  ===========  ===========  ===========
f-3dB wide (MHz)                9.04 - 9.21  9.14 - 9.33  9.83 - 10.0  8.34 - 8.52  10.0 - 10.2  8.13 - 8.38
f-3dB low-noise (MHz)           2.43 - 2.47  2.44 - 2.48  2.82 - 2.87  2.11 - 2.15  2.81 - 2.83  2.10 - 2.16
biquad loop, worst (deg)        67.1         66.8         68.7         65.4         68.1         66.1
TIA differential loop (deg)     93.1         93.5         90.0         96.3         90.9         96.8
TIA common-mode loop (deg)      62.1         62.6         60.0         64.5         60.6         64.0
noise.vn_mv (mV)                0.828        0.829        0.793        0.861        0.777        0.872
start-up (ns)                   340          322          267          395          298          380
HD3 wide (dB)                   63.2         63.5         61.3         67.2         60.7         65.8
HD3 low-noise (dB)              59.5         59.6         60.0         59.2         59.0         60.0
sampler on-resistance (Ω)       245          234          271          213          345          194
sampler stress (V)              1.347        1.368        1.196        1.499        1.287        1.450
decision, sampled CM (ps)       746          832          796          769          1197         592
decision, lowest CM (ps)        628          669          684          623          941          528
cdac INL, no mismatch (LSB)     0.110        0.110        0.120        0.101        0.120        0.101
group-6 settling (ns)           0.55         0.60         0.53         0.61         0.79         0.45
==============================  ===========  ===========  ===========  ===========  ===========  ===========

What failed
-----------

Every row that the locked corners meet is met at every crossing, the TIA's
loop rows and HD3 included. The sampler's stress, which is listed in
``signoff/pending``, stays missed there too, and is highest at ss_high
(1.499 V). The noise has the least margin of the met rows: 0.872 mV at
ff_wcs and 85 C against 0.9 mV, above the 0.832 mV of the locked corners.
The comparator's decision at ss_bcs (1.197 ns) now leaves 0.5 ns of the
1.7 ns that its row allows.

An earlier table, with the resistive output stage and the StrongARM, had
HD3 of 45.3 dB at ss_bcs and a decision of 1.674 ns there.

The sampler bench's on-resistance ramp fell short of the top of its range at
ss_high and ff_wcs at 85 C in an earlier run, because its 10 µA test current
drops about 80 mV in the input rppd. The bench then had no figure. The ramp
now ends 0.2 V above full scale, and the case stays as the row
sampler_on_resistance_ss_high (slow devices at 1.32 V, 0 and 85 C).
