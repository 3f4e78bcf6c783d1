=========================================
Booster turns on late in a 100 ns step
=========================================

Symptom
=======

On the step bench at ss_cold the output falls 180 mV below its 50 uA level
(limit 150 mV), and the booster's output mirror starts to conduct only 20 to
24 ns after the load starts to rise. Without any response the output would
fall 100 mV in the first 20 ns of the ramp.

Cause
=====

Each booster half idles at 0.1 uA in its input diode, so the sensed current
of about 15 uA needs the sense node to move about 150 mV (five decades of
subthreshold current) before the copy clears the dead zone. The sense node
follows VOUT almost one for one until then, so the output has to fall that
far before the booster acts.

Fix
===

Not fixed yet. Raising the copy gain from 2 to 8, the sense capacitance from
1 pF to 4 pF and shortening the output mirror to L = 0.25 um took the
undershoot from 210 mV to 158 mV with ideal bias currents. A sense node held
at low impedance by local feedback, so that it need not move, is the next
step. The row stays on the pending list with its figure.
