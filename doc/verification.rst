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
575749b with an empty HOME, on 8 cores. ``report.json`` gives only the time
of each check, so the time of each run is read from its run folder (from the
deck's or the command's creation to its last output file). Every core was
busy while most runs went, and the cdac configuration ran beside the
channel's, so these times bound the CPU time of each run from above.

================  ====  ===========  ===========
Bench             Runs  CPU minutes  Longest run
================  ====  ===========  ===========
agree             3     48.5         16.4
function          3     45.4         15.9
dc                3     44.2         15.1
model             37    31.1         1.0
offset            53    12.2         0.3
power             1     11.4         11.4
noise             6     11.0         2.5
sampler           11    9.6          0.9
flow              1     2.5          2.5
startup           6     2.5          0.5
distortion        6     2.1          0.4
filter            6     1.3          0.3
logic             1     0.2          0.2
cdac (cdac.toml)  20    14.1         1.1
================  ====  ===========  ===========

The channel's configuration took 222 CPU minutes and the drawn DAC's 14,
about 30 minutes over 8 cores. The three faults of the channel reran their
rows in 59 s (the model bench once at tt for the filter fault, the logic
bench, and the filter bench at six points), and the layout fault reran LVS
in 5 s. The whole of ``.ci/run`` took 2223 s (37.1 minutes). The agreement
runs start about 20 minutes in, behind the 37 model runs of the rows ahead
of them in the locked order, and set the end. The whole-channel transients
(function, dc, agree and power) cost 150 of the 236 CPU minutes.

An earlier pass on commit 4d25029 took 3034 s (50.6 minutes) and 329 CPU
minutes, while other simulations ran on the same machine. Twelve of its
model runs, tt and ff at 0 C, stopped on a failed operating point of the
model's filter deck, which commit 575749b mends.

Planted faults
--------------

=====================================  ==================  ==================================================
Fault                                  Aimed at            Caught on commit 575749b
=====================================  ==================  ==================================================
c2_bank_polarity (biquad.sch)          filter_wide         2.37 MHz at ss and 0 C, out of its window
filter_load_halves_swapped             sndr_wide_typical   43.83 dB at tt against 45 dB (45.74 dB without it)
(biquad.sch)
logic_code_from_n_latches              logic_bench         914 wrong conversions
(sar_logic.sv)
cdac_unit_on_neighbour_group           LVS of cdac         groups 3 and 2 differ in MIM area
(cdac.py)
=====================================  ==================  ==================================================

What is not verified
--------------------

The comparator's offset over mismatch runs at tt alone in CI, as
``samples`` rows do. Its 7.19 mV at the lowest common mode at ff comes from
``signoff sim signoff/diosar.toml offset --corner ff --samples 50`` on the
schematic, before the comparator's outputs returned to zero. The noise is a
.noise estimate, because ngspice has no periodic noise analysis. The model
bench's block runs are shortened versions of the block benches, compared
with them at tt only (``doc/model.rst``). The logic bench cannot catch a
lockout taken from the wrong side or a latch open while clk is high
(``doc/logic.rst``), and the flow's timing assumes a 10 fF load on every
output.
