Offset from a strong tail
=========================

Symptom
   With a 12 µm tail switch and an 8 by 0.3 µm input pair, the offset sigma
   at a common mode of vdd/3 was 6.3 mV in ten mismatch samples at tt,
   against a Pelgrom estimate of 2.0 mV for the pair.

Cause
   A strong tail leaves the pair's source near vdd, so the pair runs at an
   overdrive of about 0.4 V and the integration gain is low. A 10 mV shift on
   the gate of one cross-coupled PMOS moved the offset by 4.5 mV, and one on
   a latch NMOS by 2.7 mV. The kit's 2 nm length mismatch also gives a current
   mismatch that grows with overdrive.

Fix
   The tail is 4 µm, so it drops part of the supply and holds the pair's
   overdrive down, and the pair is 24 by 0.5 µm. The sigma at vdd/3 fell to
   3.6 mV in ten samples with the same seeds, and it is 2.1 mV over 50
   samples at the sampled common mode of 0.42·vdd. The decision time at ss
   grew by about 0.4 ns, and the offset at the lowest common mode is still
   about twice that at the sampled one.

The figures come from the schematic, in runs of the offset bench (signoff sim signoff/diosar.toml offset --samples 10, and 50 for the last) at the time of the failure.
