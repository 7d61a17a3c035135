SAR logic
=========

sar_logic (``rtl/sar_logic.sv``) runs the frame of the converter from the
rising edges of clk: it tracks, holds, points at one capacitor after the
other while the comparator decides, and reads the code at the end of the
frame. The decisions themselves do not pass a clocked register. Each
capacitor has a latch on each side, transparent while clk is low, that holds
itself through its own output, and the latches drive the bottom plates of
group k directly. While the pointer is at capacitor k, cmpp sets the P latch
of k unless the N latch is already set, and cmpn sets the N latch only while
cmpp and the P latch are both low. The first of the comparator's
return-to-zero outputs to rise therefore sets one latch, which locks out the
other, and outputs that rise together set the P latch alone. The N side of a
capacitor is lowered only while its P latch is clear. If the gates still let
both latches set, for example when cmpp rises while the N latch is setting,
only the P side is lowered. The code is read from the P latches, so one
decision switches exactly one side of one capacitor and the code and the DAC
cannot disagree.

Frame
-----

A frame starts at the rising edge where the previous one ends. The counter
counts clocks from that edge, and the edges of the frame do the following.

=============================  ==========  ===============  ===================================
Edge after the frame's start   Wide        Low-noise        Action
=============================  ==========  ===============  ===================================
0                              0           0                data and valid updated, hold low, latches cleared
1 to track - 1                 1           1 to 31          tracking
track                          2           32               hold high, pointer at the MSB
track + 1 to track + 7         3 to 9      33 to 39         pointer moves one bit down
track + 8                      10          40               last decision read, next frame starts
=============================  ==========  ===============  ===================================

The pointer selects decision k between the edge that points at it and the
next edge, and its latch is open only in the low half of that clock. A
decision that arrives after the next rising edge leaves both latches of that
capacitor clear and the bit reads 0. Once the pointer has moved on, the N
side of that capacitor is lowered as if the comparator had decided 0, because
monotonic switching lowers one side at every decision and a capacitor left
unswitched would offset every later decision by its weight. The later
decisions then resolve the residue, and the code lands at most one step from
that of a decision in time. The eighth
decision (pointer bit 0) drives no capacitor and only sets bit 0 of the code.

The mode input passes two flip-flops, and the value that they hold at the
edge that ends a frame sets the length of the next frame. A change of mode
therefore takes effect in the frame that starts at least two edges after the
change was sampled. The frame that follows a reset is a wide priming frame,
whatever the mode input, and its code is not flagged. valid is high for the
clock after the last edge of every later frame.

Registers
---------

============  =====  ==========================  ==========================================
Register      Bits   Reset                       Contents
============  =====  ==========================  ==========================================
mode_sync     2      0                           mode input after one and two flip-flops
mode_frame    1      0 (wide)                    mode of the frame under way
count         6      0                           clocks since the frame started
pointer       8      0                           one-hot, the decision under way
clear         1      1                           holds the decision latches clear while tracking
primed        1      0                           set by the end of the first frame
hold          1      0                           sampler open (0) or holding (1)
cmp_en        1      0                           comparator clock enabled while holding
data          8      0                           code of the last frame, offset binary
valid         1      0                           high for one clock when data is updated
bitp, bitn    8, 8   next low half of clk        decision latches of the P and N sides
============  =====  ==========================  ==========================================

dacp[k] is bitp[k + 1], and dacn[k] is bitn[k + 1] (or the late-decision
switch) while bitp[k + 1] is clear. dacp[k] = 1 switches group k of the P
side from vdd to vss, which lowers topp, so a decision for the P side is
taken as a 1 of the code. While clear is high, dacp and dacn
are held at 0 and the latches clear in the next low half of clk. rst_n clears
every other register at once, whatever the clock.

Logic bench
-----------

The logic bench (``benches/logic/logic_tb.sv``) runs the RTL around the
real-number model of the channel (``model/diosar_model.sv``) in Icarus, with
the model's noise turned off. The bench drives the differential input current
with DC levels up to 1.1 times full scale and tones from 0.05 to 9 MHz,
changes mode at random clocks and phases, and asserts rst_n at random times,
some of them while a decision is under way. Full scale is the current that
spans the P side's DAC steps in wide mode. The bench writes one record at
every rising edge of clk: rst_n and mode at the edge, and hold, valid, data
and the held voltage 0.5 ns after it. Changes of rst_n and mode are kept at
least 0.6 ns before and 1 ns after a rising edge, so that the record of every
edge is unambiguous.

``diosar/logic.py`` reads the records and follows the frames that the logic
must run, from the rules above and the mode and reset inputs alone. At every
edge it checks hold. At the end of each frame after the priming frame it
expects valid and compares data with its own conversion of the held voltage:
the successive approximation with the DAC steps, comparator offsets and
decision times of the parameter file that the model was given. A decision
that would land at or after the next rising edge, at the model's 1 ps
resolution, is taken as lost, so its bit reads 0 and its capacitor is not
switched. A frame is counted as a failure when hold is wrong on any of its
edges, when valid is missing, or when the code differs from the reference. A
valid pulse at any other edge, also during reset or at the end of a priming
frame, counts as one more failure. A frame cut short by a reset is not
counted.

The bench runs twice, with two parameter files of ``tests/cases/logic/``:

==================  ====  ===================================================
File                Seed  Contents
==================  ====  ===================================================
``model.txt``       11    typical values at 1.2 V, unequal DAC steps on the two sides, offsets of 1.2 and -2.1 mV at the two common modes, 1.25 ns for half an LSB
``model_slow.txt``  12    the same with 1.85 and 1.8 ns for half an LSB, so that many decisions near a threshold miss their window
==================  ====  ===================================================

Reset test
----------

The reset test (``benches/logic/reset_tb.sv``) starts the logic with no
initial value in any register and a comparator that decides at a random time
in every low half of clk. It asserts rst_n 120 times from seed 5: at random
phases, in the low half of clk before the decision, and right after a
comparator output rose. A quarter of the pulses are shorter than one clock.
After each release it samples every output bit 0.3 ns after each edge of clk
for 240 edges, or until the next reset, and counts the bits that are x or z.

Overlap test
------------

The overlap test (``benches/logic/overlap_tb.sv``) drives the comparator
outputs the way a metastable decision can raise them. In every low half of
clk while the sampler holds, it raises cmpp, cmpn or both 0.5 ns after the
falling edge, in one of twelve patterns: either output alone, both in the
same time step, one 1, 4 or 200 ps ahead of the other, and some with one
output falling again 0.2 ns later. Each pattern meets every bit of the
pointer three times over 36 wide frames. The answer of a decision is the P
side when cmpp rises first or with cmpn, and the N side when cmpn rises
first. A frame fails when both latches of one capacitor are set 0.3 ns
before the next rising edge, when that capacitor is not switched on exactly
the side of the answer, or when the code differs from the answers.

Running the benches
-------------------

The three testbenches run from one command, which is the logic bench of
``signoff/diosar.toml``:

.. code-block:: sh

   python3 -m diosar.logic --folder build/logic

It builds the testbenches with ``iverilog -g2012``, runs them with their
fixed seeds, and prints the figures below. It exits with an error when a
testbench does not build or finish, or when a record or a parameter file
cannot be read. ``make logic`` runs the same command.

======================  ================================================  =============  ======
Figure                  Meaning                                           Limit          Result
======================  ================================================  =============  ======
logic.failures          wrong frames and extra valid pulses, and failed   0              0
                        frames of the overlap test
logic.overlap_failures  of these, frames of the overlap test                             0
logic.checked           conversions checked in both modes                 at least 1000  3063
logic.checked_wide      of these, in wide mode                                           2403
logic.checked_lownoise  of these, in low-noise mode                                      660
logic.late_decisions    decisions lost in the reference conversions                      914
logic.unknown_outputs   output bits x or z after a reset                  0              0
======================  ================================================  =============  ======

The results come from ``signoff sim signoff/diosar.toml logic --corner tt``
on commit b11b194. The reset test took 1.3 CPU seconds, the overlap test
less than 0.1 and the two runs of the logic bench 2.6 and 2.1.

Planted faults
--------------

The fault ``logic_code_from_n_latches`` (``tests/faults/``) reads the code as
the inverse of the N-side latches. The two agree unless a decision is lost,
so it moves only the codes of conversions with a late decision. On a patched
copy of commit 914187b the same command gave 902 failures (27 with
``model.txt`` and 875 with ``model_slow.txt``).

The fault ``logic_overlap_lockout`` drops cmpp from the N latch's set
condition, so that outputs rising together set both latches. Only the
overlap test can see it, because the model never raises both outputs.

Other slips of the RTL were run through the same command with ``--rtl`` on
the RTL of commit b11b194:

======================================================  ========  ============
Edit of ``rtl/sar_logic.sv``                            Failures  Overlap test
======================================================  ========  ============
latches transparent while clk is high                   36        36
pointer shifted up instead of down                      3040      0
mode taken after one flip-flop                          131       0
valid also at the end of the priming frame              28        0
hold raised one clock late                              3091      0
mode of the frame after reset taken from the mode pin   234       0
lockout of each latch taken from its own side           36        36
======================================================  ========  ============

The logic bench alone passes two of them. The model never raises both
comparator outputs in one decision, so the lockout never acts there. A latch
that is transparent while clk is high still sees the model's decision at the
instant of the rising edge, because Icarus clears the comparator outputs and
moves the pointer later in the same time step, and the model takes the DAC
state only at the next falling edge. The overlap test checks the latches and
the DAC before the rising edge, so it finds both.
