Stress limit equal to the supply at the fast corner
===================================================

Symptom
   At ff the supply is 1.32 V, exactly the stress limit, and with M21, M41
   and the shorter phase chain the largest terminal voltage is still 1.446 V.
   It falls across M14 and M19 (gate to drain) at the start of tracking and
   across M33, M34 and M35 while the other side starts to track.

Cause
   Every node that swings from rail to rail overshoots its rail by the
   charge that the device turning off injects and by the Miller current of
   the edge that drives it. At ff the first inverter of the phase chain
   (M1, driven from hold with 50 ps edges) already puts 1.353 V across M1n.
   In the bootstrap, M16 leaves g about 0.08 V below vss when hold1 falls,
   while M17 leaves nx about 0.05 V above vdd when track2 rises, so M14 and
   M19 see nearly vdd plus both kicks. With the limit equal to vdd, no
   overshoot at all is allowed, which no CMOS gate with finite edges meets.

Fix
   None within this limit. Three designs were simulated at ff: the first
   cut (1.496 V), M21 and M41 on hold2 (1.459 V), and the phase chain at
   L = 0.25 µm (1.446 V). The design keeps the last. Meeting the row at ff
   needs either a margin above vdd for edges or a bootstrap in which no
   device ever holds a full rail-to-rail swing, which no device of the
   current cell can avoid (every inverter of the phase chain holds one).

The figures come from the schematic: signoff sim signoff/diosar.toml sampler
--corner ff --at temp=85 for each design.
