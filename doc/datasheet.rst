diosar datasheet
================

diosar is an 8-bit successive-approximation ADC with its own anti-alias
filter, for one band of a frequency-interleaved receiver on IHP SG13G2. The
mixer ahead of it delivers the band as a differential baseband current. A
current-mode biquad on each side filters that current, a fully differential
transimpedance stage with rppd feedback turns it into a voltage, a
bootstrapped transmission gate samples both outputs onto the top plates of a
binary cap_cmim DAC, and a double-tail comparator with a PMOS input pair and
SAR logic resolves eight bits by monotonic switching. Each decision sets the
DAC directly through a set latch, from which the code is also read. The mode
pin chooses a 10 MHz filter at 25 MS/s or a 2.5 MHz filter at 6.25 MS/s.

Pins
----

==========  ==============  =======================================================================================
Pin         Direction       Description
==========  ==============  =======================================================================================
vdd, vss    supply          1.08 to 1.32 V, one supply for analog and logic
iinp, iinn  input, current  mixer output current, zero DC, full scale ±5.3 µA peak per side at 1.2 V (see Input full scale)
ibias       input, current  PTAT reference, 10 µA at 27 C, sunk by the IP
clk         input           250 MHz, 50% duty
rst_n       input           reset, active low, asynchronous assert
mode        input           0 wide, 1 low-noise, taken at a frame boundary
data[7:0]   output          code, offset binary, 0 at negative full scale
valid       output          high for one clock in every frame, from the second frame after reset
==========  ==============  =======================================================================================

Operating conditions
--------------------

Unless a figure says otherwise, it holds at these conditions. The sign-off
corners are tt at 1.2 V and 27 C, ss at 1.08 V and 0 C, and ff at 1.32 V and
85 C, and rows that depend on temperature run at 0 and 85 C at each corner.

==========================  =========================================
Condition                   Value
==========================  =========================================
clock                       250 MHz from 50 Ω with 50 ps edges
mixer source                100 kΩ and 0.2 pF on each side
ibias                       10 µA·T/300.15 K from 1 MΩ and 1 pF
test tone                   -1 dBFS at the sampler, of that corner's
                            full scale, near 3 MHz (wide) and near
                            0.8 MHz (low-noise)
full scale                  2·vdd·128·Cu/C_T, 0.94 Vpp differential at
                            1.2 V on the extracted core (0.86 Vpp at
                            1.08 V, 1.01 Vpp at 1.32 V; Input full
                            scale)
==========================  =========================================

Typical performance
-------------------

The model converts with the block figures of the typical corner, measured by
its own block runs on the nominal sample with the comparator, sampler, clock
generator and DAC extracted (``model/parameters_tt.txt``, made by ``make
model-parameters`` on commit 7ef118a), driven by the SAR logic in Icarus.
The curves below come from ``python3 scripts/datasheet.py --parameters
model/parameters_tt.txt`` on commit 42b4b6d, 1024 conversions a record.

===================================  =================  =========
Figure at tt, model                  wide               low-noise
===================================  =================  =========
SNDR, -1 dBFS near 3 MHz or 0.8 MHz  46.97 dB           47.48 dB
filter -3 dB corner                  9.15 MHz           2.46 MHz
filter HD3 at -1 dBFS                71.0 dB            60.9 dB
sampled noise, rms                   0.729 mV           0.471 mV
comparator noise, rms                0.202 to 0.211 mV  0.202 to 0.211 mV
track memory                         -0.027
DNL, slow ramp, noise off            -0.17 to 0.08 LSB
INL, slow ramp, noise off            -0.17 to 0.18 LSB
===================================  =================  =========

The filter response of both modes, on the schematic DAC and on the DAC
extracted from its layout (``signoff sim signoff/diosar.toml filter --corner
tt``, with ``--schematic`` on commit 4450b79 and without it in ``.ci/run`` on
a clean clone of 5d1a1bb, at 85 C):

.. image:: datasheet_filter.png

The output spectrum of both modes at tt. With the transimpedance stage the
filter's third harmonic (9 MHz in wide mode, 2.4 MHz in low-noise mode) no
longer stands above the noise and the DAC's spurs:

.. image:: datasheet_spectrum.png

SNDR against input frequency at -1 dBFS, and against input level near
3 MHz (wide) and 0.8 MHz (low-noise). It stays within 46.7 to 47.1 dB in
wide mode and 47.4 to 47.6 dB in low-noise mode over the band:

.. image:: datasheet_sndr.png

DNL and INL from a slow ramp of 8192 DC levels over 1.02 times full scale,
with noise off. The filter's static curvature no longer shows, and what is
left is the mismatch of the groups:

.. image:: datasheet_linearity.png

Clock jitter
------------

A sampling clock with rms jitter σ limits the SNR of a full-scale tone at
frequency f to

.. math::

   SNR_j = -20 \log_{10} (2 \pi f \sigma)

The filter confines the sampled band, so the highest full-scale frequency at
the sampler is the band edge of the mode. Jitter costs 1 dB of SNDR when its
noise is 10·log10(10^0.1 - 1) = -5.87 dB below the noise and distortion that
are already there, that is when SNR_j is 5.87 dB above the worst SNDR.

The worst SNDR of each mode is that of the model in ``.ci/run`` on a clean
clone of commit 5d1a1bb (ss, 85 C, sample 3 in wide mode, ff, 85 C, sample 6
in low-noise mode), and the filter response is
that of the extracted DAC above. The figures are printed by
``python3 scripts/datasheet.py`` with that run's values. With the drawn
core the worst points give 45.97 and 46.92 dB (clean-clone run of
eb7f275), which move each σ by less than 2%, so the table was not made
again.

==================================================================  ============  ============
Jitter budget                                                       wide          low-noise
==================================================================  ============  ============
band edge                                                           10 MHz        2.5 MHz
worst SNDR, model                                                   46.02 dB      46.76 dB
SNR_j that costs 1 dB                                               51.89 dB      52.63 dB
σ that costs 1 dB, full scale at the edge                           40.5 ps       149 ps
filter response at the edge and at 3 times it                       0.656, 0.078  0.695, 0.117
σ for a neighbour at 3 times the edge, behind the filter            113 ps        294 ps
σ for a full-scale neighbour at 3 times the edge, sampled directly  13.5 ps       49.6 ps
==================================================================  ============  ============

Behind the filter the band edge sets the budget, because a neighbouring band
of the same input current at three times the edge reaches the sampler at an
eighth of the edge tone's amplitude and asks for 113 ps only. Without the
filter the sampler would see the mixer's band directly, and a full-scale
neighbour at three times the edge would need 13.5 ps. The filter relaxes the
clock by that ratio, about 8 in σ, for a neighbour at three times the edge,
and by more for neighbours further out. A clock of 40 ps rms therefore costs
at most 1 dB in wide mode at every corner, and 149 ps in low-noise mode. The
budget is tighter than with the resistive output stage (60.5 ps), because
the worst SNDR is 3.5 dB higher and the jitter must stay further below it.

Input full scale
----------------

The code's full scale is the DAC's, 2·vdd·128·Cu/C_T, while the input
current that reaches it is that voltage divided by the filter's
transresistance, which moves with R_F and the core's gain. The table gives
the differential full scale at the sampler and the peak current a side that
reaches it, from the gain and the group steps that the model bench fitted
to its block runs on the extracted core at each corner, temperature and
mismatch sample, in ``.ci/run`` on a clean clone of commit eb7f275. A mixer
that drives -1 dBFS of the full scale at tt, ±4.73 µA a side, reaches the
top code at ss, where the full scale is 4.40 to 4.49 µA.

.. include:: datasheet_full_scale.rst

Deviations from the specification
---------------------------------

Four parts differ from what the specification names. Three were changed
because the named part missed a row by a measured amount; the fourth, the
full scale, follows from the DAC's reference and the load on its top plates.

========================  ============================  ================================================
Specification             Built                         Reason
========================  ============================  ================================================
StrongARM comparator      double-tail latch with a      offset sigma at 0.21·vdd of 4.69 mV at tt and
                          PMOS input stage              7.39 mV at ff against 4 mV (50 samples, on
                                                        the StrongARM schematic before commit 4311c6b)
rppd load resistors       rppd feedback resistors R_F   HD3 45.6 dB at ss and 85 C, and the model's
                          of a fully differential       SNDR 42.53 dB there against 45 dB (clean-clone
                          transimpedance stage          CI run of 575749b)
second-order lowpass      the biquad and the real       the pole narrows the noise band of the output
                          pole R_F·C_F (third order)    replica, its sink and R_F
1.0 Vpp differential      2·vdd·128·Cu/C_T, 0.94 Vpp    the DAC's reference is the supply, and the
full scale                at 1.2 V (0.86 at 1.08 V,     comparator, the sampler and the wiring add to
                          1.01 at 1.32 V), ±5.3 µA      C_T (Input full scale)
                          peak a side at tt
========================  ============================  ================================================

Layout
------

The converter's core is drawn, each block by a short KLayout script under
``layout/`` with the kit's PCells, and each is clean in DRC, matches its
schematic in LVS and has a LEF abstract. Every channel bench simulates the
extraction of all four, while the filter and the bias cell are simulated
from their schematics.

==============  ===============  ===========================================================
Block           Size (µm)        Matching
==============  ===============  ===========================================================
DAC             106.1 x 116.0    both arrays in one common-centroid grid of 1.15 µm units,
                                 a rim of units at vss, drivers below
comparator      116 x 25.5       pair common-centroid in two rows, pull-ups and latch NMOS
                                 cross-coupled, dummies at every row end, one mirror axis
sampler         37.0 x 35.4      both sides mirrored about the phase chain, each boost
                                 plate away from its switch
clock           8.4 x 17.65      one row, the comparator's clock driver at the edge where
generator                        clk_cmp leaves
==============  ===============  ===========================================================

The SAR logic is routed by the stock OpenROAD flow on sg13g2_stdcell
(``doc/flow.rst``).

.. image:: ../layout/cdac.png
   :width: 400

.. image:: ../layout/comparator.png
   :width: 400

.. image:: ../layout/sampler.png
   :width: 300

.. image:: ../layout/clkgen.png
   :width: 200

Results at every corner
-----------------------

Every row of the specification and of the project, at every corner,
temperature and sample that it names, as the sign-off run wrote them. Rows
marked missed in the README are listed in ``signoff/pending`` with their
reasons.

.. include:: datasheet_results.rst
