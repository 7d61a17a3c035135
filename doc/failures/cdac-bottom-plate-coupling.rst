Small groups of the drawn DAC settle slowly at ss
==================================================

Symptom
   With the groups switched 2 ns apart, the cdac bench at ss read weight_p2 =
   4.09, weight_p1 = 1.97 and weight_n1 = 1.92, while the same bench at tt
   and at ss with 4 ns between steps read 4.02, 2.02 and 1.98.

Cause
   The Metal4 tracks of the small groups run side by side under the two
   central rows of each side, 0.22 µm apart, and their buses ran 0.3 µm apart.
   The extraction gave 17 fF from bp0 to bp1 and 25 fF from bp1 to bp2. A
   switching group kicks its neighbours' bottom plates by a sizeable part of
   vdd, and the minimum drivers of groups 3 to 0 pull them back slowly at ss.

Fix
   The bench now switches the groups 4 ns apart, so each weight is read after
   the kick has died out. The buses and jogs were spaced 1.2 µm apart, which
   brought bp0 to bp1 down to 12.6 fF and bp1 to bp2 to 22.4 fF. The tracks
   inside the rows are still 0.42 µm apart and carry most of what is left, so
   the kick remains for a conversion, where the next decision follows about 1.4 ns after a switch.
   It must be checked in the channel's function and dc benches, and the
   tracks spread or shielded if it shows there.

The figures come from `signoff sim signoff/cdac.toml cdac --corner ss --samples 0`
on the extracted array.
