Inverted channel
================

Symptom
   In the dc bench the measured transresistance was negative: a positive
   current into iinp lowered the code.

Cause
   The biquad inverts. More current into X lets M2, and so its copy M3,
   source less, and the output falls.

Fix
   The assembly connects the biquad fed from iinp to outn and the one fed from
   iinn to outp, so a positive differential input raises the code.
