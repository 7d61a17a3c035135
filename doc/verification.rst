Verification
============

Every row of the specification is judged by ``signoff``, the project's
sign-off tool, on two configurations. ``signoff/diosar.toml`` (kind models)
holds the channel's rows and runs the benches of ``benches/`` at the corners
of the specification: tt at 1.2 V and 27 C, ss at 1.08 V and 0 C, ff at
1.32 V and 85 C, and at 0 and 85 C where a row asks for both ends of the
range. The cell cdac has its layout key there, so every bench that holds the
DAC simulates the extracted array, while the other cells are simulated from
their xschem netlists. ``signoff/cdac.toml`` (kind analog) holds the drawn
DAC alone: DRC, LVS, the extraction, cdac_linearity over 20 fixed-seed
samples and the placement rows read from the drawn cell.

You run everything as CI does with

.. code-block:: sh

   bash .ci/run

which builds from source, runs the pytest tests of the measurements, runs
both configurations side by side and prints ``signoff/pending``. One bench at
one corner is

.. code-block:: sh

   signoff sim signoff/diosar.toml BENCH --corner tt

and the crossed corners of the specification's ranges are ``make crossed``
(see the corners note). Neither of these is part of CI.

Runs and CPU time
-----------------

The table gives each bench's runs in ``.ci/run`` on a clean clone of commit
5d1a1bb with an empty HOME, on 8 cores, as ``python3 scripts/run_times.py
build/signoff/diosar`` (and ``build/signoff/cdac``) prints them.
``report.json`` gives only the time of each check, so the time of each run
is read from its run folder, from its first file to its last. Every core was
busy while most runs went, and the cdac configuration ran beside the
channel's, so these times bound the CPU time of each run from above.

================  ====  ===========  ===========
Bench             Runs  CPU minutes  Longest run
================  ====  ===========  ===========
model             37    56.5         2.1
dc                3     47.2         16.1
function          3     36.4         12.6
offset            53    12.3         0.3
distortion        6     8.5          1.5
noise             6     7.6          1.4
power             1     7.5          7.5
sampler           11    6.7          0.7
filter            6     3.0          0.9
startup           6     2.1          0.4
flow              1     1.7          1.7
logic             1     0.1          0.1
cdac (cdac.toml)  20    7.4          0.7
================  ====  ===========  ===========

The channel's configuration took 190 CPU minutes and the drawn DAC's 7.5,
197 in all, about 25 minutes over 8 cores. The three faults of the channel
reran their rows in 80 s (the model bench once at tt for the output-load
fault, the logic bench, and the filter bench at six points), and the layout
fault reran LVS in 3 s. The whole of ``.ci/run`` took 1565 s (26.1
minutes). The longest run is the dc bench at ss (16.1 minutes), which
converts the twelve levels and the tone on transistors once, where the
dc and agreement benches converted the levels twice before (92.7 CPU
minutes of the 236 on commit 575749b). The whole-channel transients
(function, dc and power) cost 91 of the 197 CPU minutes, and the model's
37 runs 56.5, more than before because each holds the transimpedance stage
and switches the sampler in its distortion run.

On a machine with 2 cores the same 197 CPU minutes take about 100 minutes,
inside CI's limit of 120 but with little to spare. This was estimated from
the table and not run.

A later pass on commit 62a5ab6, whose changes since 5d1a1bb are documents,
the pending list's wording, the start-up row's description and a seed option
of the SNDR budget command, exited 0 in 1401 s (23.3 minutes) with the same
figures and verdicts, 166 CPU minutes for the channel and 6.5 for the DAC
(longest run the dc bench at ss, 13.2 minutes).

A first pass on commit 4450b79 took 1452 s and failed, because one model
run of the 36 (ss, 0 C, sample 6) did not find the operating point of its
noise run (``doc/failures/model-noise-operating-point.rst``).

Planted faults
--------------

=====================================  ==================  ==================================================
Fault                                  Aimed at            Caught on commit 5d1a1bb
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

The comparator's offset over mismatch runs at tt alone in CI, as
``samples`` rows do. Its figures at ss and ff come from ``signoff sim
signoff/diosar.toml offset --corner ss --samples 50`` and ``--corner ff``
on the schematic (``doc/comparator.rst``), and are at most 2.60 mV. The noise
is a .noise estimate, because ngspice has no periodic noise analysis. The
model bench's block runs are shortened versions of the block benches. The
start-up bench keeps its own supply and mixer sources, because it ramps the
supply and returns the mixer to the input node, while every other bench
that holds the filter takes them from ``benches/sources.inc``. The logic
bench cannot catch a lockout taken from the wrong side or a latch open while
clk is high (``doc/logic.rst``), and the flow's timing assumes a 10 fF load
on every output.
