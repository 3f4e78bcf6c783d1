==============================
Reference source and load edge
==============================

Symptom
=======

Single runs of the whole circuit with every block extracted, outside the
sign-off, varied two conditions that its benches hold fixed. With VREF from
10 kOhm in place of the benches' 1 kOhm, the output fell below 1.164 V after
the 10 mA to 50 uA release at ss_cold (1.6 V, high range, code 16, 200 pF),
and row release_low failed there. With the 50 uA to 10 mA step's edge at
30 ns, 1 us or 3 us in place of 100 ns, the undershoot was over 150 mV at
every sign-off corner, and at 300 ns it was over 150 mV at tt and ff_hot.

Causes
======

The input pair's gate capacitance couples the tail node's move in a load step
onto VREF. Through 1 kOhm the reference moves little, and through 10 kOhm it
dips far enough and long enough to pull the output out of its band after the
release.

The booster answers VOUT's slope, so a slow ramp is left to the amplifier,
which slews the gate line from its light-load level while the load rises. The
30 ns case was not run apart. The likely reason is that the edge is not much
longer than the booster's own delay (row boost_delay, at most 20 ns), so most
of the step's charge comes from the 200 pF before the booster drives.

Fix
===

None in the circuit. The specification bounds the 100 ns edge only and sets
no reference source. The datasheet's operating conditions give VREF a source
impedance of at most 1 kOhm and the undershoot rows' load edge as 100 ns, and
its known limitations state how the other edges fare. No bench of the
sign-off runs another source impedance or another edge.
