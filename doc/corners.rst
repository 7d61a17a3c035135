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

The table below comes from ``make crossed CROSSED_BENCHES='filter startup
distortion noise sampler'`` on commit e2d1645, with the comparator's
decision times from ``make crossed`` on commit 41bc8cc (the comparator did
not change in between), the filter and sampler on their schematic and the
DAC extracted. Each figure is the worst over both temperatures. The DAC
figures are without mismatch.

==============================  ======  ======  ======  =======  ======  ======
Figure                          sf      fs      ff_low  ss_high  ss_bcs  ff_wcs
==============================  ======  ======  ======  =======  ======  ======
f-3dB wide (MHz)                9.13    9.25    9.62    8.73     9.23    8.58
f-3dB low-noise (MHz)           2.38    2.40    2.70    2.13     2.68    2.13
phase margin, worst (deg)       69.3    69.3    69.8    68.7     69.8    69.0
noise.vn_mv (mV)                0.813   0.810   0.776   0.845    0.759   0.869
start-up (ns)                   299     298     253     354      256     358
HD3 wide (dB)                   48.1    48.4    45.6    50.0     45.3    49.6
HD3 low-noise (dB)              48.7    49.0    46.4    50.3     46.1    50.0
sampler on-resistance (Ω)       245     234     271     213      345     194
sampler stress (V)              1.349   1.367   1.196   1.509    1.283   1.448
decision, sampled CM (ps)       884     974     910     907      1674    628
decision, lowest CM (ps)        857     912     880     864      1524    616
cdac INL, no mismatch (LSB)     0.110   0.110   0.120   0.101    0.120   0.101
group-6 settling (ns)           0.55    0.60    0.53    0.61     0.79    0.45
==============================  ======  ======  ======  =======  ======  ======

What failed
-----------

Every row that the locked corners meet is met at every crossing. The rows
already listed in ``signoff/pending`` stay missed there too: HD3 is lowest at
ss_bcs (45.3 dB) and ff_low (45.6 dB), close to its 45.7 dB at ss and 85 C,
and the sampler's stress is highest at ss_high (1.509 V), above its 1.446 V
at ff. Both are now named in the pending list.

The sampler bench's on-resistance ramp fell short of the top of its range at
ss_high and ff_wcs at 85 C, because its 10 µA test current drops about
80 mV in the input rppd. The bench then had no figure. The ramp now ends
0.2 V above full scale, and the case stays as the row
sampler_on_resistance_ss_high (slow devices at 1.32 V, 0 and 85 C).

Two figures have little margin: the comparator's decision at ss_bcs takes
1.674 ns of the 1.7 ns that its row allows, and the noise at ff_wcs and
85 C is 0.869 mV against 0.9 mV.
