=============================================
Pass array short of current at ss_cold
=============================================

Symptom
=======

At 10 mA in the high range at ss_cold the output settled at 1.178 V with the
gate line at its lowest, about 0.36 V, and the dropout bench read 423 mV
against the 400 mV limit (schematic, scratch runs with ideal current sinks
in place of chevlo_bias).

Cause
=====

The plan's 9.5 uA/um came from single devices simulated in ngspice's default
mode, which picks a model bin on the total width. The sign-off runs use the
kit's compatibility mode, which bins on the finger width, and a 5 um finger at
L = 0.25 um gives 6.2 uA/um at ss -40 C with the gate at 0.35 V and 0.4 V
across. Eight segments of 200 um then carry 10 mA only with the gate at the
amplifier's lowest swing.

Fix
===

Each segment is now 300 um (60 fingers of 5 um), so 10 mA needs the gate near
0.39 V at ss_cold. The sensed sinks were widened for 0.1 V of saturation at
60 uA. The dc bench at ss_cold then reads 1.2001 V at 10 mA, and the dropout
bench 162 mV (schematic, sign-off run of the dc and drop benches).
