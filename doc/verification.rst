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

The table gives each bench's runs in ``.ci/run`` on clean clones with an
empty HOME, on 8 cores: the first on commit 34057b4, the last on commit
132d9b6, which changed only the distortion bench's top-plate wire and the
documents. Both gave the same figures, except HD3, which moved by at most
0.03 dB. ``report.json`` gives only the time of each check, so the time of
each run is read from its run folder (from the deck's creation to its last
output file). Every core was busy while the runs went, and the cdac
configuration ran beside the channel's, so these times bound the CPU time of
each run from above. The same runs took about 20% longer in the last CI than
in the first, on the same machine.

================  ====  ======================  ======================
Bench             Runs  CPU minutes, 34057b4    CPU minutes, 132d9b6
================  ====  ======================  ======================
function          3     57.4 (longest 19.4)     69.2 (longest 23.3)
dc                3     56.4 (longest 19.0)     68.0 (longest 23.0)
offset            53    19.2                    24.8
noise             6     12.7                    14.2
sampler           11    12.2                    15.3
power             1     10.6                    14.3
startup           6     2.8                     3.9
distortion        6     2.6                     3.4
filter            6     1.3                     1.4
cdac (cdac.toml)  20    13.2                    14.4
================  ====  ======================  ======================

The channel's configuration took 175 and 215 CPU minutes and the drawn DAC's
13 and 14, about 24 and 29 minutes over 8 cores. The fault c2_bank_polarity
reruns the filter bench at six points (11 s) and the layout fault reruns LVS
(5 s). DRC of the drawn cell took 38 s. The whole of ``.ci/run`` took 1644 s
(27.4 minutes) on 34057b4 and 2079 s (34.7 minutes) on 132d9b6. The power
run is the last to start, about 20 minutes in, because the rows ahead of it
in the locked order need 68 runs, and it then runs alone on one core, so it
sets the end of the channel's run.

Planted faults
--------------

======================================  ==================  ==========================================
Fault                                   Aimed at            Caught in both CI runs
======================================  ==================  ==========================================
c2_bank_polarity (biquad.sch)           filter_wide         2.37 MHz at ss and 0 C, out of its window
cdac_unit_on_neighbour_group (cdac.py)  LVS of cdac         groups 3 and 2 differ in MIM area
======================================  ==================  ==========================================

What is not verified
--------------------

The real-number model, the agreement bench, the logic's own benches and its
flow are not built, so their rows stand in ``signoff/pending``. The
comparator's offset over mismatch runs at tt alone in CI, as ``samples``
rows do. Its 7.19 mV at the lowest common mode at ff comes from ``signoff sim
signoff/diosar.toml offset --corner ff --samples 50`` on the schematic. The
noise is a .noise estimate, because ngspice has no periodic noise analysis.
