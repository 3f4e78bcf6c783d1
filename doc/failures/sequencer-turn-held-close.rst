==============================================================
Turning sequencer: a held switch read as closed after the turn
==============================================================

Symptom
=======

The range_turn deck of the sign-off run of d421bd8 (tt, 1 mA, every block's
merged extraction, 10 ns steps) was run again with its step T fixed at
1.82504 us in place of the 1.84333 us that its timing run measures, so that
every turn came 0.7 % earlier (the first one 18 ns earlier). Segment 1's
switch was then turned back at 0.882 V on its CLOSE, just under half the
input, and held there for 1.0 us until its step's early output returned.
When the switch opened, the kick of the opening edge took CLOSE to 0.951 V
for about 10 ns, and the deck counted one switch closed against RANGE
(turn_switch_against 1). The output's excursion was 22.9 mV, as at the
bench's own turn point (22.8 mV).

The same fixed T at a 50 ns step limit read no switch against RANGE, and
with T at 1.84333 us the 5 ns, 10 ns, 20 ns and 50 ns limits read none.

Cause
=====

By design a RANGE fall in mid-close holds the switch where it stands, so a
turn can leave CLOSE at any level between the rails for up to one ramp. A
level just under half the input then crosses it on the opening edge's
coupling, and the row's count takes any crossing of half the input, more
than 100 ns after a RANGE edge, as a switch that closed. The bench's turn at
0.99 T holds CLOSE near 0.94 V, above the threshold, so the row is met there
and the case above is not among the bench's turn points.

Fix
===

None yet. The held switch is half on for as long as it is held, which the
output's excursion already includes. A hold that never rests near the
threshold, or an opening edge that does not kick the held gate, is not
built. The case stays on the pending list as ``turn_held_close``.
