Verification
============

Every row of the specification is judged by ``signoff``, the project's
sign-off tool, on five configurations. ``signoff/diosar.toml`` (kind models)
holds the channel's rows and runs the benches of ``benches/`` at the corners
of the specification: tt at 1.2 V and 27 C, ss at 1.08 V and 0 C, ff at
1.32 V and 85 C, and at 0 and 85 C where a row asks for both ends of the
range. The cells cdac, comparator, sampler and clkgen have their layout keys
there, so every bench that holds them simulates their extraction, while the
bias cell, the biquad and the transimpedance stage are simulated from their
xschem netlists. Each drawn block also has a configuration of kind analog of
its own, with DRC, LVS, the extraction, its LEF abstract and its own rows on
the block alone:

=======================  ====================================================================
Configuration            Rows on the drawn block alone
=======================  ====================================================================
signoff/cdac.toml        cdac_linearity over 20 samples, cdac_centroid and cdac_ring
signoff/comparator.toml  comparator_offset_drawn, the offset sigma at 0.21·vdd over 50
                         samples at tt, ss and ff (locked)
signoff/sampler.toml     sampler_switch_ron, the on-resistance over the input range
signoff/clkgen.toml      clkgen_delay, clk falling to clk_cmp rising
=======================  ====================================================================

You run everything as CI does with

.. code-block:: sh

   bash .ci/run

which builds from source, runs the pytest tests of the measurements, runs
every configuration side by side and prints ``signoff/pending``. One bench at
one corner is

.. code-block:: sh

   signoff sim signoff/diosar.toml BENCH --corner tt

and the crossed corners of the specification's ranges are ``make crossed``
(see the corners note). Neither of these is part of CI.

Wide-metal spacing
------------------

The kit's KLayout deck, as ``signoff`` runs it, checks the wide-metal
spacing rules (M1.e to M5.f) as a shielded separation of each metal from its
own wide part. It finds a narrow line too close to a wide one, but never the
gap between two wide lines, so it passed a DAC whose unit plates were
0.21 µm apart. ``tests/test_wide_metal_space.py`` measures the same rules on
every drawn block without shielding, with known answers on plates and lines,
and runs in ``make check`` and so in CI. It finds the 272 M5.e gaps of the
DAC drawn on commit 465d855 and none in any block on commit 6f02fe8.

Runs and CPU time
-----------------

The table gives each bench's runs in ``.ci/run`` on a clean clone of commit
a753e00 with an empty HOME, on 8 cores, as ``python3 scripts/run_times.py
build/signoff/NAME`` prints them for each configuration. ``report.json``
gives only the time of each check, so the time of each run is read from its
run folder, from its first file to its last. All five configurations run
side by side, the drawn blocks' own with two cores each, so more runs than
cores went at once for the first 20 minutes, and these times bound the CPU
time of each run from above.

============================  ====  ===========  ===========
Bench                         Runs  CPU minutes  Longest run
============================  ====  ===========  ===========
model                         37    61.1         1.9
dc                            3     50.4         16.9
function                      3     38.5         13.4
offset                        53    18.9         0.5
noise                         6     9.2          1.8
distortion                    6     8.4          1.5
power                         1     7.0          7.0
sampler                       11    4.9          0.5
transition                    1     4.0          4.0
filter                        6     2.7          0.6
startup                       6     1.9          0.4
flow                          1     1.5          1.5
logic                         1     0.1          0.1
comparator (comparator.toml)  150   14.8         0.5
cdac (cdac.toml)              20    4.3          0.6
clkgen (clkgen.toml)          6     1.3          0.4
sampler (sampler.toml)        6     0.9          0.3
============================  ====  ===========  ===========

The whole of ``.ci/run`` on a753e00 took 1842 s (30.7 minutes) and 12674 s
of user CPU time (211 minutes), build and tests included, which meets the
240 CPU minutes but not the 30 minutes. On ddfe048, whose logic delay in the
assembly was 1.5 ns, it took 1681 s and 11761 s.
On a754477 it took 1796 s and 13133 s. The same
benches on circuits that differ only in the DAC's pitch took 1915 s and
14021 s on a clean clone of commit 4eb3798, 2187 s and 16161 s on eb7f275
and 2262 s and 16749 s on cd36321, so the CPU time of one run of CI moves by
up to a fifth on this machine. On the last clean-clone
run with the schematic core (commit 62a5ab6) the channel's benches took 166
CPU minutes by the same count.

The drawn core costs CPU time in three places. The whole-channel transients
(function, dc and power) simulate 112 comparator devices in place of 40, 64
of them the stripes of the input pair, and 171 fF of its wiring: one
function run at tt took 842 CPU seconds with the core drawn against 676
with its schematics (``signoff sim signoff/diosar.toml function --corner tt``
in the work tree on commit 2a74aa0 and on a clean clone of 7ef5e41). The
offset bench's 53 runs went from 10.3 to 21.7 CPU minutes (on eb7f275), with
twelve search steps in place of nine and the extracted comparator. The
comparator's own configuration adds 150 runs of its bench, 22.4 minutes on
eb7f275, 17.9 on 4eb3798 and 17.2 on a754477. The sampler and the clock generator cost nothing measurable: one power run at tt on a clean
clone of 7ef5e41 took 507 and 489 CPU seconds with either drawn, against 516
with neither. Shorter whole-channel transients would pay for the rest, but
each would convert fewer codes than the function and dc rows now check, so
none was made.

On a machine with 2 cores 196 to 279 CPU minutes take about 100 to 140
minutes, up to 20 minutes over CI's limit of 120. This was estimated from the user time
and not run.

Planted faults
--------------

=========================================  ============================  ==============================================================================
Fault                                      Aimed at                      Caught on commit eb7f275
=========================================  ============================  ==============================================================================
c2_bank_polarity (biquad.sch)              filter_wide                   2.95 MHz at ss and 85 C, out of its window
tia_output_load_fingers (tia.sch)          sndr_wide_typical             20.64 dB at tt against 45 dB (46.98 dB without it)
logic_code_from_n_latches (sar_logic.sv)   logic_bench                   914 wrong conversions
logic_overlap_lockout (sar_logic.sv)       logic_bench                   30 failed frames of the overlap test (caught on a753e00)
comparator_drain_wire (comparator.py)      comparator_systematic_offset  0.73 to 1.33 mV at tt, ss and ff against 0.5 mV (0.07 to 0.12 mV without it)
cdac_unit_on_neighbour_group (cdac.py)     LVS of cdac                   groups 3 and 2 differ in MIM area
=========================================  ============================  ==============================================================================

The drawn comparator's fault extends its upper drainp track 8 µm past the
end of the input pair in Metal2, a stub on one drain that a routing slip
would leave. It adds about 0.54 fF to drainp alone. The four faults of the
channel reran their rows in 105 s, and the DAC's fault reran LVS in 3 s.

What is not verified
--------------------

The channel's comparator_offset and comparator_offset_low_cm run at tt
alone, as ``samples`` rows do, while the drawn comparator's own
configuration judges the offset at the lowest common mode over 50 samples
at tt, ss and ff on the comparator alone. The offset at the sampled common
mode is not judged at ss and ff. The bias cell, the biquads and the
transimpedance stage are not drawn, so they carry no wiring yet. The noise
is a .noise estimate, because ngspice has no periodic noise analysis. The
model bench's block runs are shortened versions of the block benches. The
start-up bench keeps its own supply and mixer sources, because it ramps the
supply and returns the mixer to the input node, while every other bench
that holds the filter takes them from ``benches/sources.inc``. The logic
bench's model never raises both comparator outputs in one decision, so only
its overlap test, whose comparator outputs are ideal edges, exercises the
lockout of the latches (``doc/logic.rst``). The channel's transition bench
converts one DC level on a code transition at one crossing of the ranges
(ff, 1.32 V, 0 C), and the flow's timing assumes a 10 fF load on every
output.
