Comparator
==========

The comparator is a StrongARM latch with a PMOS input pair, followed by two
inverters on each set node, so that its outputs return to zero in every reset
phase. The pair is PMOS because monotonic switching
lowers the top plates during a conversion: the input common mode starts at the
sampled common mode (0.42·vdd, about 0.5 V at 1.2 V) and ends about a quarter
of full scale lower (0.21·vdd, about 0.25 V).

Offset
------

Each device has a threshold mismatch that follows Pelgrom's law, with the
kit's coefficients for sg13_lv:

.. math::

   \sigma(V_T) = \frac{A_{VT}}{\sqrt{W L}}, \qquad
   A_{VT} = 2.2\ \text{mV·µm (PMOS)},\ 3.9\ \text{mV·µm (NMOS)}

The kit also varies the length of every device by 2 nm and its width by 4 nm
(one sigma), independent of area. For the input pair (24 µm by 0.5 µm each)
the threshold term alone is

.. math::

   \sigma_{in} = \sqrt{2}\,\frac{2.2\ \text{mV·µm}}{\sqrt{12\ \text{µm}^2}} = 0.90\ \text{mV}

The cross-coupled PMOS and the NMOS latch add their own mismatch, divided by
the gain of the integration phase,

.. math::

   A_{int} \approx \frac{g_m}{I_D}\,|V_{TP}|

because the pair drains must rise by about one PMOS threshold before the
cross-coupled PMOS conducts. The pair runs at a high overdrive, so this gain
is small, and it is smaller still at the bottom of the range, where the pair's
source sits near vdd and its gate near 0.25 V. The length
mismatch adds a current mismatch that grows with overdrive for the same
reason. Both effects make the offset larger at the lowest common mode.

Noise
-----

During integration the pair's drain current noise is integrated on the drain
nodes for a time T_int, which acts as a window of noise bandwidth 1/(2·T_int):

.. math::

   \overline{v_n^2} = \int_0^\infty S_{in}(f)\,
   \left(\frac{\sin \pi f T_{int}}{\pi f T_{int}}\right)^2 df
   \approx \frac{S_{in}}{2\,T_{int}}

where S_in is the input-referred density with the tail on. The noise bench
takes S_in from .noise, with the pair drains held at vdd/6 through 1 H chokes
so that the operating point is the middle of integration. It measures T_int
in a transient as the time from the rising edge of clk_cmp to the pair drains
reaching vdd/3. Regeneration noise is not included. ngspice has no periodic
noise analysis, so this figure is an estimate.

Regeneration
------------

Once the NMOS latch conducts, the difference of the set nodes grows as

.. math::

   \Delta V(t) = \Delta V_0\, e^{t/\tau}, \qquad \tau = \frac{C_{set}}{g_{mn} + g_{mp}}

At ss, 1.08 V and 0 C the set nodes meet at about 0.5 V, where both the
latch NMOS and the cross-coupled PMOS are near threshold. τ is about 160 ps
there, against about 60 ps at tt and 40 ps at ff (measured from 20 mV to
200 mV of set-node difference in a 2 mV transient of the schematic). This
near-threshold regeneration sets the decision time at ss.

Operation
---------

``clk`` high is evaluation and ``clk`` low is reset. An inverter inside the
cell makes clkb, which drives the tail switch and the four reset switches.

In reset the tail is off and the pair drains (drainp, drainn) and the set
nodes (setp, setn) are pulled to vss. When clk rises the tail turns on and
the pair charges its drains. The side with the lower input voltage charges
faster. When the drains pass one PMOS threshold, the cross-coupled PMOS pass
the charge to the set nodes, and once these reach the NMOS threshold the latch
regenerates. setp ends at vdd when v(inp) > v(inn), setn otherwise.

Each set node reaches its output through two inverters, so outp follows setp
and outn follows setn. Both outputs are low during reset, and one of them
rises during evaluation once the latch has decided. The SAR logic takes the
first output to rise into the set latch of the capacitor under trial (see
:doc:`logic`), so the comparator needs no output latch of its own. An
earlier cut held each decision in an SR latch with keepers through the reset
phase, which added two gate delays to every decision and let the code and
the DAC take a decision from different registers.

Ports
-----

=========  =========  ======================================================
Port       Direction  Description
=========  =========  ======================================================
vdd, vss   supply     1.08 to 1.32 V
inp, inn   input      DAC top plates, common mode 0.21·vdd to 0.45·vdd
clk        input      from clkgen (clk_cmp), high to evaluate
outp       output     high from a decision with v(inp) > v(inn) to the next reset
outn       output     high from a decision with v(inp) < v(inn) to the next reset
=========  =========  ======================================================

Sizes
-----

All devices are sg13_lv with L = 0.13 µm unless given. Matched pairs are
separate instances, so each device draws its own mismatch.

===============  =================  ===========================================
Device           Size               Reason
===============  =================  ===========================================
MCKP, MCKN       6 / 3 µm           clock inverter, turns the tail and four
                                    reset gates in about 40 ps at ss
MT               PMOS 4 µm          tail switch, weak enough to keep the pair
                                    overdrive down at the bottom of the range
MIP, MIN         PMOS 24 / 0.5 µm   input pair, ng = 8, area for Pelgrom and
                                    L well above minimum against the 2 nm
                                    length mismatch
MXP, MXN         PMOS 4 / 0.2 µm    cross-coupled PMOS, the largest term after
                                    the pair
MLP, MLN         NMOS 3 µm          latch, minimum L for regeneration at ss
MRDP, MRDN       NMOS 0.5 µm        reset of the pair drains
MRSP, MRSN       NMOS 0.5 µm        reset of the set nodes, small load
MSPx, MSNx       0.6 / 0.6 µm       set inverters, threshold below vdd/2
MOPx, MONx       2 / 1 µm           output inverter for the bridge, the
                                    logic's input and the wire
===============  =================  ===========================================

Results
-------

Every figure comes from the schematic at commit 6bf2eda. The offset bench
drives each input through 0.65 pF of cap_cmim (C_T) from the common mode,
clocks the comparator at 250 MHz through clkgen, and finds each offset by a
9-step binary search over ±30 mV, to 0.12 mV, at the sampled common mode
(0.42·vdd, vos_mv) and at the lowest (0.21·vdd, vos_low_mv). The shift
vos_shift_mv is the difference of the two for the same mismatch draw. The
decision time runs from the falling edge of the pad clock to the output
crossing vdd/2, with half an LSB (vdd/614) of overdrive beyond the offset,
so it includes clkgen. The supply current is the comparator's average over
one 4 ns cycle with a decision. At 25 MS/s with eight decisions in a 40 ns
frame this is 0.8·vdd·I, or 48 µW at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ff, 1.32 V, 85 C
   * - offset sigma at 0.42·vdd, 50 samples
     - 2.12 mV
     -
     - 3.75 mV
   * - offset sigma at 0.21·vdd, 50 samples
     - 4.59 mV
     -
     - 7.19 mV
   * - sigma of the shift, 50 samples (mean)
     - 2.59 mV (-0.05 mV)
     -
     - 3.51 mV (-0.11 mV)
   * - decision time at 0.42·vdd (``tdec_ps``), return-to-zero outputs
     - 866 ps
     - 1573 ps
     - 583 ps
   * - decision time at 0.21·vdd (``tdec_low_ps``), return-to-zero outputs
     - 822 ps
     - 1414 ps
     - 568 ps
   * - supply current at 0.42·vdd and 0.21·vdd
     - 49.6, 64.6 µA
     - 37.7, 51.1 µA
     - 64.0, 80.7 µA
   * - noise at 0.42·vdd and 0.21·vdd, 85 C
     - 0.399, 0.396 mV
     - 0.384, 0.370 mV
     - 0.416, 0.426 mV

The decision times come from ``.ci/run`` on a clean clone of commit 575749b,
with the output latch removed and the outputs returning to zero, on the
nominal sample of each corner. The offset over 50 samples there was 2.16 mV at
the sampled and 4.69 mV at the lowest common mode at tt. The other figures
are those of the earlier cut with the output latch, made with these
commands:

.. code-block:: sh

   signoff sim signoff/diosar.toml offset --corner tt --samples 50
   signoff sim signoff/diosar.toml offset --corner ff --samples 50
   signoff sim signoff/diosar.toml offset --corner ss --samples 0
   signoff sim signoff/diosar.toml noise --corner tt,ss,ff --at temp=85

One run of the offset bench takes about 0.5 CPU minutes, so 50 samples take
about 24. The noise bench takes 2.6 CPU minutes a run. Its comparator figure
is a .noise estimate of the integration phase, taken at both ends of the
common mode, and noise.vn_mv uses the larger.

Open points
-----------

The offset grows with the pair's overdrive, so ff (1.32 V) is the worst
corner for it, as ss is for the decision time. At 0.21·vdd the pair runs at
high overdrive, the integration gain is low, and the cross-coupled PMOS and
the latch NMOS weigh more: a 10 mV shift on the gate of one cross-coupled
PMOS moves the offset by 2.15 mV at 0.42·vdd and by 6.1 mV at 0.21·vdd at tt.
The project's row comparator_offset_low_cm (4 mV) is missed at tt and at ff.

Three changes were simulated and none is kept, because each slowed the
decision at ss past 1.7 ns, where the first cut leaves only 16 ps:

* a tail that limits its current from a clocked diode bias
  (:doc:`failures/comparator-clocked-tail-bias`), which brought the sigma
  at tt to 1.77 and 2.99 mV in 10 samples but took 1955 ps at ss,
* larger latch devices (:doc:`failures/comparator-large-latch`),
* a weaker tail with the pair's bulk on the tail
  (:doc:`failures/comparator-weak-tail`).

Of the 1.67 ns at ss, 161 ps are in clkgen, 540 ps pass while the set nodes
regenerate from 0.1 V to vdd/2, and about 450 ps from there to the output.
A current-limited tail needs that output path shortened first.
