=========================================================
Sense fingers on the gate line turned the gain bench over
=========================================================

Symptom
=======

The first version of the ea_gain bench drove the gate of the pass array
straight from GATE. At tt on the schematic the operating point was right
(10.001 mA through the array, GATE at 0.736 V), but GATE moved against FB.
``signoff sim`` gave 71.37 dB and a phase of 3.088 rad at 0.1 Hz, and a copy
of the deck that signoff wrote, run with signoff's ngspice start-up file,
gave 71.38 dB and 3.137 rad at 1 Hz.

Cause
=====

The sense fingers share the gate line, so a move of GATE changes the sensed
currents into the tail (SNST) and into the folding sinks (SNSF). Each sink
takes 0.6 of finger F and each input device 0.5 of finger T, so both cascode
branches see a common-mode change, and the mirror turns part of it into output
current. With GATE left open that path is a loop of its own. With the array's
gate held at AC the same operating point gives 67.96 dB in phase (0.0012 rad),
and from the two figures the gain of the sense loop is about 1.7 at tt.

Fix
===

The bench joins the array's gate to GATE through 1 GH and holds it with 1 F,
so the sense fingers carry their 10 mA currents at DC and stay fixed in the
AC run. The figure is then the amplifier's own gain at that bias: 65.8 dB to
68.0 dB over the four corners, extracted, in the sign-off run of
``signoff/chevlo_ea.toml``. The sense loop itself is part of the regulator's
loop, and only the loop bench measures it there.
