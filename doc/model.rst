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

The SNDR of the 36 points and its budget come from ``.ci/run`` on a clean
clone of commit eb7f275, with the comparator, sampler, clock generator and
DAC extracted. The block figures at tt come from the clean-clone run of
commit 5d1a1bb, with the schematic core and the DAC extracted, unless
another run is named, and were not measured again on the drawn core.

The block figures of the model bench at tt on the nominal sample follow the
benches that they shorten:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - model bench, 27 C
     - block bench, 0 C
     - block bench, 85 C
   * - f-3dB wide, low-noise (MHz)
     - 9.153, 2.464
     - 9.260, 2.475
     - 9.090, 2.434
   * - HD3 wide, low-noise (dB)
     - 71.53, 61.17
     - 63.38, 59.57
     - 65.57, 63.32
   * - noise of the channel in track, wide (mV)
     - 0.730
     - 0.699
     - 0.792
   * - comparator noise at 0.42·vdd, 0.21·vdd (mV)
     - 0.212, 0.219
     - 0.201, 0.206
     - 0.243, 0.243
   * - decision time at 0.42·vdd, 0.21·vdd (ps)
     - 792.9, 647.9
     - 789.8, 647.6 (offset bench, 27 C)
     -

The model's HD3 in wide mode lies 6 to 8 dB below the distortion bench's,
because the model's run switches the sampler as a conversion does, so the
DAC loads the output for 8 ns of each 40, while the distortion bench lets it
track all the time and the stage must drive the DAC's current through the
whole tone. Both stay above the 55 dB of the distortion rows. The track
memory is -0.026 at tt and -0.023 at ss and 85 C.

The 36 points of sndr_wide and sndr_lownoise (three corners, two
temperatures, six samples) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - wide, 0 C
     - wide, 85 C
     - low-noise, 0 C
     - low-noise, 85 C
   * - tt
     - 46.69 to 47.16
     - 46.58 to 46.82
     - 47.08 to 47.66
     - 47.09 to 47.56
   * - ss
     - 46.40 to 46.88
     - 45.97 to 46.52
     - 47.01 to 47.68
     - 47.04 to 47.52
   * - ff
     - 46.79 to 47.37
     - 46.38 to 46.83
     - 46.95 to 47.62
     - 46.92 to 47.39

Both rows are met at every point, the worst at ss and 85 C in wide mode
(45.97 dB, sample 3) and at ff and 85 C in low-noise mode (46.92 dB, sample
3). The stretch row of 47 dB in low-noise mode is missed at 4 of the 36
points. sndr_wide_typical is 46.98 dB.

SNDR budget
~~~~~~~~~~~

The table splits the SNDR of ss at 85 C, sample 3, the worst point in wide
mode, into its parts. Each row is a model run of the same parameter file and
noise seed with one part alone taken out, and the share is the part of the
noise and distortion power that goes with it. The last row takes every part
out and leaves the quantisation of the -1 dBFS tone.

.. code-block:: sh

   python3 -m diosar.model budget \
       build/signoff/diosar/spec/model/ss_temp_85_sample_3/model_parameters.txt --seed 3

.. list-table::
   :header-rows: 1

   * - Case
     - wide (dB)
     - share
     - low-noise (dB)
     - share
   * - every part
     - 45.97
     -
     - 47.04
     -
   * - without the sampled noise (0.795 mV wide, 0.510 mV low-noise)
     - 48.00
     - 37.3%
     - 47.70
     - 14.0%
   * - without the comparator's offset and noise
     - 46.14
     - 3.8%
     - 47.09
     - 1.0%
   * - without the DAC's group weights
     - 46.54
     - 12.3%
     - 47.54
     - 10.8%
   * - without HD3 (71.6 and 64.2 dB)
     - 45.98
     - 0.1%
     - 47.56
     - 11.1%
   * - without the track memory (-0.025)
     - 46.19
     - 4.8%
     - 47.04
     - 0.0%
   * - quantisation alone
     - 48.76
     -
     - 48.73
     -

The shares do not add to 100%, because each run draws its own noise and the
parts interact: the track memory, for one, changes the tone's gain, which the
-1 dBFS level makes up for. The sampled noise is the largest part, and the
filter's third harmonic, which set the SNDR before the transimpedance stage,
is now the smallest in wide mode. The comparator's share at this point went
from 8.9% on the schematic core (clean-clone run of 5d1a1bb) to 3.8% with
the drawn cell, whose own mismatch draw differs, so the two are not a
comparison of the cells.

Agreement
~~~~~~~~~

The dc bench met model_agreement at every corner (dc.code_error_lsb 1 at
tt and ff, 0 at ss) and missed agree_tone with 1.225 LSB at tt, 1.696 LSB
at ss and 1.275 LSB at ff. The model leads the transistors because the
transimpedance stage overshoots as it recovers from the kick at the start of
each track, by an amount that grows with the kick
(``failures/model-agree-tone-tia``). The row stays in
``signoff/pending``.
