Coupled drain tracks in the drawn input pair
============================================

Symptom
   In the first drawn comparator, drainp and drainn were coupled by 25.5 fF
   in the extracted netlist. Moving a tail track between them cut that to
   1.05 fF, but each drain then carried 33.2 fF to tail and about 65 fF of
   wiring in all, against 45.4 fF for the whole node in the schematic.

Cause
   Each row of the pair carried its three source and drain tracks in
   Metal2 over the 1.5 µm fingers, at a pitch of 0.5 µm, so the tracks of
   drainp, drainn and tail ran 0.24 µm apart along the 45 µm of the row. A
   coupling between the drains counts twice against the differential signal
   of the first stage, and the wiring to tail or vdd slows its integration.

Fix
   The drain tracks were moved to the axis side of each row, 0.6 and 1.6 µm
   from the axis and 0.2 µm wide, with the drain strips run down to them in
   Metal1. The source track stays over the fingers and the gate tracks
   above them, 1 µm apart. The extraction then gave 36.2 fF of wiring on each
   drain, of which 9.6 fF is drainp to drainn, and the comparator bench
   gives 70.8 fF for each drain node at tt.

The coupling figures were read from build/extracted/comparator.spice after
``signoff extract signoff/comparator.toml comparator`` on each version of the
layout. The node capacitance comes from
``signoff sim signoff/comparator.toml comparator --corner tt --samples 0``.
