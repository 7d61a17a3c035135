Planted fault caught only in part
=================================

Symptom
   The first logic fault opened each decision latch while clk is high
   instead of while it is low, and its note said that no decision could then
   reach a latch. The logic bench found 841 of 1551 codes wrong with
   ``model.txt`` (``python3 -m diosar.logic --rtl`` with the edited copy, on
   commit db9c92a), not all of them.

Cause
   Icarus runs the RTL with zero delay. At the rising edge clk changes first,
   which opens the faulty window, and the model returns cmpp and cmpn to zero
   by a nonblocking assignment in the same time step, in an order against the
   pointer's own update that the simulator chooses. A decision that had
   already risen can therefore set the latch of the old or of the new pointer
   at the edge, and only some of the codes come out wrong.

Fix
   The planted fault reads the code from the N-side latches instead
   (``logic_code_from_n_latches``), which the bench catches through the late
   decisions of both parameter files. The window fault stays in the table of
   slips in the logic note, with its count.

   With the later latches, which are transparent while clk is low and hold
   themselves through their own output, the same slip passes the bench
   entirely, for the reason given in the logic note.
