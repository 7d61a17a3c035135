Current-limited tail too slow at the slow corner
================================================

Symptom
   A tail that limits its current moved the offset sigma at tt to 1.77 mV at
   the sampled common mode and 2.99 mV at the lowest (10 samples), but the
   decision for half an LSB at ss, 1.08 V and 0 C took 1955 ps from the
   falling pad clock edge, against 1700 ps. The comparator's supply current
   at ss rose from 37.7 µA to 69.5 µA.

Cause
   The tail was a 16 µm PMOS whose gate was pulled, during evaluation, to
   the level of a 2 µm diode-connected PMOS fed by a 0.5/0.5 µm NMOS on clk,
   and the pair's bulk sat on the tail node. The bias node took about 140 ps
   to fall after clk_cmp, and the pair's n-well added its capacitance to the
   tail node, so the tail node reached 0.7 V 280 ps later than with the
   switched tail. With the pair's bulk back on vdd and sizes from 16 to 32 µm
   for the tail and 0.5 to 1 µm for the bias NMOS, the decision at ss stayed
   between 1742 and 1985 ps in single transients of the schematic.

Fix
   None yet. The switched 4 µm tail of the first cut stays. The decision at
   ss leaves only about 16 ps to its limit, so a tail that limits the current
   needs time found elsewhere first. Of the 1672 ps at ss, 161 ps are in
   clkgen and about 450 ps pass from the set node at vdd/2 to the output
   (set inverter, set device, two buffers).

The figures come from the schematic: signoff sim signoff/diosar.toml offset
--corner ss --samples 0 and --corner tt --samples 10 with the modified
netlist, and single transients of the offset bench's deck at ss.
