=====================================================
Folding sinks outran the input pair at 10 mA
=====================================================

Symptom
=======

The figures of this note come from scratch runs of the
schematic in which ideal current sinks stood in for chevlo_bias, before that
block existed, except where a sign-off run is named.

At 10 mA in the high range at tt the output settled at 1.38 V, with the
folding nodes and the mirror's diode node pulled to about 0.1 V.

Cause
=====

Sense finger T drains into the tail node (about 1.2 V) and finger F drained
into an nfet diode (about 0.7 V). At 10 mA finger F therefore had twice the
drain voltage of finger T and of the pass segments, and channel-length
modulation at L = 0.25 um gave it well over its share. The folding sinks,
fed from finger F, then took several microamps more than the input pair
delivered, the cascode branches had to carry the difference, and the pfet
mirror could not.

Fix
===

Finger F now drains into the source of an lvt pfet whose gate is on VREF
(xnsc in chevlo_ea), a copy of the input pair at the same current density.
SNSF then sits at the tail voltage (1.233 V against 1.229 V at 10 mA, tt), so
both fingers see the same drain voltage. The sinks take 0.6 of finger F each
against 0.5 of finger T into each input device, so the cascode branches gain
a share of the sensed current and cannot starve on finger mismatch. A ratio
of 0.55 was tried first and was not enough at ss_cold, where the sinks run at
0.38 V and channel-length modulation takes 12 % of their current. The output
at 10 mA is then 1.2002 V at tt and 1.2001 V at ss_cold (schematic, sign-off
run of the dc bench).
