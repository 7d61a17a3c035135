Reference current taken the wrong way
=====================================

Symptom
   The first bias cell took ibias into a diode-connected PMOS, so the IP
   sourced its reference current, while the chip's PTAT reference pushes
   10 µA into the IP. Driven the documented way, the bias had no operating
   point.

Cause
   The direction of the ibias port was read from the wrong side of the pin.

Fix
   ibias now enters the NMOS diode MNI, and MNJ copies it 1:1 into the PMOS
   reference MPA. With the bench's 1 MΩ source resistance across the pin, the
   diode's gate voltage costs about 0.5 µA of the 10 µA, which lowers the
   filter corners by about 4% (filter bench at tt, 9.59 to 9.15 MHz wide).
