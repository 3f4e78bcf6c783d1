================================================
Trimmed output held back by the sense-loop droop
================================================

Symptom
=======

The trim bench finds a code at 27 C and 1.8 V and holds it at the corner. In the
sign-off run of a clean clone of 8c0730c (amplifier and booster extracted, the
other blocks from their netlists) the trimmed error over the four end loads
missed its 6 mV row at every corner: 10.07 mV at tt, 8.58 mV at ss_cold,
11.93 mV at ss_hot and 13.07 mV at ff_hot. Over 10 mismatch samples at tt, each
trimmed on its own, it ran from 7.44 mV to 10.77 mV. The code steps were
2.06 mV to 2.66 mV at every corner, inside their rows.

Cause
=====

A code moves every load by the same ratio, so the best code leaves half the
spread of the four end loads as error, plus up to half a step. That spread is
18.7 mV at tt before trim (1.1803 V at 1 mA in the low range against 1.1987 V at
50 uA in the high range), and 15.3 mV to 22.6 mV over the corners once trimmed.
Most of it is the low range's droop from 5 uA to 1 mA, 16.7 mV at tt. That droop
is the cost of the sense loop's sign. In the low range the fold carries an
excess of 10 % of finger F against the 2.5 % of the high range, so that
loop_sign_mc holds at 1 mA over mismatch (failure note "Sense loop: a sign from
one sink finger"), and each percent of excess is balanced by an input offset that
grows with the sensed current. Over mismatch the ratio of the first segment's two
sense fingers spreads by 13 % (one sigma), which moves the same droop from sample
to sample.

Attempts
========

The attempts ran on the circuit with the low range's excess at 7.5 %, before
the sample set of the trimmed divider took it to 10 %. Each is ``signoff sim
signoff/chevlo.toml trim`` at the corners named.

1. The code that centres the four end loads at 27 C and 1.8 V, from the
   design's unit ratio, amplifier and booster extracted: 7.64 mV at tt,
   6.08 mV at ss_cold, 9.05 mV at ss_hot and 9.88 mV at ff_hot, and 4.0 mV to
   11.9 mV over 10 samples at tt. The low range's droop was 12.7 mV at tt.
2. The low range's own excess cut from two fingers to one (5 % of F in all),
   schematic of every block: the low range's droop fell to 8.7 mV at tt, and
   the trimmed error was 5.17 mV at tt, 5.53 mV at ss_hot and 6.80 mV at
   ff_hot. The high range's droop then sets the hot corners. An earlier
   sample set had already given 5 % a positive sign at 1 mA in one sample of
   30.
3. Attempt 2 with the high range's excess also halved (finger xn1k at
   0.8 um, 1.25 % of F, which takes the low range's excess to 3.75 %),
   schematic: 5.38 mV at ff_hot. The loop bench over 30 mismatch samples at
   tt (``loop_mc``) then gave the sense loop a positive sign at 1 mA in the
   low range in sample 18 (179.98 degrees against the 30 degrees of
   loop_sign_mc). The high range's sign held in every sample.

Neither change was kept, because each loses a met row of the sense loop, and
the sign-off run that followed lost that row at 7.5 % too, so the excess went
up, not down. ``trimmed_error`` and ``trimmed_error_mc`` stand on the pending
list with the figures of the symptom. A lower droop needs a sign for the low
range's sense loop that does not rest on an excess in the fold, and sense
fingers in the first segment matched well enough that the mismatch run does not
move the droop by more than a few millivolts.
