================================================
Trimmed output held back by the sense-loop droop
================================================

Symptom
=======

The trim bench (``signoff sim signoff/chevlo.toml trim``, amplifier and booster
extracted, the other blocks from their netlists) finds a code at 27 C and 1.8 V
and holds it at the corner. The trimmed error over the four end loads missed its
6 mV row at every corner: 7.64 mV at tt, 6.08 mV at ss_cold, 9.05 mV at ss_hot
and 9.88 mV at ff_hot. Over 10 mismatch samples at tt, each trimmed on its own,
it ran from 4.0 mV to 11.9 mV, seven samples over the row. The code steps were
2.06 mV to 2.64 mV at every corner, inside their rows.

Cause
=====

A code moves every load by the same ratio, so the best code leaves half the
spread of the four end loads as error, plus up to half a step. That spread is
13.6 mV at tt before trim (1.1851 V at 1 mA in the low range against 1.1987 V at
50 uA in the high range), and 11.2 mV to 17.0 mV over the corners once trimmed.
Most of it is the low range's droop from 5 uA to 1 mA, 12.7 mV at tt and 14.4 mV
at ff_hot. That droop is the cost of the sense loop's sign. In the low range the
fold carries an excess of 7.5 % of finger F, two fingers more than the 2.5 % of
the high range, so that loop_sign_mc holds at 1 mA over mismatch (failure note
"Sense loop: a sign from one sink finger"), and each percent of excess is
balanced by an input offset that grows with the sensed current. Over mismatch
the ratio of the first segment's two sense fingers spreads by 13 % (one sigma),
which moves the same droop from sample to sample, so the mismatch run spreads
further (7.1 mV to 22.3 mV).

Attempts
========

1. The code that centres the four end loads at 27 C and 1.8 V, from the
   design's unit ratio (the circuit as built): the figures of the symptom.
2. The low range's own excess cut from two fingers to one (5 % of F in all),
   schematic of every block: the low range's droop fell to 8.7 mV at tt, and
   the trimmed error was 5.17 mV at tt, 5.53 mV at ss_hot and 6.80 mV at
   ff_hot. The high range's droop then sets the hot corners.
3. Attempt 2 with the high range's excess also halved (finger xn1k at
   0.8 um, 1.25 % of F), schematic: 5.38 mV at ff_hot. The loop bench over 30
   mismatch samples at tt (``loop_mc``) then gave the sense loop a positive
   sign at 1 mA in the low range in sample 18 (179.98 degrees against the
   30 degrees of loop_sign_mc), which is the margin that the two-finger
   excess was added for. The high range's sign held in every sample.

Neither change was kept, because each loses a met row of the sense loop.
``trimmed_error`` and ``trimmed_error_mc`` stand on the pending list with the
figures of attempt 1. A lower droop needs a sign for the low range's sense loop
that does not rest on an excess in the fold, and the low range's sense fingers
matched well enough that the mismatch run does not move the droop by more than a
few millivolts.
