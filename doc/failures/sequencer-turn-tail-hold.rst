=====================================================
Turning sequencer: tail held by segment 1's late edge
=====================================================

Symptom
=======

With the turning steps in place, the tail select was also tried as RANGE or
late1 delayed by the skew ramp of the replaced chain, which is starved both
ways. RANGE was then turned back inside step 1, 0.93 T and 0.99 T after it
rose (T the step time of a complete rise), at 1 mA on the schematic. At
0.99 T segment 1 closed with the tail off for 163 ns at tt and 315 ns at
ss_cold, TAILHI pulsed once with RANGE low, and the output moved 47.2 mV from
its level at ss_cold. Figures are scratch runs of the range-turn bench with
its turns moved to 0.5 T, 0.93 T and 0.99 T.

Cause
=====

RANGE fell within a few nanoseconds of segment 1's switch closing (6 ns
before it at tt, 4 ns after it at ss_cold). TAILHI followed RANGE down at
once, while the hold rose only one skew ramp after late1, about 0.2 us later,
and fell again once step 1 had turned round and its pull-up had returned. The
tail was therefore off while the segment was closed and pulsed on after it.

Fix
===

The hold is taken from release1, which rises with step 1's early edge, before
its switch can close, and falls when its pull-up returns. The hold's pull-down
is no longer starved, so it rises at once, and only its fall keeps the skew
ramp. The same scratch runs read no time with a segment closed and the tail
off and no pulse at tt and ss_cold.
