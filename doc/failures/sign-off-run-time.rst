=======================================================
Sign-off over its 30 minutes with the turning sequencer
=======================================================

Symptom
=======

``.ci/run`` on a clean clone of d421bd8 with an empty HOME took 37 min 56 s
on an idle 8-core machine, with 287 min of user CPU time, so the cores were
busy for 7.6 of 8 on average and the run was bound by its work. The whole
circuit's spec stage took 33.5 min of it and its faults 2.9 min, where the
model bench of the model_sense_pin fault ran on few cores. Single decks run
alone took 352 s for range_turn's second run at tt (29,085 steps, every one at
the 10 ns limit), 50 s to 58 s for a loop_mc sample (three operating points
of about 5,600 iterations each) and 22 s for a dc run.

Cause
=====

Three causes were found.

- Every configuration started at once with a job a core, about 35 processes
  on 8 cores for the first ten minutes. 24 copies of one amplifier deck took
  113 s at once and 26.9 s of user time each, against 87.6 s and 21.1 s run
  eight at a time.
- range_turn needs its 10 ns limit over all of both runs (below).
- The sign-off's ngspice start-up file sets ngbehavior=hsa for the kit, and
  in that mode a dc sweep searches its operating point again from the start
  at every point. The model bench's low-range amplifier sweep (78 points)
  took 81 s and 69,176 iterations alone against 13 s and 7,921 iterations in
  ngspice's default mode, with the same currents to 4e-10 A. Transients are
  not slower in that mode (the dc deck 22 s against 28 s).

Attempts
========

The figures below are of single decks of the sign-off runs, run again alone
or side by side at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Result
     - Kept
   * - range_turn at 5, 20, 50 and 100 ns with the turns of the 10 ns run
       (T = 1.84333 us, 1 mA)
     - case excursions within 0.5 mV of 10 ns at 5 ns and 1.7 mV at 20 ns,
       but 7.6 mV over at 50 ns; 223 s at 20 ns against 352 s
     - no, because 30 ns was 15 mV off at ss_cold before
   * - gmin stepping skipped (gminsteps=0) in the loop decks, so that
       source stepping starts at once
     - one loop_mc sample 33 s against 58 s with the same margins to
       0.001 degree, but source stepping failed at 5 uA and 50 uA in the
       loop bench and in 4 of 30 loop_mc samples, which fell back to the
       transient operating point that the bench refuses
     - no
   * - more iterations for each dc sweep point (itl2=500), plain Newton
       before the stepping, or 5 mV points, in hsa mode
     - 104 s (88,539 iterations), 137 s and 250 s (201,009 iterations)
     - no
   * - the pass array's sweep as a transient staircase of 2 us holds
     - 9 s against 53 s, but the first point of each row read 1.03 uA
       against 0.16 uA
     - no
   * - the drawn blocks' configurations one after another on 2 cores,
       beside pytest and the whole circuit on every core
     - at most 11 processes at once
     - yes
   * - range_turn's first window at 30 us in place of 50 us
     - at tt every case within 0.7 mV of the run before (39.21 mV worst,
       tail, pulses and switches against RANGE 0), 40 us of the 385 us at
       the 10 ns limit
     - yes

With the two kept changes ``.ci/run`` on a clean clone of 783a361 took
31 min 11 s on the same idle machine, with 234 min of user CPU time, and every
configuration signed off as before. That is still over the 30 minutes, so
``ci_time`` stays on the pending list. The hsa mode is the sign-off's own
setting and stays, so the pending list holds it as a ``tool:`` item.

A second round of single decks, run alone or two to four side by side at tt
and ss_cold with 1 mA of load, followed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Result
     - Kept
   * - range_turn with a tighter truncation error test: 100 ns steps with
       trtol = 1, 50 ns with trtol = 1, 30 ns with trtol = 2, 20 ns with
       trtol = 1
     - at tt 214 s, 192 s, 183 s and 292 s against 352 s (8,899 to 17,190
       points against 27,269), every case within 1.3 mV of the 10 ns run but
       one: at 50 ns the turn 0.99 T after RANGE fell read 33.6 mV against
       3.1 mV; at ss_cold the worst case read 31.13 mV, 33.24 mV and
       36.17 mV against 33.58 mV
     - no, because the figures move by up to 2.6 mV either way with the step
       setting, and ff_hot keeps 5.7 mV of the row's margin
   * - the loop decks without their op: each first ac run keeps its
       operating point as a plot (keepopinfo), which is written out and
       checked in its place
     - loop at tt with the same four margins and loop sign to the printed
       digit, 9 operating points against 13; three loop_mc samples the same
       to the printed digit, 26 s to 33 s each against 50 s to 58 s
     - yes
   * - the model bench's amplifier and pass-array sweeps as transient
       staircases, one run a row from the operating point of its first
       value, read at the last point of each 100 us step
     - 345 s of CPU time for the bench against about 600 s, the low-range
       amplifier sweep 22 s against 81 s; output currents within 0.9 nA of
       the dc sweeps, amplifier offsets within 0.2 %; model_undershoot
       5.996 % against 5.985 % and the release overshoot's error 39.62 %
       against 39.61 %
     - yes
   * - every node of a loop_mc operating point given as a nodeset at its
       solved value, with the plain Newton run
     - 7 iterations against 4,834, but a partial set of the 23 top-level
       nodes took 4,839, and the values differ from sample to sample and
       corner to corner
     - no, a finding only

With the two kept changes of this round ``.ci/run`` on a clean clone of
4c25627 took 29 min 2 s on the idle machine, with 210 min of user CPU time,
and every configuration gave the SIGNOFF line it gave before. The whole
circuit's spec stage took 1555 s against 1705 s and 1847 s, and its faults
146 s, the model_sense_pin fault now waiting on the booster's fit rather
than on the amplifier's sweep. The two runs before on the same circuits
differed by 4.5 min, so the 58 s of margin is inside the run-to-run spread,
and the next clean clone, of 0c30fcc, whose only change to the runs is a
refactored reader, took 32 min 14 s with 235 min of user CPU time (spec
stage 1741 s, faults 152 s) and the same SIGNOFF lines. ``ci_time`` stays on
the pending list.
No transistor deck sweeps in dc any more, so the hsa mode no longer costs
the sign-off time and leaves the pending list.
