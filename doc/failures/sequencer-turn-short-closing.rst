===================================================
Turning sequencer: a switch closed after the turn
===================================================

Symptom
=======

With the turning ramp and the tail held by release1, but the skew ramp still
driven by early alone, a RANGE fall inside a step's break-before-make gap
closed that step's switch after the fall, for about 0.1 us. At ss_cold and
1 mA, turned 4.9 T after the rise (T the step time of a complete rise),
segment 5's switch closed 167 ns after RANGE fell and opened again within
0.1 us. VOUT rose from 1.1957 V to 1.5479 V and then fell to 1.1276 V, an
excursion of 364.6 mV. The run placed the pass array's schematic, with 26 fF
of wiring added on each ramp and 14 fF on each skew node, among the other
four blocks' merged extractions, and the range-turn bench was run on that
configuration. The same fault appeared on the schematic alone: turned 0.93 T
after the rise at ss_cold, segment 1's switch closed 146 ns after RANGE fell.
The tail stayed on through both, so the tail rows did not see them.

Cause
=====

Once early has risen, the skew ramp runs on to the late edge whatever RANGE
does. A turn reverses the slow ramp at once, but early stays high until the
ramp is back across its threshold, about as long as it has been past it, and
if that is longer than the skew ramp's 0.2 us the late edge rises and the
switch closes. It opens again when early falls, so the segment's gate is
thrown onto the gate line and torn off it within a fraction of a microsecond,
and the booster's answer to the pair of kicks carries the output far out.

Fix
===

The skew ramp moves only while RANGE agrees with early: its starved pull-down
has an nfet on RANGE in series, and its starved pull-up a pfet on RANGE. A
turn inside the gap holds the ramp, so the late edge does not follow, and
the ramp resumes back once early has returned. In the same configuration
the worst excursion at ss_cold and 1 mA is 44.4 mV, and no switch closes
while RANGE is low or opens while it is high later than 100 ns after its
edge. The range-turn bench now counts such switching as a figure of its own.
