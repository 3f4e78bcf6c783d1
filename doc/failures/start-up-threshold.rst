==========================================
Loop regulates only from 1.47 V at ss_cold
==========================================

Symptom
=======

The plan asks the loop to regulate from an input of 1.45 V or less at ss
-40 C, so that the 100 us ramp is already regulating when it ends. The start
bench reads v_reg_v = 1.471 V at ss_cold. At ss_hot the output tracks well
below the input up to about 1.45 V, then overshoots to 1.253 V as the input
reaches 1.57 V, and is back inside 1.2 V +- 3 % only 1.4 us after the end of
the ramp (schematic, sign-off run of the start bench and a rerun of its
ss_hot deck with the waveform written out).

Cause
=====

The bias block's start-up chain and its lvt-referenced branch need most of
the input before the amplifier's reference current is up, so the gate line
is not pulled down while the input is low and the pass array stays off. When
the reference arrives, the loop corrects a large error at once and the
Miller capacitor lets the output overshoot.

Fix
===

Not fixed yet. The startup row (settled within 100 us of the end of the ramp)
is met at every corner, worst 16.9 us at ff_hot on the 1 us ramp, so nothing
is pending against the specification. The start-up chain of chevlo_bias is to
be sized for an earlier start in the sizing run.
