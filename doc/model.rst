Model
=====

The model is a real-number description of the analog channel in
SystemVerilog (``model/diosar_model.sv``). It is driven by the SAR logic of
``rtl/sar_logic.sv`` in Icarus, as the transistors are in ngspice, and every
number in it comes from block runs at one corner and mismatch sample.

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

   y = x - k_3 x^3, \qquad k_3 = \frac{4\,h_3}{A^2 (1 + 3 h_3)}

where h_3 is the measured third harmonic as a fraction of the fundamental
and A the peak of one side at the level of that run. The model
discretises both sections with the bilinear transform at a 0.5 ns step, and
the input current is read every 0.5 ns.

At the rising edge of hold, delayed by the sampling delay, the held
differential voltage is

.. math::

   v_h[n] = (1 - a)\, y_d[n] + a\, v_h[n-1] + \sigma_s\, g_n

where y_d is the differential filter output, a the track memory of that
mode, σ_s the sampled noise and g_n a standard normal number. The top plates
then carry

.. math::

   v_{top} = v_h - \sum_k d_{p,k} W_{p,k} + \sum_k d_{n,k} W_{n,k},
   \qquad
   v_{cm} = V_{cm} - \tfrac{1}{2} \sum_k (d_{p,k} W_{p,k} + d_{n,k} W_{n,k})

with W the differential step of each group in volts. At each falling edge of
clk while cmp_en is high the comparator compares v_top with its offset
and adds its noise, both interpolated linearly in v_cm between the sampled
and the lowest common mode and held at the ends. The winning output rises a
decision time after the falling edge,

.. math::

   t_d = t_{1/2}(v_{cm}) + \tau \ln \frac{v_{1/2}}{|v|}, \qquad
   \tau = \frac{t_{1/2} - t_{strong}}{\ln (v_{strong}/v_{1/2})}

which stops falling at the strong overdrive. A decision that would come
after the next rising edge of clk is dropped, so both outputs stay low. Both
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
     - differential voltage held at the last hold edge (V)

The task ``settle`` brings both filter sides and the sampler to the DC
solution of the present input, as an operating point does in ngspice.

You give the parameters in a plain text file of ``name value`` lines, in SI
units, named by ``+params=FILE``. Lines that begin with ``#`` are comments.
The model stops with an error when the file is missing, when a line cannot
be read or names an unknown parameter, and when it does not hold all 41
parameters. ``+seed=N`` seeds the noise (1 by default), and ``+noise=0``
turns both noise sources off.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Description
   * - vdd_v
     - supply
   * - gain_wide_ohm, f0_wide_hz, q_wide, pole_wide_hz
     - R_T, f0, Q and the output pole in wide mode
   * - k3_wide_per_v2
     - curvature of one side in wide mode
   * - gain_lownoise_ohm ... k3_lownoise_per_v2
     - the same in low-noise mode
   * - track_memory_wide, track_memory_lownoise
     - a of each mode
   * - sample_delay_s
     - from the rising edge of hold to the sampling instant
   * - cm_v
     - common mode of the held top plates
   * - weight_p6_v ... weight_p0_v, weight_n6_v ... weight_n0_v
     - differential step of each group
   * - vos_v, vos_cm_v, vos_low_v, vos_low_cm_v
     - comparator offset at the sampled and at the lowest common mode, and those common modes
   * - noise_v
     - rms noise of the held differential voltage
   * - noise_cmp_v, noise_cmp_low_v
     - rms comparator noise at the two common modes
   * - tdec_s, tdec_low_s
     - decision time at drive_small_v beyond the offset, at the two common modes
   * - tdec_strong_s, drive_small_v, drive_strong_v
     - decision time at drive_strong_v at the sampled common mode, and both drives

The testbench ``model/model_tb.sv`` runs the model with ``sar_logic`` on a
250 MHz clock and writes each valid code with its held voltage. It converts
a tone (``+tone_hz``, ``+amplitude_a`` as the peak differential current,
``+conversions``, ``+skip``, ``+mode``) or a list of DC currents
(``+levels=FILE``), each from its own settled start after a reset.
