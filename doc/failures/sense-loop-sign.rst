=========================================
Sense loop: a sign from one sink finger
=========================================

Symptom
=======

Row loop_sign read 180 degrees at 1 mA or 10 mA at every corner in the
sign-off run of commit de2a0f6 (amplifier and booster extracted). The loop
from the gate line through the sense fingers, the tail, the sensed sinks and
the mirror back to the gate line was positive. Its gain, taken as
1 - A_held / A_free from the amplifier's gain FB to GATE with the pass
array's gate held and free at 10 mA, was +1.62 at tt, +0.29 at ss_cold,
+2.62 at ss_hot and +2.90 at ff_hot on the schematic.

Cause
=====

With FB and VREF fixed, a move of the gate line changes finger T (the tail)
and finger F (the sensed sinks) together. The input pair keeps the split of
the tail that balances the two sinks, so an excess in one sink that grows in
proportion to F is largely answered by a split that grows in proportion to T.
What is left is set by the fixed tail, by the pair's moderate inversion at
10 mA and, in the low range, by the common-mode slope of 0.8 F in each sink
against 0.5 T in each input device. The systematic part of that remainder is
small and changes sign between corners, and the mismatch of the two sensed
sinks is several times larger. An excess on the fold_a sink (under the
mirror's diode) is still partly answered, and what remains drives the mirror
harder as the gate line falls, which is the negative sign.

Attempts
========

Every figure below is a transistor run on the schematic through
``signoff sim --schematic``. The inner-loop gains come from a scratch copy of
the ea_gain bench that adds a second AC run with the array's gate free; the
deck was not kept, because the loop bench now prints the same figure
(inner_gain_10m) with the regulator's own load. Mismatch figures are 30
samples at tt.

1. Exact half and a fixed margin, described in the note "Sense loop: a fixed
   sink margin collapses the mirror". Failed at ss_cold.
2. One 0.64 um finger more on the fold_a sink (about 1 % of F), with the
   sinks of 1 um fingers as they were. The inner gain at 10 mA was -4.3,
   -2.7, -1.6 and -3.2 over the four corners, but over mismatch its mean was
   -3.2 and its sigma 3.3, with samples up to +7.3. The sinks' mismatch needed
   a k of several percent.
3. Sensed sinks and their diode of unit fingers, 3.2 um by 2 um (the 0.6 ratio
   by count, a quarter of the area mismatch of 1 um fingers), and one unit
   finger more on fold_a (2.5 % of F). The inner gain was -5.8 at tt and
   -7.0 at ff_hot, but +50.9 at ss_cold and +13.0 at ss_hot. The exact ratio
   raised the cascode branch current at ss_cold and 10 mA from 0.8 uA to
   3.7 uA, and the mirror load (W/L of 1) then needed 1.48 V of Vsg, so its
   diode node fell to 0.116 V and drove the nfet cascode into triode. Nfet
   cascodes three times wider, to lift the folding nodes, gave +76.6 at
   ss_cold.
4. The mirror load at W/L of 8 (16 um by 2 um). Every corner was negative at
   10 mA, and 30 samples at 10 mA had a mean of -26.6 and a sigma of 4.8. In
   the low range at 1 mA the mean was -4.5 and the sigma 3.3, with samples up
   to +2.4.
5. The mirror load at 32 um by 4 um, to see whether its mismatch set the
   low-range spread. The sigma at 1 mA stayed at 4.0, and the phase margins
   fell by 2 to 8 degrees (pm_high_10m 48.6 degrees at ss_cold against 56.8)
   on the capacitance of the mirror's gate. The 16 um by 2 um mirror was
   kept, and the nfet cascodes went back to their width.
6. In the low range, with 0.2 of F added to each sink as before, two more
   fingers on fold_a (7.5 % of F) gave a mean of -11.0, a sigma of 3.9 and no
   sample above -1.6, with 14 mV of droop at 1 mA. Removing those additions
   alone took the sigma from 3.9 to 2.6, so the low-range spread comes from
   the common-mode slope of the sinks. With 0.1 of F added to each sink and
   one more finger (5 % of F in all) the mean was -9.4, the sigma 2.9 and no
   sample above -3.0, with 9.6 mV of droop at 1 mA. This was kept. The
   cascodes then keep current up to a finger ratio T/F of about 1.49, 3.8
   sigma of the 12.8 % spread of the first segment's fingers.

7. The unit fingers of 3.2 um by 2 um put 5.8 pF on sense_sink, four times
   the capacitance of the 1 um fingers. In the low range, the first
   microamps of finger F charge it too slowly for a 1 us load step, and
   low_step rose to 176.6 mV at ff_hot on the schematic (132.8 mV with the
   same counts at 1.6 um by 1 um). Removing xn1k and xn1m, or going back to
   0.2 of F, moved it by less than 5 mV. The 1 um fingers were kept.

Fix
===

The sensed sinks and their diode are unit fingers of 1.6 um by 1 um (diode
40, each sink 24), so each ratio is a finger count. One more finger, xn1k, on
fold_a gives k = 2.5 % of F in both ranges, and the low range adds xn1m
(2.5 % more) beside 0.1 of F in each sink. The mirror load is 16 um by 2 um.
The sign is set in full band, not behind a low-pass. With k in place psr_10k
was 51.4 dB to 54.1 dB over the corners on the schematic with the 2 um
fingers (50.3 dB to 53.5 dB before), so the rejection at 10 kHz does not
need a low-pass. A corner near 100 Hz would need of the order of 1 GOhm with
1.6 pF, and above that corner the mismatch term alone would set the sign
again. The loop bench therefore shows no doublet. With the final sizes the
loop bench gives an inner gain at 10 mA of -15.1 at tt, -8.1 at ss_cold,
-11.8 at ss_hot and -15.5 at ff_hot, and phase margins of at least 49.6,
85.4, 59.5 and 65.6 degrees at 5 uA, 1 mA, 50 uA and 10 mA over the corners
(48.7, 85.1, 59.3 and 56.8 degrees before), all on the schematic. The
figures of the drawn amplifier are in the README.

Window of k
===========

High range at 10 mA, final sizes, schematic. The inner gain over 30 samples
at tt had a mean of +0.33 and a sigma of 1.57 without xn1k (largest +4.1),
and a mean of -14.7 and a sigma of 3.49 with it (largest -7.3). Taking both
as linear in k, the mean plus 3 sigma stays below 1 for k of 1.1 % or more.
load_reg at ff_hot was 0.85 mV, 8.40 mV and 15.59 mV for k of 0, 2.5 % and
5 %, a rate of 2.95 mV per percent, which reaches the 20 mV limit at
k = 6.5 % and the 10 mV droop aim at 3.1 %. k = 2.5 % sits inside both.

Low range at 1 mA. With 2.5 % the mean was -3.9 and the sigma 2.9 with one
sample at +1.3, and with 5 % the mean was -8.6 and the sigma 3.0 with no
sample above -2.1. By the same reading the low range needs 4.6 % or more,
so its 5 % has the least margin of the two.

The booster's changes of the hold-off and output sink added devices to the
core, so the mismatch run drew a new set of 30 samples. In that set two
samples kept a positive sign at 1 mA in the low range (179.99 degrees,
sign-off run of the whole circuit). Both had the booster's pull-up half idling
on, and its current on the gate line shifted the fold. With a fixed 1 uA added
to that half's low-range dead zone one sample of the next set still failed
with the booster at rest, the case that the 5 % had the least margin for. The
low range's own excess on fold_a is now two fingers, 7.5 % of finger F with
xn1k, and loop_sign_mc is at most 0.009 degrees over 30 samples at tt
(``signoff sim`` of loop_mc, amplifier and booster extracted).

The trimmed divider and the READY detector added devices again, and the next
set of 30 samples (sign-off run of a clean clone of 622b6c9, amplifier and
booster extracted) gave sample 6 a positive sign at 1 mA in the low range
(179.84 degrees) with the booster at rest: both copy nodes sat at their rest
levels, and SNSF stood 21 mV above SNST against about 11 mV in the other
samples. A third finger on xn1m takes the low range's excess to 10 % of F. Over
the same 30 samples ``loop_mc`` then gave at most 0.004 degrees, and the dc
bench's ``vout_low_mc`` fell from 1.1699 V to 1.1667 V, because the excess
lowers the output at 1 mA in the low range (``signoff sim`` at tt, amplifier
and booster extracted, the amplifier redrawn with the third finger).
