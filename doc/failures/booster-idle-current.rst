===============================================
Booster pull-up fed the gate line while idle
===============================================

Symptom
=======

The figures of this note come from scratch runs of the
schematic in which ideal current sinks stood in for chevlo_bias, before that
block existed, except where a sign-off run is named.

In the first closed-loop runs at tt the output fell through 0 V in the low
range at 5 uA, with the gate line held near the input. The pull-up output of
the booster sourced 0.49 uA into the gate line against the 0.44 uA that the
amplifier could sink.

Cause
=====

The dead zone of each booster half rests on a current ratio, its x2 copy
against a bias of twice that. The bias was set by W ratios of narrow pfets,
and a W = 0.5 um pfet carried 0.17 uA where 0.10 uA was drawn (L = 4 um,
tt), while the W = 1.5 um source gave 0.22 uA where 0.30 uA was drawn. The
copy then outran the bias and the output mirror conducted.

Fix
===

Every bias current of the booster is now a whole number of identical unit
devices (W = 1 um, L = 4 um), and the dead zone is a ratio of 2. The booster's
DC current into the gate line at ff_hot, with VOUT at 1.2 V and the gate at
1.0 V, is 0.36 nA from an operating point of chevlo_comp alone.
