Metal2 notches between via pads on the sampler's tracks
=======================================================

Symptom
   The first drawn sampler had eight M2.b errors (Metal2 space or notch,
   0.21 µm), all on the gate track of the bootstrapped node in the middle
   channel, for example at (12.147, 10.477) and (12.497, 10.722).

Cause
   The tracks were 0.20 µm wide and every Via1 and Via2 on them had its own
   0.29 µm square pad. Where two pads of one track sat less than 0.21 µm
   apart (the gate contacts of M13 and M19 and the Metal3 link of gp), the
   gaps between them above and below the track were notches.

Fix
   Every track is drawn 0.29 µm wide, as wide as the pads, so no notch is
   left. At a pitch of 0.6 µm the tracks are still 0.31 µm apart. DRC then
   found nothing.

The figures come from ``signoff run signoff/sampler.toml --only drc,lvs -v``
before and after the change.
