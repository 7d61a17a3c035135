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

Runs and CPU time
-----------------

The table gives each bench's runs in ``.ci/run`` on a clean clone of commit
62a5ab6 with an empty HOME, on 8 cores, as ``python3 scripts/run_times.py
build/signoff/diosar`` (and ``build/signoff/cdac``) prints them.
``report.json`` gives only the time of each check, so the time of each run
is read from its run folder, from its first file to its last. Every core was
busy while most runs went, and the cdac configuration ran beside the
channel's, so these times bound the CPU time of each run from above.

================  ====  ===========  ===========
Bench             Runs  CPU minutes  Longest run
================  ====  ===========  ===========
model             37    56.6         2.1
dc                3     38.6         13.2
function          3     28.0         9.5
offset            53    10.3         0.3
distortion        6     9.8          1.7
power             1     7.0          7.0
noise             6     5.6          1.0
sampler           11    4.6          0.5
filter            6     2.4          0.7
startup           6     1.6          0.3
flow              1     1.2          1.2
logic             1     0.1          0.1
cdac (cdac.toml)  20    6.5          0.4
================  ====  ===========  ===========

The channel's configuration took 166 CPU minutes and the drawn DAC's 6.5,
172 in all, about 22 minutes over 8 cores. The three faults of the channel
reran their rows in 85 s (the model bench once at tt for the output-load
fault, the logic bench, and the filter bench at six points), and the layout
fault reran LVS in 3 s. The whole of ``.ci/run`` took 1401 s (23.3
minutes). The longest run is the dc bench at ss (13.2 minutes), which
converts the twelve levels and the tone on transistors once, where the
dc and agreement benches converted the levels twice before (92.7 CPU
minutes of the 236 on commit 575749b). The whole-channel transients
(function, dc and power) cost 74 of the 172 CPU minutes, and the model's
37 runs 56.6, more than before because each holds the transimpedance stage
and switches the sampler in its distortion run.

The run before it, on commit 5d1a1bb, whose circuits and benches are the
same (62a5ab6 changed documents, the pending list's wording, the start-up
row's description and a seed option of the SNDR budget command), exited 0
in 1565 s (26.1 minutes) with the same figures and verdicts, 190 CPU
minutes for the channel and 7.5 for the DAC. The same runs took 10 to 25%
longer there, because more of them shared the machine's memory at once.

On a machine with 2 cores about 180 to 200 CPU minutes take 90 to 100
minutes, inside CI's limit of 120 but with little to spare. This was
estimated from the two tables and not run.

A first pass on commit 4450b79 took 1452 s and failed, because one model
run of the 36 (ss, 0 C, sample 6) did not find the operating point of its
noise run (``doc/failures/model-noise-operating-point.rst``).

Planted faults
--------------

=====================================  ==================  ==================================================
Fault                                  Aimed at            Caught on commit 62a5ab6
=====================================  ==================  ==================================================
c2_bank_polarity (biquad.sch)          filter_wide         2.95 MHz at ss and 85 C, out of its window
tia_output_load_fingers (tia.sch)      sndr_wide_typical   20.51 dB at tt against 45 dB (46.95 dB without it)
logic_code_from_n_latches              logic_bench         914 wrong conversions
(sar_logic.sv)
cdac_unit_on_neighbour_group           LVS of cdac         groups 3 and 2 differ in MIM area
(cdac.py)
=====================================  ==================  ==================================================

The fault on the halves of the old output load was removed with the load.
Its successor halves the output loads of the transimpedance stage to a
third, as a designer would who drew them with 5 fingers instead of 15.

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
bench cannot catch a lockout taken from the wrong side or a latch open while
clk is high (``doc/logic.rst``), and the flow's timing assumes a 10 fF load
on every output.
