Comparator to DAC slower than the logic's bridge delay
======================================================

Symptom
   The delay from cmpp or cmpn to dacp or dacn at the slow corner is larger
   than the 0.6 ns that every channel bench gives the d_cosim outputs.

Attempts
   1. The first routed run (commit 2cd02f0) had port buffers on every
      input and output and clear in the set term of each latch. The worst
      reported paths gave about 1.5 ns: 0.58 ns from cmpp to the latch's
      data pin and 0.91 ns from there to dacp[2].
   2. Without port buffers (DONT_BUFFER_PORTS), and with the LSB read at its
      latch's data pin, the delay fell to 1.19 ns.
   3. With clear taken off the set term (the pointer is zero whenever clear
      is high) it fell to 1.07 ns.

Cause
   On the worst path (cmpn to dacn[6]) 0.49 ns pass from the port through
   its wire and the set gates to the latch, 0.34 ns through the latch from
   its data pin, and 0.23 ns through the clear gate to the output. Every
   latch of the kit comes in one drive strength only, and the clear gate is
   needed to release the DAC at the edge that starts tracking.

Status
   Open. The DAC still settles within its budget (0.61 ns of slack to the
   5.2 ns requirement), but the channel's d_cosim delay must be raised to at
   least 1.07 ns and the channel benches rerun.

The figures come from `python3 flow/run.py` (flow.dac_path_ns). The first run
was on the RTL of commit 2cd02f0, the second on that RTL with the LSB change
before it was committed, and the third on commit a1cadbe.
