P and N arrays of the drawn DAC differ by 2%
=============================================

Symptom
   The first drawn array gave cdac.inl_lsb = 1.27 LSB at tt with no mismatch,
   and every P group weighed about 2% less than its N group (weight_p6 =
   63.23, weight_n6 = 64.63).

Cause
   The ring rows were shorted dummies with their TopMetal1 strap at vss. With
   the rows in P N N P order, both rows next to the ring are P rows, so only
   topp coupled to a vss strap along two 45 µm edges. The Metal5 shield under
   the straps' run to the spine was drawn on the P side only. The extraction
   gave 29.5 fF from topp to vss against 16.0 fF from topn. The first decision
   compares the input alone, so a gain difference between the sides moves the
   code-128 transition by 64 times the difference, about 1.3 LSB for 2%.

Fix
   The ring rows became attenuation units, the lower one on topp and the upper
   one on topn, so each side owns 34 rim units and no strap of the array faces
   a vss strap. The shield is drawn under both spines. The extraction now
   gives 27.4 fF and 26.9 fF, and cdac.inl_lsb is 0.11 LSB at tt with no
   mismatch.

The figures come from `signoff sim signoff/cdac.toml cdac --corner tt --samples 0`
on the extracted array before and after the change (schematic unit 1.15 µm).
