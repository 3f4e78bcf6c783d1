=====================================================
Pass array Miller capacitance read 100 times too high
=====================================================

Symptom
=======

The first pass block run of the model bench read a gate-to-drain capacitance of
16 pF to 27 pF in the high range from 0.8 V of source-gate voltage upward,
against 0.16 pF at 0.5 V and 0.02 pF a segment in the low range. The gate
capacitance fit then refused the data, because Cgs came out negative.

Cause
=====

The reading was the imaginary part of the drain current with the gate driven at
1 MHz. In the high range seven of the eight segments sit behind their gate
switches, so their gates lag GATE by a small phase. The segments' transconductance
times that lag put an imaginary drain current of tens of microamps on top of the
capacitive one, and it grew with the current.

Fix
===

The deck reads Cgd from the gate current while VOUT is driven, which carries no
transconductance. It gives 0.16 pF to 0.17 pF in the high range at every
source-gate voltage. The drain's own capacitance is taken at the lowest current
of the sweep for the same reason.
