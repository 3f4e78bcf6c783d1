==================================================
Booster: regulated sense node of the pull-up half
==================================================

Symptom
=======

The pull-up half sensed VOUT through 4.4 pF into a 4 uA nfet diode, which
settles in about 61 ns at ss_hot (Chevlo plan review, review of the sized
regulator, LR-2), and in 78.7 ns by the lag measure below. The half therefore
answered the rise of VOUT rather than its rate. A regulated sense node, a
common-gate device into the diode with a local stage that drives its gate,
was to bring that lag to 14 ns at ss_hot, with a sense node that follows VSS so
that a falling input does not fire the half.

Attempts
========

All figures are schematic figures with a 1.6 V input unless another input is
named. The lag is read in a scratch copy of the boost bench setup (gate line
held at 0.9 V, VOUT held at 1.2 V) in which VSNS ramps up from 1.2 V at
0.1 mV/ns in the high range and 0.02 mV/ns in the low range. It is the time
until diode_up has moved by 63.2 % of its move 600 ns (3 us in the low range)
after the ramp starts, and ringing is the overshoot past that move. The ramp
starts at 50 us, because at ss_cold the low-range references were still
settling at 30 us. Whole-regulator figures come from ``signoff sim`` of the
step, low_step, dc and start benches with ``--schematic``, or from scratch
copies of the step deck with inner nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - pfet_01v8_lvt common-gate device, 20 um by 0.35 um with its n-well
       on sense_up, and a diode load of one of its eight fingers from
       sense_up to stage_up; nfet stage 2 um by 0.25 um from VSS, 3.5 uA from
       pfet_ref; 4.5 uA on sense_up
     - lag 21.1 ns at tt, diode_up rings by 3.5 %; 0.14 V across the
       common-gate device
     - the stage holds sense_up a gate voltage above VSS; an nfet stage and
       the diode load sit at one Vsg of the lvt device, so the levels track
   * - stage at L = 0.5 um
     - 22.7 ns at tt
     - an operating point shows the common-gate device at 0.13 V: its
       drain conductance is a quarter of its gm, and it carries 5.5 times
       the load's current where 8 was drawn
   * - stage at 7 uA
     - 18.8 ns at tt, 19.7 ns at ss_hot
     - the stage's gm sets the loop's bandwidth
   * - common-gate device 10 um wide
     - 24.3 ns at ss_hot against 24.6 ns
     - its gate is not the stage's main load
   * - load at one sixteenth of the common-gate device, stage at 3.5 uA and
       7 uA
     - 19.1 ns and 15.6 ns at ss_hot; diode_up rings by 2.6 % or less in
       both ranges
     - more gain with the same damping
   * - load at 1/32, and no load
     - 16.5 ns, diode_up rings by 12 % in the low range; no load 14.2 ns,
       16 % and 39 %
     - the low range rings first
   * - common-gate device at 8 uA, 4 uA of it sunk from diode_up
     - 20.4 ns at ss_hot
     - the load's current rises with it, so the gain does not
   * - stage 3 um wide, at 7 uA
     - 15.3 ns at ss_hot; 0.103 V across the common-gate device at ss_cold
       in the low range
     - the stage's Vgs falls, and with it the drop; not kept
   * - stage source from a reference of its own (a 1 uA nfet from nfet_ref
       into a pfet diode), with 0.45 pF and 1.8 pF on it; an ideal source
     - 15.2 ns, 15.0 ns and 14.9 ns at ss_hot, diode_up rings by 8 % in the
       low range; ideal source 14.1 ns
     - an AC run showed copy_up moving pfet_ref through the gate
       capacitance of xu3, and the stage source carries that into stage_up;
       0.5 ns to 0.7 ns for 1 uA more, not kept
   * - 4.5 uA on sense_up with the 1/16 load
     - boost_idle 13.9 nA at ff_hot, the pull-up half on
     - the common-gate device takes 90 % to 97 % of sense_up's bias, and the
       copy rose to 8.6 uA against the 10 uA dead zone; 4 uA kept
   * - dead zone 9 uA, 8.5 uA; EN part 0.6 uA, 0.2 uA (1/16 load)
     - pull-up half on the gate line at ff_hot 2.2 nA and 647 nA; low
       range 0.38 nA and 22.7 nA
     - the ff_hot idle bounds the dead zone at a copy idle of about 7.4 uA
       against 9 uA
   * - whole regulator, 1/16 load, stage at 7 uA, dead zone 9 uA
     - step at tt and ss_hot: VOUT cycles by about 100 mV at 25 MHz after
       the rising edge, for the 5 us at 10 mA
     - the pull-up half answers the rebound of the pull-down half once the
       hold-off ends, and the two halves drive each other
   * - the same with the dead zone at 10 uA and 1 uA; with a clamp of
       stage_up to a pfet threshold above sense_up; load at 1/16 and 1/12
       with the stage at 3.5 uA; load at 1/8 with the stage at 7 uA and
       5 uA (scratch step deck, tt)
     - still cycling; the clamp deepens it (1.035 V); at 1/8 the ringing
       decays, 1.120 V and 1.155 V after the rebound
     - the loop through both halves needs a slower pull-up half
   * - load at 1/8, stage at 3.5 uA
     - clean at tt, ss_hot and ff_hot at 1.6 V, lag 23.8 ns at ss_hot;
       at ff_hot with 1.95 V the step bench gave step_peak 1.3181 V and
       step_settle 127.9 mV, cycling, and the scratch step deck still
       cycled there with the dead zone back at 10 uA and 1 uA
     - the fast corner at its own input bounds the stage's gain
   * - load at 1/4, stage at 3.5 uA, dead zone 9 uA (committed); with
       4.5 uA and 5 uA on sense_up
     - clean at ff_hot with 1.95 V; with 4.5 uA and 5 uA it cycles there
       again, and 5 uA idles the half at 258 nA
     - the common-gate device now takes about 80 % of sense_up's bias, so
       the copy idles near 6.4 uA against 9 uA
   * - pull-up output x10 in place of x8 (step bench deck, tt, 1.6 V)
     - release_overshoot 107.0 mV against 112.1 mV, step_settle 33.8 mV
     - little gain for more loop gain through both halves; not kept
   * - line step, VIN 1.6 V to 1.95 V and back in 1 us, 10 mA high range
       and 1 mA low range (scratch deck of the whole regulator, committed
       sizes, tt and ff_hot)
     - on the falling input edge copy_up stays within 0.034 V (tt) and
       0.139 V (ff_hot) of VIN, where it rests 0.031 V and 0.097 V below
       it, and the output diode stays off; VOUT 1.1835 V to 1.1993 V (high
       range, tt), 1.1350 V to 1.2425 V (low range, tt), 1.1312 V to
       1.2445 V (low range, ff_hot)
     - the half fires only while VOUT itself rises after each edge, at most
       0.33 uA on its output diode (ff_hot, low range); today's booster
       netlist gives VOUT 1.1350 V to 1.2428 V in the same low-range run at
       tt, so the excursion out of the 3 % band is the regulator's own

Attempts against the regulated pull-down half
=============================================

These runs use the booster with the regulated pull-down half and its x5
output mirror. All figures are schematic figures. Lags come from the boost
bench of the booster's own configuration with ``--at lag=1``. The ringing of
each case was read from a scratch copy of that deck that prints it case by
case. Step figures come from ``signoff sim`` of the step bench of
``signoff/chevlo.toml`` with ``--schematic``. The "1.6 V" rows of the step
bench run at that input, and the others at the corner's own input, 1.95 V
at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - load at 1/16, stage at 7 uA in both ranges
     - lag 14.76 ns at ss_hot (53.6 ns in the low range); sense_up rings
       by 58 % in the high range and 49 % in the low range; step at tt:
       undershoot 392.3 mV, step_peak 1.3143 V, step_settle 440.6 mV
     - the local loop itself is underdamped: the load diode carries a
       sixteenth of the common-gate device's current, so the stage node's
       pole sits close to the loop's crossing
   * - the same with xu1 and xu2 at L = 0.5 um (10 um and 20 um)
     - 12.57 ns at ss_hot, sense_up rings by 54 %
     - the diode node's capacitance falls to a quarter, which takes about
       2 ns off the lag without adding loop gain; not run in the step bench
   * - committed sizes with xu1 and xu2 at L = 0.5 um
     - 29.13 ns at ss_hot, ringing 4.1 %; step at ff_hot: clean at 1.6 V
       (undershoot 114.2 mV), cycling at 1.95 V (step_peak 1.3215 V,
       undershoot 191.8 mV)
     - the short copy idles closer to the dead zone at ff_hot
   * - load at 1/4, stage at 6 uA in the high range (2.5 uA more through a
       switch gated by low_range, 0.7 uA in the low range), xu1 and xu2 at
       L = 0.5 um
     - 21.19 ns at ss_hot, ringing 9.9 %; step at tt clean (undershoot
       114.0 mV, release_overshoot 124.0 mV); at ff_hot, step_peak
       1.3366 V and undershoot 253.5 mV at 1.95 V, cycling
     - the fast corner bounds the gain again
   * - the same with xu1 and xu2 at L = 1 um
     - step at ff_hot cycles at both inputs (undershoot 270.5 mV at 1.6 V,
       step_peak 1.3614 V)
     - the stage current alone is enough to cycle
   * - the same with xu1 and xu2 at L = 0.5 um and xu5 at x5
     - step at ff_hot, 1.6 V: undershoot 114.2 mV, release_overshoot
       153.1 mV; at 1.95 V the falling step never settled
     - a smaller output mirror trades the cycling for the release
   * - first-cut sizes (load at 1/4, stage at 3.5 uA, xu5 at x8)
     - 31.4 ns at ss_hot, ringing 4.7 %; step at ff_hot: undershoot
       197.1 mV and step_second_min 1.0298 V at 1.6 V, step_peak 1.3304 V
       and step_settle 89.4 mV at 1.95 V, cycling
     - the first cut cycles against the new pull-down half at ff_hot
   * - first-cut sizes with xu5 at x5
     - step at ff_hot: 1.6 V clean (undershoot 114.1 mV), release_overshoot
       157.1 mV; 1.95 V cycling (step_peak 1.2967 V, release_overshoot
       194.5 mV)
     - not kept
   * - load at 1/2, stage at 3.5 uA, xu5 at x8 (kept)
     - 40.5 ns at ss_hot; no cycling in the step bench at tt, ss_hot,
       ss_cold and ff_hot at either input; release_overshoot 138 mV to
       170 mV
     - half the loop gain of the first cut is what stays clean at ff_hot

Three attempts against the new pull-down half put the 14 ns budget out of
reach without cycling. The fastest lag that stayed clean in the step bench
at all four corners is 40.5 ns at ss_hot, with the diode load at half of the
common-gate device. The 14.76 ns and 12.57 ns sizes ring locally, and the
21.19 ns sizes, which spend 2.5 uA of the 3.6 uA left in the high range on
the stage, cycle at ff_hot.

Cause
=====

The common-gate device raises the sense node's conductance by the gain of
the local stage, so the lag falls with that gain. The limit on the gain is
not the local damping but the loop through both halves. A pull-up half that
settles in 15 ns to 24 ns answers the rebound that the pull-down half leaves
after a rising step, as soon as the hold-off lets go, and the two halves then
drive each other at about 25 MHz. A copy idle close to the dead zone does
the same, and a stage current above 3.5 uA made the half ring at tt. A sense
node held from VSS by the nfet stage reads no input slope, so the line step
does not fire the half.

Fix
===

None of these halves was kept. The loop through both halves, not the local
damping, bounds the pull-up half's speed: the clean sizes cost the release
overshoot (146 mV to 170 mV, over 150 mV at ff_hot) and the faster ones cycle.
The committed pull-up half is the diode sense of before, its sense node held
by the nfet diode xu1 from VSS. That node already follows VSS, so a falling
input drives no current through its sense capacitor, and the line step does
not fire the half. Its lag stays well over the 14 ns budget (row lag_up on
the pending list). The figures below are the regulated half's, for the record.
The first cut had the load at a quarter of the device, and the tables below
give that cut's schematic figures against the earlier pull-down half. The
table after them gives the sizes with the load at half of the device against
the regulated pull-down half.

Lag of the sense node (scratch deck above):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lag, high range
     - Lag, low range
     - Ringing of diode_up, high / low
     - Ringing of sense_up, high / low
     - Drop across the common-gate device, high / low
   * - tt
     - 27.8 ns
     - 107.9 ns
     - 1.6 % / 1.1 %
     - 5.0 % / 4.3 %
     - 0.146 V / 0.128 V
   * - ss_cold
     - 37.7 ns
     - 161.0 ns
     - 0.1 % / 0.0 %
     - 0.3 % / 0.2 %
     - 0.143 V / 0.127 V
   * - ss_hot
     - 31.4 ns
     - 122.2 ns
     - 1.4 % / 0.9 %
     - 4.8 % / 4.0 %
     - 0.166 V / 0.146 V
   * - ff_hot
     - 21.9 ns
     - 136.6 ns
     - 2.5 % / 4.1 %
     - 8.7 % / 11.4 %
     - 0.143 V / 0.085 V

Today's booster netlist in the same deck lags 78.7 ns (high range) and
374 ns (low range) at ss_hot. The 14 ns budget at ss_hot is not met, and the
sizes that came within 1.6 ns of it cycled in the step bench as the table of
attempts shows. They can be tried again once the pull-down half's rebound
is smaller.

Boost bench of the booster's own configuration (``signoff sim`` with
``--schematic``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - boost_idle, high / low range
     - 0.012 nA / 0.006 nA
     - 0.007 nA / 0.007 nA
     - 0.273 nA / 0.050 nA
     - 5.84 nA / 0.39 nA
   * - boost_delay (pull-down half)
     - 16.52 ns
     - 16.89 ns
     - 17.48 ns
     - 15.82 ns
   * - sink_idle
     - 0.074 nA
     - 0.072 nA
     - 0.341 nA
     - 0.551 nA

Whole regulator (``signoff sim`` of ``signoff/chevlo.toml`` with
``--schematic``), committed sizes, and in brackets the same run decks with
today's booster netlist in place of the new one. Rows marked 1.6 V run at
that input; the others at the corner's own input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - undershoot, 1.6 V
     - 120.0 mV (120.0 mV)
     - 138.5 mV (138.5 mV)
     - 126.6 mV (126.6 mV)
   * - step_peak
     - 1.1985 V (1.1985 V)
     - 1.2042 V (1.2046 V)
     - 1.1994 V (1.1994 V)
   * - step_second_min, 1.6 V
     - 1.1034 V (1.1037 V)
     - 1.1089 V (1.1091 V)
     - 1.0995 V (1.1104 V)
   * - release_overshoot, 1.6 V
     - 112.1 mV (84.9 mV)
     - 106.7 mV (92.4 mV)
     - 107.9 mV (115.2 mV)
   * - release_low, 1.6 V
     - 1.1920 V (1.1920 V)
     - 1.1918 V (1.1918 V)
     - 1.1857 V (1.1901 V)
   * - step_settle
     - 34.9 mV (33.4 mV)
     - 50.6 mV (47.2 mV)
     - 26.2 mV (66.6 mV)
   * - low_step, 1.6 V
     - 117.1 mV
     - 127.8 mV
     - 111.5 mV
   * - low_step_settle, 1.6 V
     - 3.30 us
     - 4.39 us
     - 3.21 us

The step bench at ss_cold gives an undershoot of 107.4 mV, step_peak
1.1987 V, step_second_min 1.1020 V, release_overshoot 99.7 mV, release_low
1.1940 V and step_settle 25.8 mV, with no cycling.

The release overshoot is worse at tt and ss_hot than with today's half,
because the half's threshold is higher: the copy idles 2.6 uA below the dead
zone where today's idled 2 uA below it, and the diode takes four fifths of
each change of the sensed current. Lowering that threshold is what cycled at
ff_hot, so this work does not improve the release at tt and ss_hot.

The ff_hot boost_idle of the high range is the pull-down half's (6.6 nA),
against 0.82 nA from this half (0.60 nA in the low range), read from the
output devices in a scratch copy of the boost bench. Over 30 mismatch samples
at tt boost_idle_mc is 871 nA in sample 22, from the pull-down half, and
0.052 nA or less in the others. Today's booster netlist gives 146 nA from the
pull-down half in the same sample. sink_idle_mc is 0.076 nA at most.

The start bench at tt (low range) settles 8.96 us after the 1 us ramp with
code 16. A scratch copy of its 1 us ramp with RANGE rising with the input and
a 50 uA load settles 5.39 us after the ramp with code 16, and sense_up,
diode_up and stage_up end at 0.694 V, 0.547 V and 0.438 V, the levels of the
lag deck at tt. In the dc bench at tt the quiescent current is 16.215 uA at
5 uA in the low range and 39.827 uA at 50 uA in the high range, against
15.985 uA and 38.728 uA with today's booster netlist. The half adds 0.23 uA
and 1.10 uA, less than the stage's 0.7 uA and 3.5 uA, because the copy and
its dead-zone source now idle lower.

Kept sizes against the regulated pull-down half, schematic figures. Lags come
from the boost bench with ``--at lag=1``, step figures from the step bench of
``signoff/chevlo.toml``, with the 1.6 V rows at that input and the others at
the corner's own input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - lag_up_high_ns
     - 35.21 ns
     - 48.35 ns
     - 40.54 ns
     - 27.53 ns
   * - lag_up_low_ns
     - 137.5 ns
     - 2217 ns
     - 159.3 ns
     - 205.3 ns
   * - boost_idle, high / low range
     - 0.0013 nA / 0.0024 nA
     - 0.0011 nA / 0.0007 nA
     - 0.021 nA / 0.015 nA
     - 0.12 nA / 3.22 nA
   * - undershoot, 1.6 V
     - 114.0 mV
     - 108.1 mV
     - 116.4 mV
     - 114.2 mV
   * - step_second_min, 1.6 V
     - 1.1491 V
     - 1.1598 V
     - 1.0897 V
     - 1.0872 V
   * - step_peak
     - 1.1985 V
     - 1.1987 V
     - 1.1986 V
     - 1.1982 V
   * - release_overshoot, 1.6 V
     - 146.0 mV
     - 138.4 mV
     - 144.0 mV
     - 170.3 mV
   * - release_low, 1.6 V
     - 1.1920 V
     - 1.1940 V
     - 1.1918 V
     - 1.1860 V
   * - step_settle
     - 62.0 mV
     - 39.0 mV
     - 82.9 mV
     - 65.1 mV
   * - pulse_undershoot, 1.6 V
     - 114.0 mV
     - 108.1 mV
     - 116.4 mV
     - 114.4 mV
   * - pulse_overshoot, 1.6 V
     - 146.0 mV
     - 138.4 mV
     - 144.0 mV
     - 170.3 mV

The low-range lag at ss_cold, 2217 ns, is fourteen times the first cut's
161 ns in the same measure. It was not looked into further. In the dc bench
at tt the quiescent current is 17.091 uA in the low range and 43.263 uA in
the high range, 1.11 uA and 4.54 uA above today's booster netlist's
15.985 uA and 38.728 uA for both halves together. The release overshoot is
worse than the first cut's at every corner, and at ff_hot it is beyond the
150 mV limit in both the step and the step_pulse bench. The step_pulse bench
shows no cycling at the four corners.
