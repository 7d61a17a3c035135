Model
=====

The model is a real-number description of the analog channel in
SystemVerilog (``model/diosar_model.sv``). It is driven by the SAR logic of
``rtl/sar_logic.sv`` in Icarus, as the transistors are in ngspice, and every
number in it comes from block runs at one corner and mismatch sample. Its
records are long enough for a spectrum, which the channel on transistors
cannot afford.

Equations
---------

Each side of the filter is the biquad followed by the output pole, with the
values that an AC run of that corner and mode gives,

.. math::

   x(s) = R_T \, \frac{i_{side}(s)}{2}\,
          \frac{\omega_0^2}{s^2 + s\,\omega_0/Q + \omega_0^2}\,
          \frac{\omega_p}{s + \omega_p}

where R_T is the differential transresistance at low frequency. The side fed
from iinp drives outn, so a positive differential current raises outp - outn.
Each side then passes a static odd curvature

.. math::

   y = x - k_3 x^3, \qquad k_3 = \frac{4\,h_3}{F^2 (1 + 3 h_3)^3}

where h_3 is the measured third harmonic as a fraction of the fundamental
and F the fundamental of one side (half the differential) in that run. The
sign of k_3 is taken as compressive. The model discretises both sections
with the bilinear transform at a 0.5 ns step, and the input current is read
every 0.5 ns.

At the rising edge of hold, delayed by the sampling delay, the held
differential voltage is

.. math::

   v_h[n] = (1 - a)\, y_d[n] + a\, v_h[n-1] + \sigma_s\, g_n

where y_d is the differential filter output, interpolated between the last
two steps, a the track memory of that mode, σ_s the sampled noise of that
mode and g_n a standard normal number. The top plates then carry

.. math::

   v_{top} = v_h - \sum_k d_{p,k} W_{p,k} + \sum_k d_{n,k} W_{n,k},
   \qquad
   v_{cm} = V_{cm} - \tfrac{1}{2} \sum_k (d_{p,k} W_{p,k} + d_{n,k} W_{n,k})

with W the differential step of each group in volts. At each falling edge of
clk while cmp_en is high, the comparator compares v_top with its offset and
adds its noise, both interpolated linearly in v_cm between the sampled and
the lowest common mode and held at the ends. The winning output rises a
decision time after the falling edge,

.. math::

   t_d = t_{1/2}(v_{cm}) + \tau \ln \frac{v_{1/2}}{|v|}, \qquad
   \tau = \frac{t_{1/2} - t_{strong}}{\ln (v_{strong}/v_{1/2})}

which stops falling at the strong drive. A decision that would come after
the next rising edge of clk is dropped, so both outputs stay low. Both
outputs return low at every rising edge.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Type
     - Description
   * - clk
     - input
     - logic
     - pad clock, low to evaluate
   * - mode
     - input
     - logic
     - 0 wide, 1 low-noise, switches the filter at once
   * - hold
     - input
     - logic
     - from sar_logic, sampled at its rising edge
   * - cmp_en
     - input
     - logic
     - from sar_logic, enables decisions
   * - dacp[6:0], dacn[6:0]
     - input
     - logic
     - from sar_logic, 1 switches that group to vss
   * - iin
     - input
     - real
     - differential input current iinp - iinn (A)
   * - cmpp, cmpn
     - output
     - logic
     - return-to-zero decisions, cmpp when the P top plate is higher
   * - vheld
     - output
     - real
     - differential voltage held at the last hold edge (V), noise and memory included

The task ``settle`` brings both filter sides and the sampler to the DC
solution of the present input, as an operating point does in ngspice.

You give the parameters in a plain text file of ``name value`` lines, in SI
units, named by ``+params=FILE``. Lines that begin with ``#`` are comments.
The model stops with an error when the file is missing, when a line cannot
be read or names an unknown parameter, and when it does not hold all 41
required parameters. ``noise_lownoise_v`` may be left out, and the wide
mode's ``noise_v`` is then used in both modes. ``+seed=N`` seeds the noise
(1 by default), and ``+noise=0`` turns both noise sources off.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Description
     - Block run
   * - vdd_v
     - supply
     - corner
   * - gain_wide_ohm, f0_wide_hz, q_wide, pole_wide_hz
     - R_T, f0, Q and the output pole in wide mode
     - filter
   * - k3_wide_per_v2
     - curvature of one side in wide mode
     - filter
   * - gain_lownoise_ohm ... k3_lownoise_per_v2
     - the same in low-noise mode
     - filter
   * - track_memory_wide, track_memory_lownoise
     - a of each mode
     - channel
   * - sample_delay_s
     - from the rising edge of hold to the sampling instant
     - channel, comparator
   * - cm_v
     - common mode of the held top plates
     - channel
   * - weight_p6_v ... weight_p0_v, weight_n6_v ... weight_n0_v
     - differential step of each group
     - channel
   * - vos_v, vos_cm_v, vos_low_v, vos_low_cm_v
     - comparator offset at the sampled and at the lowest common mode, and those common modes
     - comparator
   * - noise_v, noise_lownoise_v
     - rms noise of the held differential voltage in each mode
     - channel
   * - noise_cmp_v, noise_cmp_low_v
     - rms comparator noise at the two common modes
     - comparator
   * - tdec_s, tdec_low_s
     - decision time at drive_small_v beyond the offset, at the two common modes
     - comparator
   * - tdec_strong_s, drive_small_v, drive_strong_v
     - decision time at drive_strong_v at the sampled common mode, and both drives
     - comparator

The testbench ``model/model_tb.sv`` runs the model with ``sar_logic`` on a
250 MHz clock and writes each valid code with its held voltage. It converts
a tone (``+tone_hz``, ``+amplitude_a`` as the peak differential current,
``+conversions``, ``+skip``, ``+mode``) or a list of DC currents
(``+levels=FILE``), each from its own settled start after a reset. The
first rising edge comes 2 ns after the start, as in the decks of the channel.
From Python, ``diosar.model.convert`` runs either and returns the codes and
held voltages, and ``diosar.model.sndr_of`` converts the -1 dBFS tone of a
mode and returns its SNDR.

Block runs
----------

The model bench (``python3 -m diosar.model bench``, a command bench of
``signoff/diosar.toml``) runs three decks of ``benches/model/`` through the
header and the cells that signoff gives it, writes ``model_parameters.txt``
beside the run, and converts 1024 conversions of a coherent -1 dBFS tone in
each mode (123 cycles at 25 MS/s, 3.003 MHz, and 131 cycles at 6.25 MS/s,
0.800 MHz). The tone is set against the full scale of the measured weights
(256 mean unit steps), through the fitted filter and the track memory.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - What it gives
   * - filter.sp
     - the filter (bias, both biquads and the transimpedance stage), the
       sampler and the DAC as load
     - AC of both modes with the sampler holding (20 points a decade),
       fitted up to the -3 dB corner, and a -1 dBFS tone with the sampler
       switched as in a conversion (8 ns of track in every 40 ns, and 128 ns
       in every 160 ns in low-noise mode). Each tone is an eighth of its
       mode's sample rate (3.125 and 0.781 MHz), so one period holds eight
       frames, and HD3 is taken from that period after half a period of
       settling
   * - channel.sp
     - filter, sampler, DAC and comparator in reset, in wide mode
     - an 8 ns track from settled top plates, the fourteen group steps in
       hold, and a second 8 ns track that starts one P group-6 step away
       from the filter output, which gives the track memory as the part of
       that step that is left. Then the .noise of the top plates in track
       in both modes, with the boosted gates held at their tracking voltage
   * - comparator.sp
     - comparator and clkgen on held top plates
     - a 9-step search of the trip point at 0.42·vdd and 0.21·vdd, the
       decision time for vdd/614 beyond the offset at both, and for 16
       times that at 0.42·vdd, the delay of clk_logic, and the .noise of the
       integration phase at both

The poles are fitted over the passband alone, where the tones lie. Above
the corner the transimpedance stage's own loop shapes the response, which
the three poles cannot follow, and a fit up to twice the corner put the
model 0.7 ns early at 3 MHz. The stage recovers from the kick at the start
of the track with a small overshoot, so the track memory is negative
(about -0.06). The low-noise track is 16 times longer than the wide one,
and its memory is taken as a^16. The sampling delay adds the delay of
clk_logic, the output delay of the logic's d_cosim instance (read from
``spice/diosar.spice``) and the 35 ps of its bridges, none of which Icarus
simulates, to the measured delay from hold to the boosted gate halfway
down.

The curvature is taken at 3.125 MHz, not at the 3.003 MHz of the model's
tone, so that the record holds whole frames. With the resistive output
stage the two differed by 0.4 dB of HD3 at tt, and the static curvature of
the slightly higher tone is the larger.

The dc bench
------------

The dc bench (``python3 -m diosar.dc``) measures the parameters in the same
way at the nominal sample, and then converts on both the whole channel
(``benches/model/codes.sp``, with the assembly and the logic in d_cosim)
and the model:

* the twelve DC levels of dc_linearity, -0.8 to 0.8 of half the full scale
  through the fitted transresistance, each its own run from the operating
  point with the first valid code read,
* a wide-mode tone at -1 dBFS near 3 MHz from the operating point at zero
  input, with 8 valid codes after the priming frame.

It prints dc.inl_lsb from the transistors' codes (dc_linearity, with the
offset and gain error beside it), dc.code_error_lsb, the largest code
difference at the DC levels (model_agreement), and dc.tone_rms_lsb, the rms
code difference on the tone (agree_tone, at most 1 LSB).

Commands
--------

.. code-block:: sh

   signoff sim signoff/diosar.toml model --corner ss --at temp=85 -j 2
   signoff sim signoff/diosar.toml dc --corner tt
   python3 -m diosar.model budget PARAMETER_FILE --out build/budget
   make demo
   make model-parameters

``make demo`` converts the wide-mode tone on the model with
``model/parameters_tt.txt`` and writes the spectrum to
``build/demo/model_spectrum.png`` in a few seconds. ``make
model-parameters`` writes that file again from the model bench at tt on the
nominal sample. ``diosar.model budget`` converts the tone of both modes
with every part of the model, with each part alone taken out (sampled
noise, comparator offset and noise, DAC weights, HD3, track memory), and
with all of them out, which leaves the quantisation.

Results
-------

The block figures of the model bench at tt on the nominal sample agree with
the benches that they shorten. The model bench ran at 27 C
(``make model-parameters`` on commit 53f4172, with the filter fitted while
tracking, as the filter bench measures it), and the benches at 0 and 85 C
(``signoff sim signoff/diosar.toml filter distortion noise offset --corner
tt --samples 0`` on commit e113534, whose block benches are those of 53f4172).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - model bench, 27 C
     - block bench, 0 C
     - block bench, 85 C
   * - f-3dB wide, low-noise (MHz)
     - 9.354, 2.418
     - 9.380, 2.425
     - 9.375, 2.404
   * - HD3 wide, low-noise (dB)
     - 50.42, 50.49
     - 50.66, 50.45
     - 48.15, 48.85
   * - noise of the channel in track, wide (mV)
     - 0.663
     - 0.638
     - 0.715
   * - comparator noise at 0.42·vdd, 0.21·vdd (mV)
     - 0.356, 0.361
     - 0.338, 0.344
     - 0.399, 0.396
   * - decision time at 0.42·vdd, 0.21·vdd (ps)
     - 870.0, 824.9
     - 866.2, 822.1 (offset bench, 27 C)
     -
   * - offset at both common modes (mV)
     - -0.059, -0.059
     - 0.059, 0.059 (offset bench, 27 C)
     -

The offset searches end one step (0.117 mV) apart, because the nominal
offset sits on a step boundary and the model bench's search runs with a
20 ps step limit. The group weights on the nominal sample (weight_p6 63.85,
weight_n0 0.979 LSB) lie within one standard deviation of the cdac bench's
means over 20 samples. The low-noise mode's sampled noise is 0.386 mV, which
the noise bench does not measure. The track memory is 0.193 at tt, 0.218 at
ss and 0.169 at ff (0 C).

SNDR of the model for samples 1 and 2 at each corner and both ends of the
temperature range (``signoff sim signoff/diosar.toml model --corner CORNER
--samples 2`` on commit 53f4172, with the filter fitted while tracking):

.. list-table::
   :header-rows: 1

   * - Corner
     - wide, 0 C
     - wide, 85 C
     - low-noise, 0 C
     - low-noise, 85 C
     - filter HD3 wide, 85 C
   * - tt
     - 45.35, 45.54
     - 44.35, 44.36
     - 45.58, 45.92
     - 44.36, 44.89
     - 47.55, 47.82
   * - ss
     - 44.92, 44.97
     - 42.13, 42.28
     - 37.17, 45.62
     - 43.23, 43.42
     - 44.96, 45.34
   * - ff
     - 45.45, 45.59
     - 44.57, 44.46
     - 45.70, 45.59
     - 44.80, 44.82
     - 48.41, 48.45

In ``.ci/run`` on a clean clone of commit 575749b, with the late-decision
switch of the logic, the 36 points (three corners, two temperatures, six
samples) gave 42.53 to 45.97 dB in wide mode and 42.59 to 45.94 dB in
low-noise mode, worst at ss and 85 C in both.

Both SNDR rows are missed. The filter's third harmonic (about 50 dB at 0 C
and 45 to 48 dB at 85 C) limits every point, as the filter's own HD3 rows
show. The quantisation (1.12 mV rms) and the noise (0.64 to 0.72 mV sampled,
0.31 to 0.43 mV in the comparator) would allow about 47 dB.

The low-noise record of sample 1 at ss and 0 C holds one conversion 33 codes
below the held voltage's own code (31 instead of 64). Its decision for bit 6
fell on a residue of a few tens of µV, which at ss (1.56 ns for half an LSB,
τ about 100 ps) decides after the next rising edge, and was dropped. Both
latches of that bit then stay clear, so neither group 5 switches. The later
decisions resolve the residue without the N group that a 0 would have
switched, and the code ends half the lost bit's weight away, not at the
neighbouring code. One such conversion in 1024 costs 8 dB here. The logic
now lowers the N side of a capacitor whose decision came too late
(``doc/failures/logic-late-decision.rst``), and the figures of this section
were made before that change.

Agreement
~~~~~~~~~

``signoff sim signoff/diosar.toml agree --corner tt`` on commit 1f22a41 and
``--corner ss`` on commit 53f4172, whose model is the same, met model_agreement at both corners (agree.code_error_lsb =
1) and missed agree_tone with 4.49 LSB at tt and 5.09 LSB at ss. That model
fitted the filter with the tracking sampler as load. The tone difference and
the changes made since are in ``failures/model-agree-tone-phase``. With the
filter fitted while the sampler holds (commit 24e5fe1) the run at tt gave
1.66 LSB, and the tone row stays missed. The current model, which also
samples the filter at the exact instant, has not been through the whole
agreement bench. The twelve levels were:

.. list-table::
   :header-rows: 1

   * - Level
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
   * - tt, transistors
     - 26
     - 44
     - 63
     - 81
     - 100
     - 118
     - 137
     - 155
     - 174
     - 192
     - 211
     - 229
   * - tt, model
     - 26
     - 44
     - 62
     - 81
     - 99
     - 118
     - 137
     - 156
     - 175
     - 193
     - 212
     - 230
   * - ss, transistors
     - 27
     - 45
     - 63
     - 82
     - 100
     - 118
     - 137
     - 155
     - 173
     - 192
     - 210
     - 228
   * - ss, model
     - 27
     - 45
     - 63
     - 82
     - 100
     - 118
     - 137
     - 156
     - 174
     - 192
     - 210
     - 228

At tt the model's slope is about 0.8% steeper than the transistors'. The
run at tt took 1425 CPU seconds, over its budget of 10 minutes
(``failures/model-agree-runtime``). The ff corner was not run.

Run time
~~~~~~~~

One run of the model bench takes about 64 CPU seconds (63.3 s for ``make
model-parameters`` on commit 73f1d0c, signoff included): about 22 s for the
filter deck, 12 s for the channel deck, 14 s for the comparator deck and
12 s for both records in Icarus. ``model/parameters_tt.txt`` comes from that
run, which gave 45.74 dB in wide mode and 45.64 dB in low-noise mode at tt
and 27 C.
