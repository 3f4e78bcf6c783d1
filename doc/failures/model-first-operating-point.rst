===============================================
Model found no operating point at its first run
===============================================

Symptom
=======

The first model bench run at tt fitted every block, but the model's step deck
started from VOUT = -14.8 V with gmin and source stepping failed, so the step
bench printed no undershoot and the bench stopped. An operating point of the
fitted model alone, VOUT held at 1.2 V, gave NaN on every branch.

Cause
=====

Two faults stacked. The EKV interpolation ln(1 + exp(v / 2 n Ut)) and the pass
array's exponential overflowed on the wild voltages of the first Newton
iterations, which gave NaN. Once that was mended, the booster fit had settled on
a pull-up half whose dead-zone sink (1.2 uA) was below twice its idle current
(8.9 uA). The fit lost little by it, because the gate current was normalised to
1 mA and its idle value weighed as much as any other sample. In the model the
pull-up mirror then idled on and sourced about 30 uA into the gate line, so the
pass array was off.

Fix
===

The overflow is avoided with a softplus that returns its argument above 40 and
with limexp on the pass current. The fit now varies the dead zone as
Idz / 2 I0, bounded to 1.02 and above, and adds the idle gate current of every
run as a residual of its own on a 10 nA scale. The refit booster idles at
-1.2e-11 A like the block, and the model at tt regulates at 1.2007 V at 50 uA.
The same run of the model bench gave 132.9 mV of model undershoot against
141.0 mV on the transistors (5.8 %).
