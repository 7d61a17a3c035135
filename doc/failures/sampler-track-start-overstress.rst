Bootstrap bottom plate swings below vss at the start of tracking
================================================================

Symptom
   With cbot released one inverter stage after M14 turned on, cbot and nx
   fell to -0.39 V and -0.37 V at the start of tracking at tt. M17 and M18
   then saw 1.52 V between gate and drain, and the input node was kicked by
   about 0.1 V.

Cause
   The chain delay was about 30 ps, while M14 needs over 100 ps to charge g
   from Cb. Cb therefore shared its charge with g while its bottom plate
   floated, and the bottom plate has only junction capacitance to hold it.

Fix
   M20 is driven from hold3, six stages after hold, and the last two inverters
   have L = 0.5 µm. Cb stays grounded until g is up, and M18 now sees 1.22 V
   at its worst point at tt.

The figures come from the schematic, in runs of the sampler bench (signoff sim signoff/diosar.toml sampler) at the time of the failure.
