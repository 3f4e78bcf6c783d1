==========================================
Extracted pass array too slow for the runs
==========================================

Symptom
=======

Once the pass array was drawn, every row of the whole circuit simulates its
extracted netlist. With the array drawn as the netlist then gave it, eight
segments of sixty 5 um fingers, the dc and step runs at tt took 115.7 s and
125.7 s against 68.5 s and 72.2 s with the array from its netlist (one run at a
time, amplifier and booster extracted in both, ``signoff sim signoff/chevlo.toml
BENCH --corner tt --samples 0`` on a copy of the configuration with and without
the array's layout key). Those two benches are among the ones that take most of
the sign-off's time, so CI would have gone well past its 30 minutes.

Cause
=====

The netlist's segment is one instance with nf = 60, which ngspice evaluates
once. Magic writes each finger and each shorted dummy as a device of its own,
so the extracted array held 789 devices against 247 in the netlist (667 pfets,
480 of them segment fingers). The run time of the whole circuit grows about in
step with its device count.

Attempts
========

1. Sixty fingers of 5 um, as first drawn: 789 devices, dc +69 % and step +74 %
   at tt. Not kept.
2. Twenty fingers of 15 um: 469 devices. dc at tt took 87.0 s with the array and
   the divider extracted. With the bias extracted as well it took 139.6 s
   against 108.0 s with the bias from its netlist, both under the same load of
   other runs. Not kept, because the bias's 186 extracted unit devices add as
   much again.
3. Ten fingers of 30 um: 121.4 s for dc at tt with every block extracted,
   against 139.6 s for twenty fingers, under the same load. Kept.

The kit's pfet_01v8 model has bins up to these widths: a single finger of 5 um
to 20 um at L = 0.25 um carries 11.4 uA/um to 11.1 uA/um at 1.2 V of gate drive
and 0.4 V across (tt). One segment against one sense finger gives a ratio of
154.2 at 1.25 mA a segment with ten fingers against 165.2 with sixty (tt), and
1.14 mA against 1.25 mA at ss -40 C with the gate at 0.4 V and 0.4 V across, so
the sensed current is about 7 % higher at 10 mA. The 30 um fingers are contacted
at one end, and the gate resistance that this adds is not in a
capacitance-only extraction; the loop bench at tt with the array extracted with
resistance shows what it costs (README, section 3).

Fix
===

Each segment is ten fingers of 30 um at L = 0.25 um, with the segment's width,
its sense fingers and its dummies as before.
