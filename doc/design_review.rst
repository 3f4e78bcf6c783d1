=========================
Chevlo plan review record
=========================

1. Scope
========

The plan was reviewed before any circuit existed, from the requirements and the
plan alone. The reviews worked through headroom, range, stability and start-up at
the worst corner, the range sequence and the CPU time of the longest run, and
reported only faults with a failing case. Every finding changed the plan. The
table below gives each finding, its fix and the bench or test that covers it.
Figures quoted as met or missed are in the README, with the run that made them.

2. Findings
===========

The findings are listed in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Pass array sized hot, but pfet_01v8 carries least when cold (5.2 uA/um at
       -40 C against 15 uA/um at 105 C for L = 0.35 um), so 10 mA at 1.6 V is in
       dropout at ss -40 C.
     - Eight segments at L = 0.25 um, sized at ss -40 C and 1.6 V. They are
       300 um each, not 200 um, because the kit bins 5 um fingers at
       6.2 uA/um there (``doc/failures/pass-width-at-ss-cold.rst``).
     - ``drop`` and ``dc`` at ss_cold.
   * - DR-2
     - high
     - Supply rejection assumed a saturated pass device. Near triode at 10 mA and
       1.6 V the pass has a gain of about 2, so 40 dB of amplifier gain gives
       34 dB at 10 kHz.
     - 60 dB or more of amplifier gain at full-load bias. Sensed load current
       goes into the tail and folding sinks only.
     - ``psr`` at every corner with a 1.6 V input, ``loop`` prints
       ``loop_gain_10m_db``.
   * - DR-3
     - high
     - Offset budget too small. A 40 um2 lvt input device gives 2.4 to 3.1 mV
       sigma, and the 3 sigma output error reaches 41 mV.
     - Input devices of 120 um2 (80 um by 1.5 um), sinks and mirror long and
       in strong inversion, every matched device its own instance.
     - ``dc`` mismatch run (rows vout_low_mc and vout_high_mc).
   * - DR-4
     - high
     - DC current on the gate line from the booster idle and from transmission
       gates at L = 0.15 um (about 84 nA at ff 105 C) moves VOUT by tens of mV
       against the 5 uS low-range amplifier.
     - Class-B booster with a dead zone, every gate-line device at L of 0.25 um
       or more, 10 nA budget at ff 105 C.
     - ``dc`` at ff_hot, low range at 5 uA, booster and gates in circuit.
   * - DR-5
     - high
     - Undershoot budgeted from the 10 mA loop, but the step starts at 50 uA.
       Without a response VOUT falls 150 mV in 24.5 ns, and a voltage-driven
       booster needs 160 mV before it sinks 100 uA.
     - Current-mode booster, sense MIM into a diode node mirrored with gain onto
       the gate line.
     - ``step`` at ss_cold, with ``undershoot_noboost_mv`` from a copy whose
       booster senses a quiet node.
   * - DR-6
     - high
     - A single voltage injection at FB reads about 64 degrees for a true 45
       near 10 MHz, because both sides of the break are capacitive there.
     - Tian's method, two AC runs at the same break, at all four loads.
     - ``loop`` at every corner, and the known-answer test of a two-pole loop
       with a capacitive input (``tests/test_loop_pm.py``).
   * - DR-7
     - high
     - At 5 uA and ff 105 C the output pole falls as 1/T while a constant-gm
       tail rises, and the MIM is 11 % low, so crossover over p2 reaches 1.0 to
       1.3.
     - Crossover at 0.6 of p2 or less at ff 105 C, low-range tail flat over
       temperature.
     - ``loop`` (pm_low_5u) at ff_hot.
   * - DR-8
     - medium
     - On the 100 us ramp the input passes 1.175 V only at 73 us, so settling
       counted from the ramp start lands at 92 to 101 us.
     - settle_us counts from the end of the ramp. Input-pair n-well on its
       sources, and regulation from 1.45 V or less at ss -40 C.
     - ``start`` at ss_cold with both ramps, which also prints ``v_reg_v``.
   * - DR-9
     - medium
     - Switching 8:1 of pass width at once needs a 75 mV gate step that the
       0.45 uA amplifier cannot make, so 64 to 80 mV comes through Cc as droop.
     - Segments switched one at a time by current-starved inverters, about 2 us
       a step, high-range tail released after the last segment is off.
     - ``dc`` glitch_mv, both directions, every corner (stretch row).
   * - DR-10
     - medium
     - Halving a 25 % region to a 5 nm step takes 14 batches, and the last five
       move sizes by less than the simulator's tolerance.
     - Stop at 1 % half-width (two grid steps at least) or when the predicted
       gain falls below the scatter of repeated centre points.
     - Sizing test on a noisy known function that must stop
       (``tests/test_sizing_run.py``), and ``make size`` records its batches.


3. Second review of the plan
============================

A second reading of the plan and the specification, with no simulation,
raised the cases below. Each was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SR-1
     - high
     - No rule said when the load may change after a RANGE edge. With
       RANGE raised at 5 uA at ss -40 C and 10 mA drawn 1 us later, only
       segment 0 is on and VOUT collapses; going idle, 5 uA is below the
       high range's minimum until the sequence ends. The dc bench switched
       only at 1 mA and 50 uA and waited for settling.
     - RANGE has a switching time t_RANGE of 20 us, the longest sequence over
       the corners (19.2 us at ss_cold) rounded up, stated in the port table.
       The load must stay between 50 uA and 1 mA until then. The dc bench
       moves the load to 10 mA exactly t_RANGE after the rise and to 5 uA
       exactly t_RANGE after the fall.
     - ``dc`` at every corner (rows vout_low, vout_high, and the rows
       range_up_time and range_down_time on the measured sequence).
   * - SR-2
     - high
     - At 10 mA each folding sink carries the sensed tail current plus a
       small fixed cascode current, the difference of two large tracking
       currents fed through different mirrors, so a few percent of error
       could starve the cascodes, and the phase-margin rows had no
       mismatch samples.
     - Already in the first cut at 10 mA: each sink takes 0.6 of finger F
       against the 0.5 of finger T that its input device delivers, so the
       cascode and mirror branches carry a tenth of the sensed current, and
       in the high range eight finger pairs average their mismatch. The 10 mA
       phase margin gets a row of its own with 30 mismatch samples. The same
       mechanism failed in the low range, where one finger pair carries the
       sensed current: the dc mismatch run found both cascodes cut off at
       1 mA in 4 of 30 samples. The low range added 0.2 of finger F to
       each sink (``doc/failures/ea-low-range-sense-mismatch.rst``), cut to
       0.1 once the sinks became unit fingers with an exact ratio (TR-4).
     - ``loop_mc`` with 30 mismatch samples (row pm_high_10m_mc), the
       amplifier's gain row at the 10 mA sense bias (``ea_gain``), and
       ``dc`` over 30 mismatch samples (rows vout_low_mc, vout_high_mc).
   * - SR-3
     - high
     - The booster's own loop was never checked while it conducts. The loop
       bench linearises at rest, inside the dead zone, and the step row
       records only the lowest point at ss_cold, so ringing could pass.
     - The dc bench applies the 50 uA to 10 mA step with a 100 ns edge at
       every corner, and vout_min_v and vout_max_v are extremes over windows
       that start one settling time after it. The step bench reads the peak
       on the rising load and the overshoot on the falling load at every
       corner, over a window that runs to the end of settling.
     - ``dc`` and ``step`` at every corner (rows vout_low, vout_high,
       step_peak, release_overshoot, undershoot_corners).

4. Review of the first cut
==========================

The first cut was reviewed from its netlists, its sign-off run and step-bench
waveforms at tt, ss_cold and ff_hot. Section 8 of the plan was revised from
these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - FC-1
     - high
     - The booster conducts about 30 ns into the ramp at every corner, so the
       undershoot is 176 mV at ss_cold, 212 mV at tt and 226 mV at ff_hot.
     - New current-mode booster with 4 uA sense diodes in the high range,
       sized by the sizing run. Its turn-on delay is 17 to 19 ns on the
       schematic, short of the 10 ns asked for
       (``doc/failures/booster-turn-on-delay.rst``).
     - ``step`` at ss_cold extracted (row undershoot), at tt, ss_hot and
       ff_hot (row undershoot_corners); ``boost`` on the drawn cell (row
       boost_delay).
   * - FC-2
     - high
     - Once on, the booster overdrives the gate line, so VOUT rises to
       1.31 V during the rising load at ff_hot.
     - The booster's gain is bounded by its mirror ratios and its sense
       capacitors, which the sizing run sets against a peak target.
     - ``step`` at every corner (row step_peak).
   * - FC-3
     - medium
     - The step deck held two regulators and its window ended 4 us after
       the edge.
     - One regulator in the step deck, which starts from its operating point
       and runs to the end of settling after both edges. The booster-quiet
       diagnostic has its own deck and make target.
     - ``step``; ``step_quiet`` through ``make quiet``.
   * - FC-4
     - high
     - A sizing batch took 35 to 45 minutes.
     - Short sizing decks: the step from its operating point with a 1.6 V
       input, one load a loop deck, and the dc bench, whose run fell to
       about 16 s.
     - ``make size``, with its time recorded in the README.
   * - FC-5
     - high
     - A booster output gate idling just below threshold sinks microamps at
       ff 105 C.
     - True dead zone with both output gates clamped off at rest; every
       copied current is a finger count of one device width.
     - ``boost`` at every corner and over 30 mismatch samples (rows
       boost_idle and boost_idle_mc), ``dc`` at ff_hot.
   * - FC-6
     - medium
     - A follower cannot drive the gate line over its range.
     - No follower and no gate-line buffer is used.
     - Not applicable.
   * - FC-7
     - medium
     - Added output capacitance costs phase margin at light load.
     - No output capacitance was added; a study with a behavioural booster
       showed that the undershoot of a derivative booster does not fall
       with the output capacitance.
     - ``loop`` at every corner.
   * - FC-8
     - medium
     - The dc figures that gate CI were read in settled windows, so a slow
       sequencer or a ringing booster showed only in the stretch glitch row.
     - As SR-1 and SR-3.
     - ``dc`` at every corner.
   * - FC-9
     - low
     - The plan let the layout script place the kit's PCells, and its layout
       fault was one of the general faults.
     - Devices are drawn as plain shapes. The planted layout fault ties the
       input pair's n-well to VIN instead of its common source.
     - ``lvs`` of ``signoff/chevlo_ea.toml``, and its fault layout_ea_well.
   * - FC-10
     - high
     - The load falling from 10 mA to 50 uA lifts VOUT 223 to 298 mV.
     - The pull-up half has its own sense (4.3 pF after sizing) into its own
       4 uA diode, sized with the pull-down half.
     - ``step`` at every corner with a 1.6 V input (row release_overshoot).
   * - FC-11
     - medium
     - The bench check and the sizing runner each had a list of
       unconverged-operating-point messages, and the runner's lacked
       "source stepping failed"; a sizing run that timed out did not end
       with the tool's own error.
     - One list in ``sizing/convergence.py``, read by ``benches/oplog.py``
       and by the runner. A hung run or post script raises the tool's
       SimulationError and keeps its run folder under ``failed/``.
     - ``tests/test_oplog.py`` (each message refused by both),
       ``tests/test_sizing_spice.py`` (the wall-clock guard on a hung run
       and on a hung post script).
   * - FC-12
     - low
     - The seven sequencer steps of ``ip/chevlo_pass.sp`` were seven copies
       of the same devices.
     - One subcircuit, ``chevlo_pass_step``, placed seven times in the same
       file.
     - ``dc`` at every corner (rows range_up_time and range_down_time).

5. Findings not yet closed
==========================

FC-1 is not closed. With the amplifier and booster drawn and extracted, the
booster's turn-on delay on the droop of a load step is 18.3 ns to 20.4 ns against
the 10 ns that the plan asked for. The undershoot row of the specification is met
at ss_cold (128.5 mV), but the undershoot at ss_hot (164.6 mV) and ff_hot
(150.3 mV) and the turn-on delay of the drawn booster at ss_hot miss their rows.
FC-2 is closed: the peak on the rising load is 1.2341 V at its worst (ss_hot)
since the pull-up half was bounded (CR-2 in section 7). The open rows stand with
their figures in ``signoff/pending``; the attempts are in
``doc/failures/booster-turn-on-delay.rst``,
``doc/failures/booster-wiring-on-ydn.rst`` and
``doc/failures/gate-drive-error-class-b.rst``. All figures of this section come
from the sign-off run of the README's results table. The start-up of DR-8
regulates from 1.47 V at ss_cold rather than 1.45 V, although the startup row
itself is met at every corner (``doc/failures/start-up-threshold.rst``).

6. Model, datasheet and the second circuit fault
================================================

The Verilog-A model, its bench and the datasheet were built after the review of
the first cut. The findings below were met while they were built, each with a
failing case from a run, and each changed the model bench, a bench or the
configuration as its fix says.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MD-1
     - high
     - The first booster fit at tt settled on a pull-up half whose dead-zone
       sink was below twice its idle current, so in the model that half idled
       on, held the gate line at VIN and left VOUT at -14.8 V in the step
       deck's operating point. The fitted equations had also overflowed to NaN
       in early Newton iterations.
     - The dead zone is fitted as Idz / 2 I0 of at least 1.02, the idle gate
       current of every run is a residual on a 10 nA scale, and the model's
       exponentials cannot overflow (``doc/failures/model-first-operating-point.rst``).
     - ``model`` bench at every corner; ``tests/test_model_fit.py`` (a known
       booster recovered).
   * - MD-2
     - medium
     - The pass array's Cgd read from the drain current came out 16 pF to 27 pF
       in the high range, because the segments behind their gate switches add
       their transconductance times the gates' lag.
     - Cgd is read from the gate current while VOUT moves, 0.16 pF
       (``doc/failures/model-pass-gate-drain-reading.rst``).
     - ``model`` bench, pass block run.
   * - MD-3
     - medium
     - At ss_cold one gate-capacitance reading of the high range, at 0.9 V on
       the gate line, is 0.65 pF against about 2.2 pF on either side, because
       both halves of the gate switches are weak there; the smooth fit refused
       it (22 % error).
     - A robust fit that lets one reading go and refuses a second one beyond
       5 %.
     - ``model`` bench at ss_cold; ``tests/test_model_fit.py`` (one notch
       passes, two are refused).
   * - MD-4
     - medium
     - At ss_hot and 14 mA the amplifier sources 5.8 uA into the gate line but
       sinks 7.8 uA, and a symmetric tanh missed the sweep by 21 % of full
       scale.
     - Separate source and sink limits, each with its own load law.
     - ``model`` bench at ss_hot; ``tests/test_model_fit.py`` (source and sink
       told apart in both orders).
   * - MD-5
     - high
     - A top-cell slip that puts the booster's sense pin on FB is invisible to
       the block fits, which drive that pin directly: the transistor
       undershoot rises to 358 mV at tt (323 mV at ss_cold) while the fitted
       model keeps its full booster; 409 mV at tt with the booster of 97a68a5.
     - Planted as the fault ``model_sense_pin``, caught by the model row
       ``model_undershoot``.
     - ``signoff run`` faults.
   * - MD-6
     - medium
     - After the load falls from 10 mA to 50 uA in 100 ns the booster's
       pull-up half leaves the gate line high, and the light-load amplifier
       brings it back slowly, so VOUT swings down to 1.084 V at tt (1.6 V
       input) about 1.4 us after the edge, below its band. No row bounded it;
       the datasheet curves showed it. The sign-off run gives 1.0794 V at
       ss_hot.
     - A row of the project's own, ``release_low``, on the lowest output after
       the falling step. It is not met and stands on the pending list.
     - ``step`` at every corner with a 1.6 V input.

7. Review of the drawn core
===========================

The drawn core was reviewed from its netlists, its layout script and a sign-off
run on a clean clone, with step, boost, loop and low-range runs whose inner
nodes were saved, all with the amplifier and booster extracted and a 1.6 V
input. The plan's revision was then read once more by one reviewer with no
part in it (AR-1 to AR-6). AR-4 and AR-6 concern the trimmed output and come
with it. Figures quoted here as met or missed are in the README, with the run
that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CR-1
     - high
     - Rising step at ff_hot: VOUT 1.046 V at 27 ns, 1.256 V at 45 ns,
       1.077 V at 75 ns, 1.183 V at 300 ns. The booster answers the slope of
       VOUT behind a threshold on it, lets go at the end of the ramp and
       answers the rebound with its other half.
     - Open. A gate drive whose current grows with the error was tried twice
       and limit-cycles against 200 pF, because its gain must stay below
       Cc^2 gm_pass / (C_gate C_L), 13 uS at 50 uA
       (``doc/failures/gate-drive-error-class-b.rst``). The pull-up half is
       cut to x4 and bounded (CR-2), which keeps the peak on the rising load
       inside the band.
     - ``step`` at every corner: undershoot_corners, step_peak, step_settle.
   * - CR-2
     - high
     - Falling step: the gate line rests 0.345 V below VIN with the pass off
       and returns at 0.11 V/us; VOUT falls to 1.0794 V at ss_hot.
     - The pull-up half stops once a 20 um replica finger of the pass array
       carries less than a fixed 2.2 uA (AR-1). The settling 1 us after the
       edge is still outside 12 mV
       (``doc/failures/booster-release-and-low-range.rst``).
     - ``step`` at every corner: release_low, release_overshoot,
       step_settle.
   * - CR-3
     - high
     - Low range, 5 uA to 1 mA in 1 us and back: VOUT 0.889 V at ff_hot, then
       1.388 V and 1.147 V, outside the band for about 8 us. The booster was
       off in the low range.
     - The booster runs in the low range at a fifth of its bias, within the
       low-range current budget. Its references carry 1.8 pF so that a range
       change fires neither half, and 1 uA of the pull-down dead zone is
       fixed so that the low-range residue stays under 1 nA at ff_hot.
     - ``low_step`` at every corner (low_step, low_step_settle); ``dc``
       (range_glitch, iq_low); ``boost`` in both ranges (boost_idle,
       boost_idle_mc).
   * - CR-4
     - high
     - At 10 mA (tt) the return ratio is 95.6 dB at -180 degrees below 1 Hz:
       the load-tracking path closes a positive loop around the gate line.
     - Closed with TR-4 in section 8. The sensed sinks carry 0.54 of their
       diode, not the 0.6 drawn, because a mirror ratio holds only between
       equal fingers, and one attempt with an exact half and a fixed margin
       failed at ss_cold (``doc/failures/sense-loop-fixed-margin.rst``).
     - ``loop`` at every corner (loop_sign); ``loop_mc`` over mismatch
       (loop_sign_mc, pm_high_10m_mc).
   * - CR-5
     - medium
     - Only the amplifier and booster are drawn; Magic puts 175 fF from the
       gate line to VOUT inside the MIM footprint; the reference of the
       sensed sinks sits outside their centroid.
     - The reference of the sensed sinks is placed inside their centroid.
       Inside each MIM footprint met4 lies exactly on its own capm top plate,
       joined to it by via3, so the geometry holds no met4-to-met3
       capacitance there. Magic's technology file orders the capm plane after
       metal4, so its met4-over-met3 area rule sees no shield and adds 155 fF
       from the gate line to VOUT, 182.5 fF on sense_up and 100.9 fF on sense_down,
       4.1 % to 4.2 % of each MIM. This stands on the pending list as a
       'tool:' row and the design is not changed for it. The bias, pass
       array and divider are drawn too, every row of the whole circuit runs
       all five blocks extracted, and the top cell places them with its
       wiring (section 12).
     - ``signoff run`` on ``signoff/chevlo_bias.toml``,
       ``signoff/chevlo_ea.toml``, ``signoff/chevlo_comp.toml``,
       ``signoff/chevlo_pass.toml``, ``signoff/chevlo_div.toml`` and
       ``signoff/chevlo_top.toml``, and on ``signoff/chevlo.toml`` with every
       block extracted.
   * - AR-1
     - high
     - A fixed upper bound on the gate line at VIN - abs(Vtp) + 50 mV holds
       1.23 mA in the array at ff_hot and 1.95 V, 23 times the lightest
       high-range load.
     - The bound follows a replica finger of the pass array at its own L. It
       is set at 264 uA in the high range (33 uA in the low range) rather than
       at the lightest load, because its node acts about 40 ns after the gate
       line passes it and the gate line goes on rising meanwhile.
     - ``dc`` at ff_hot (vout_high at 50 uA); ``step`` (release_low).
   * - AR-2
     - medium
     - A floating class-AB control stacks a diode nfet and a diode pfet,
       1.745 V at 1 uA and ss -40 C, above the 1.6 V input.
     - No class-AB control was built. The bound is one pfet finger against
       one nfet sink, so nothing stacks two gate-source voltages.
     - ``dc``, ``step`` and ``loop`` at ss_cold.
   * - AR-3
     - medium
     - The array re-size cannot bring the gate line to 5 pF: 2.2 pF at
       L = 0.25 um, 1.2 pF at 0.20 um, 0.8 pF at 0.18 um for 10 mA at
       ss -40 C, with 1.4 nA, 11 nA and 69 nA of leakage at ff 105 C.
     - Open. The array keeps its eight segments of 300 um at L = 0.25 um.
       L = 0.18 um with 300 um or 200 um segments and the booster as it is
       took 4 mV off the undershoot at ss_hot at most and lifted the peak on
       the rising load out of its band, so the re-size waits for the sizing
       run (``doc/failures/pass-array-shorter-length.rst``).
     - ``leak``, ``drop`` and ``psr`` at their corners.
   * - AR-5
     - medium
     - Every configuration must include a locked limits file of its own name,
       and the lock held only three.
     - The lock now holds corner files for the pass array, divider, bias and
       top cell, and the trim logic's rows; they are copied into
       ``signoff/``, and the parts they serve stand on the pending list as not
       built yet.
     - ``signoff lock``; the lock check of every ``signoff run``.

8. Review of the gate-drive work
================================

The gate-drive work was reviewed from a sign-off run on a clean clone of commit
de2a0f6 with the amplifier and booster extracted (TR-1 to TR-6). The plan's
revision was then read by one reviewer with no part in it, who worked its cases by
hand and with single-device runs of the kit's models (RR-1 to RR-5). The rows below
are the findings closed with the sense loop and the CI time. TR-1 to TR-3, RR-3
and RR-4 belong to the booster's hold-off and output sink and are answered in
section 9, and TR-6 and RR-5 belong to the sizing run and are answered in section 10. Figures marked schematic come from
``signoff sim --schematic``; the others are from the sign-off run of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TR-4
     - high
     - loop_sign is 180 degrees at 1 mA or 10 mA at every corner. The sign of
       the inner sense loop is set by the difference of two sensed sink
       currents, and the row had no mismatch run.
     - The sensed sinks and their diode are unit fingers (1.6 um by 1 um, the
       0.6 ratio by count), one more finger on the fold_a sink adds 2.5 % of
       finger F in full band (5 % in the low range), and the mirror load is
       16 um by 2 um so that its diode stays 0.3 V above ground at ss -40 C.
       The inner gain at 10 mA went from +0.29 to +2.90 over the corners
       (schematic) to -8.2 (ss_cold) to -15.5 (ff_hot), loop_sign is at most 0.007 degrees, and
       loop_sign_mc at most 0.088 degrees over 30 samples
       (``doc/failures/sense-loop-sign.rst``, seven attempts).
     - ``loop`` at every corner (loop_sign and inner_gain_10m); ``loop_mc``
       over 30 samples at 1 mA low and 10 mA high (loop_sign_mc,
       pm_high_10m_mc).
   * - TR-5
     - medium
     - ``.ci/run`` takes 24.2 minutes on an idle machine. The start bench
       keeps a 5 ns step for all 151 us of its 1 us ramp (30,217 points,
       460 s to 487 s a corner), and three booster-fit tests take 168 s of
       pytest.
     - The start bench forces its fine steps with breakpoints over the ramp
       and the 25 us of the bias start after it, and takes steps of up to
       50 ns after that (11,707 points at a 1 us ramp; settle_us within
       0.005 us of the fixed step at tt and ss_hot). The booster-fit tests fit
       four runs over a shorter window and compare the whole fitted gate
       current with the known booster's. They take 53 s instead of 153 s, and
       the two known-booster tests fail on each of the 36 single-parameter
       changes by a factor of two that were tried (the rest test on the same
       6 as before). ``make test`` runs pytest and the three configurations
       side by side, and the loop bench sweeps 20 points a decade.
       ``.ci/run`` took 20 min 26 s, 21 min 31 s, 20 min 31 s and
       18 min 16 s on clean-clone runs on an idle machine (commits d07b8c1,
       ca5f6ed, ada28da and 969e4da, the same circuits), so the 20-minute aim
       is met only within the run-to-run spread. The
       sign-off of the whole circuit is bound by its 8,700 CPU-seconds on 8
       cores, of which the new two-load mismatch run of loop_sign_mc takes
       about 1,650.
     - ``.ci/run`` timed on a clean clone; ``tests/test_model_fit.py``.
   * - RR-1
     - high
     - At 10 mA the input pair is in moderate inversion, so a sign-setting
       excess k droops the output by about 3.7 mV to 4.1 mV per percent, and
       3 sigma of the sinks as drawn needs k of 5.7 % to 6.4 %, which would
       put load_reg over 20 mV at ff_hot.
     - Measured, the droop is 2.95 mV per percent (load_reg at ff_hot
       0.85 mV, 8.40 mV and 15.59 mV for k of 0, 2.5 % and 5 %, schematic),
       and the lower bound is 1.1 % in the high range (the inner gain over 30
       samples at tt, mean plus 3 sigma below 1) and 4.6 % in the low range,
       because the input pair answers a proportional excess with a
       proportional split of the tail and the unit-finger sinks match better.
       The window of k is therefore 1.1 % to 6.5 %, and k = 2.5 % costs
       8.16 mV of load_reg at ff_hot.
     - ``dc`` at every corner (load_reg) and over 30 samples (vout_low_mc,
       vout_high_mc); ``loop_mc`` (loop_sign_mc).
   * - RR-2
     - high
     - A negative inner loop in full band lowers the gate line's resistance,
       which would take 13 dB to 16 dB off psr_10k (50.0 dB at ss_hot), by
       hand estimate.
     - Not seen in simulation. With k in full band psr_10k is 50.4 dB to 53.1 dB over
       the corners, against 50.0 dB at ss_hot before. No low-pass is built,
       because a corner near 100 Hz needs of the order of 1 GOhm with 1.6 pF
       and above that corner the sinks' mismatch alone would set the sign, so
       the loop bench shows no doublet.
     - ``psr`` at every corner with a 1.6 V input.

9. The booster's hold-off and output sink
=========================================

The booster was changed after TR-1 to TR-3, RR-3 and RR-4 as the failure note
``doc/failures/booster-hold-off-and-sink.rst`` records, attempt by attempt. The
figures below are extracted (amplifier and booster drawn) at a 1.6 V input, from
the sign-off run of the README unless a ``signoff sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TR-1
     - high
     - The rising step rings inside its edge (1.036 V, 1.234 V and 1.092 V at
       27 ns, 46 ns and 95 ns at ss_hot), and the pull-up half answers the
       rebound while the load still rises.
     - Each half that fires drives the other half's hold node through one
       unit of its output mirror, and the hold node, clamped a threshold from
       its rail and recovering on 0.4 uA, swamps the other half's copy node
       until about 25 ns after the firing half stops. The pull-up half no
       longer answers the rebound, but the second dip stays (1.0911 V at its
       worst), because it comes from the load that keeps rising after the
       pull-down half has stopped. step_second_min is on the pending list.
     - ``step`` at every corner (step_second_min, step_peak); ``low_step``
       at every corner.
   * - TR-2
     - high
     - After a load fall the output can bleed only through its light load,
       so the gate drive alone cannot meet step_settle.
     - A class-B sink on VOUT, one unit of the pull-up output bounded at
       20 uA into a x60 mirror, idling at its leakage behind a 1 uA dead
       zone. The release overshoot fell from 143.2 mV to about 100 mV, but
       step_settle is still missed (41.3 mV at ss_hot), because the gate
       line lands where the bound stops it and the bound follows the
       constant-gm bias, high at cold and low at hot. A sink that stays on
       after the edge drained too much at cold (release_low 1.1484 V at
       ss_cold), and a bound set lower undershot the cold corners as well.
     - ``step`` at every corner (release_overshoot, release_low,
       step_settle); ``boost`` at every corner and over 30 samples
       (sink_idle, sink_idle_mc); ``dc`` (the sink counted in iq_low and
       iq_high); ``start`` (startup).
   * - TR-3
     - high
     - The booster's delay is the climb of its copy node from its 0.106 V
       rest, after an 8 ns wait below the dead zone.
     - The references and dead-zone sinks moved from L = 2 um to 1 um, which
       takes most of the copy node's capacitance away (75 fF and 26 fF of
       dead-zone sink in triode at L = 2 um), and the fixed part of the
       pull-down dead zone is 1.2 uA. boost_delay is 17.3 ns to 19.8 ns
       (18.3 ns to 20.4 ns before) and its row is met. The 16 ns aim is not,
       because the sense diode's 85 uS against its 2.4 pF makes the sense
       node follow the droop for about 30 ns, so the half fires on a droop of
       about 35 mV whatever the copy node does; the attempts with more sense
       current or a larger output ratio cost more supply or idle current than
       they saved.
     - ``boost`` at every corner in both configurations (boost_delay,
       boost_idle) and over 30 samples (boost_idle_mc).
   * - RR-3
     - high
     - The gate line's 10 nA idle budget at ff 105 C fixes the copy node's
       rest level, so a higher rest gains only about 1.5 ns.
     - The rest was set from boost_idle: at ff_hot the pull-down half idles
       at 6.4 nA with its references at L = 1 um. Over 30 samples at tt one
       sample idles at 156.6 nA (the next at 9.15 nA), so boost_idle_mc is on
       the pending list; at L = 2 um it is 0.62 nA at worst, but the booster
       is 1.1 ns slower and the rising step misses step_peak. The time was
       sought in the copy node's capacitance, as the row above gives.
     - ``boost`` at every corner and over 30 samples.
   * - RR-4
     - high
     - A hold-off longer than the rebound leaves a load that reverses soon
       after an edge with no fast answer.
     - The hold ends about 25 ns after the firing half stops. Before the
       hold node was clamped it ran to the rail, and a load that rose again
       at once after its fall found the pull-down half held for 190 ns
       (293.9 mV below the light-load level at tt, ``signoff sim`` of
       step_pulse). With the clamp the reversals stay at or below 105 mV at
       every corner. pulse_undershoot is missed only at ss_hot, by its first
       edge of an up pulse, which is the single step of undershoot_corners.
     - ``step_pulse`` at every corner, 100 ns edges in both orders and gaps
       of 0 ns to 300 ns (pulse_undershoot, pulse_overshoot).

10. The sizing run on the final circuit
=======================================

The regulator was sized again after the hold-off and the output sink, as section 10.4
of the plan asks. The run is recorded in ``sizing/runs/chevlo/`` and described in
section 7 of ``sizing/README.md``; its figures come from the schematic, and the
extracted figures are those of the README's sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TR-6
     - medium
     - The recorded run stopped at its batch limit, not on the size grid, and
       the committed sizes no longer all came from it.
     - The problem was written anew on the circuit with the hold-off and the
       sink: eight factors (the Miller and both sense MIM widths, both
       booster output counts, the sink's mirror count, both tail widths),
       each range centred on the committed size and about 8 % of it each
       side, and what other rows set held fixed (the pass array's length, the
       sense loop's excess, the copy nodes' rest level). The run stopped on
       its own rule (stop reason ``region``) after five batches and 91
       simulations, on the size grid, and ``sizing apply`` wrote its sizes
       (Miller 20.215 um, sense 28.12 um and 25.14 um, outputs x14 and x8,
       sink x60, tails 0.825 um and 1.33 um); nothing was resized after it.
       Its cost is 0.2675, not zero: the undershoot at ss_hot stays over the
       100 mV target (142.3 mV on the schematic) and the phase margin at
       5 uA under the 55-degree target (50.0 degrees at ff_hot), both inside
       their rows on the schematic.
     - ``make size`` recorded under ``sizing/runs/chevlo/`` with its stop
       reason; ``tests/test_sizes_applied.py`` (every sized instance holds
       the final size, and a netlist moved by one grid step or count is
       found).
   * - RR-5
     - medium
     - Batches of 22 runs at about 1900 s each needed about 3.2 hours for the
       six batches of the stop rule.
     - One centre point instead of three, because ngspice repeats a run
       exactly and the earlier run's centre scatter was zero in every batch;
       the 1 mA loop deck left out (85 to 88 degrees of margin at the
       centre, 40 over its row); the plain Newton run skipped in the loop
       decks, which halved their time with the same figures. The decks were
       timed at the centre before the run (about 320 s of runs a point) and
       six batches budgeted at about two hours on six workers. The batches
       took 849 s to 1339 s, 87 minutes for the five that the stop rule
       needed, in the background while other work used the other two
       cores. A first start, stopped after its first batch because its peak
       target did not allow for extraction, is recorded beside it.
     - ``make size`` with its stop reason and batch times recorded in
       ``sizing/runs/chevlo/summary.json``.

The CI time was worked on beside the run, because the longer benches of section 9 had
taken ``.ci/run`` to 31 min 15 s (clean clone of c4cbcf5). Each bench was first timed
alone at tt with ``signoff sim -j 1``. The transient benches (dc, drop, step,
step_pulse, low_step, step_quiet, start, boost) now set ngspice's KLU solver, which took
a fifth to a third off each (dc 41 s against 64 s, the start bench's two ramps 152 s
against 243 s) with the same figures to the printed digits, except the dc bench's range
glitch (35.82 mV against 36.26 mV) and range times (0.04 us), whose step sequence
differs. KLU made the loop decks slower (63 s against 39 s) and was left out of them.
The loop decks and the model's amplifier deck skip the plain Newton run, which failed
before every stepping; loop_mc at tt took 43 s instead of 88 s with the same operating
points and ac results. A larger step limit in the load-pulse bench (50 ns against 10 ns)
took more time, not less, and a larger one in the dc bench moved its load regulation
and range times, so neither was kept. ``.ci/run`` then took 22 min 13 s on a clean
clone of 5cff92d on an idle machine, inside the 30-minute aim and over the 20-minute
one: the whole circuit's rows take about 8,600 s of bench runs (wall times summed) and the model bench on
8 cores (1128 s), and the planted faults 196 s after them, whose model bench waits on
the booster's block run and its fit. ``ci_time`` stays on the pending list.


11. The trimmed output and the review of the sized regulator
============================================================

The trimmed output of section 9.5 of the plan was built on the sized regulator,
with the two findings of the drawn core's review that bear on it (AR-4, AR-6),
and with the repairs that the review of the sized regulator asked for (LR-1,
LR-4, LR-5). The booster's regulated sense and the release landing of section 11
of the plan come after the drawn regulator, so LR-2, LR-3, LR-6 and the findings
on that section (LR-R1 to LR-R4) stay open here with the part that will cover
each. Figures quoted here are from the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AR-4
     - medium
     - Codes 0, 1 and 31 lie outside the 3 % band, so a register that powers
       up at a random code breaks the untrimmed rows, and a start bench that
       holds TRIM at code 16 never sees it.
     - READY rises once the bias core carries current (a pfet copy of
       0.18 uA against a 0.1 uA nfet unit, cleared while the start node is
       high), and READY low resets the register to code 16. The start bench
       runs the register as the kit's cells with TRIM_RESET_N idle, so the
       power-on reset alone must bring the code to 16; the trim bench runs
       codes 0 and 31 in its sweep.
     - ``start`` at every corner and both ramps (row ``start_trim_code``);
       ``trim`` (``trim_step_min``, ``trim_step_max``); ``trim_reset``.
   * - AR-6
     - medium
     - A code step is 312 Ohm of the 150 kOhm lower string, below the
       523 Ohm of the narrowest res_high_po unit with its heads.
     - Trim units of 2.85 um by 1.5 um (314 Ohm at 27 C, 37 % of it head),
       32 of them between the two 150 kOhm strings, so code 16 is the
       middle tap; taps reach FB through a binary tree of nfet switches,
       monotonic by construction, with no DC current in any switch. The
       tree and the trim string add about 0.2 pF behind FB, so the speed-up
       MIM grew from 1.0 pF to 1.2 pF.
     - ``trim`` at every corner (code steps, trimmed error); ``div``
       (``fb_leak``, ``div_phase``).
   * - LR-1
     - medium
     - The step bench read the rebound as the highest VOUT up to 1 us after
       the edge, so at ss_cold it printed 1.1934 V as the second minimum
       while VOUT dips to 1.0919 V at 100 ns.
     - The rebound is the first maximum after the undershoot that VOUT then
       falls from by more than 1 mV; the second minimum is the lowest VOUT
       from there to 1 us after the edge (``benches/step_measure.py``). At
       ss_cold the bench now prints 1.0901 V.
     - ``tests/test_step_measure.py`` (a rebound below the final level, a
       single dip, both orders, ripple under the hysteresis, missing and
       garbled input); ``step`` at every corner.
   * - LR-4
     - low
     - The README's drawn-core table gave boost_delay as 20.42 ns, missed,
       against 19.76 ns, met, in the same sign-off run as its results table.
     - The table is written by ``doc/datasheet.py`` from the sign-off reports
       of every configuration of kind analog, as the results table is.
     - ``tests/test_datasheet.py`` (known answer, worst of two corners in
       both orders, a missing or garbled report).
   * - LR-5
     - medium
     - ``.ci/run`` took 23 min 22 s before the trim register's flow, the
       trim search over mismatch and the register's cells in the start
       bench were added.
     - Each new bench was timed at one corner before its row was committed
       (trim search about 90 s a run, divider bench 6 s, flow 115 s alone on
       two cores, logic bench 138 s alone, start bench 290 s and 135 s for
       the two ramps against 157 s and 70 s), and the trim bench's windows
       were cut to 3 us. ``.ci/run`` on a clean clone of 8c0730c with an
       empty HOME took 25 min 7 s on an idle machine, inside the 30-minute
       aim.
     - ``.ci/run`` timed on an idle machine; the ``ci_time`` row of the
       pending list.
   * - LR-2
     - high
     - Each booster half's sense node settles in 42 ns and 61 ns at ss_hot,
       so the half fires on droop, not slope, and the rising step dips twice.
     - Open: the regulated sense node of section 11.1 of the plan, after the
       drawn regulator.
     - ``boost`` with each sense node's lag; ``step`` and ``step_pulse``.
   * - LR-3
     - high
     - After a release the output stays near 1.27 V for 500 ns and is
       40.9 mV off 1.1 us after the edge at ss_hot.
     - Open: the release landing of section 11.2 of the plan.
     - ``step`` and ``low_step`` (``step_settle``, ``low_step_settle``).
   * - LR-6
     - medium
     - A sense node held from VIN reads the slope of VIN less VOUT, and the
       project has no line-step bench.
     - Open: a reference for each sense stage that follows VSS, and a
       line-step bench with a row in both ranges (section 11.1 of the plan).
     - A line-step bench, to come with the regulated sense.
   * - LR-R1
     - high
     - A fixed fraction of the tail cannot set the output sink's threshold,
       because the rest ratio of sourcing to tail current moves from 0.06 at
       10 mA to 0.46 at 5 uA.
     - Open: the sink held on by the amplifier's net output current against
       an offset set from 3 sigma (section 11.2 of the plan).
     - ``step`` at every corner; ``dc`` and ``boost`` over 30 samples.
   * - LR-R2
     - high
     - A slope sense leaves the pass 46 uA (high range) or 32 uA (low range)
       above the load when the pull-up half stops.
     - Open: the residue budgeted, the pull-up dead zone lowered as far as
       the idle rows allow, the sink's gain bounded by a loop break at 50 uA
       and 5 uA (section 11.2 of the plan).
     - ``step`` and ``low_step``; a loop break of the sink path.
   * - LR-R3
     - high
     - The regulated sense stack does not fit 1.6 V at ss -40 C as first
       planned.
     - Open: the pull-down diode and copy as pfet_01v8_lvt, the pull-up input
       and common-gate device as pfet_01v8_lvt on their own n-well
       (section 11.1 of the plan).
     - ``start`` and ``step`` at ss_cold; ``boost`` over 30 samples.
   * - LR-R4
     - medium
     - 1.5 uA a half cannot meet the lag budget of 5 ns to 8 ns.
     - Open: about 4 uA a half in the high range, a fifth in the low range,
       lag budgets of 10 ns and 14 ns at ss_hot (section 11.1 of the plan).
     - ``boost`` at every corner with each sense node's lag.

The trimmed error misses its 6 mV row at every corner and over mismatch. The
best code leaves half the spread of the four end loads, and the low range's
droop from 5 uA to 1 mA, the cost of the sense loop's sign at 1 mA, takes that
spread over 15 mV at every corner. The attempts are in
``doc/failures/trimmed-error-load-spread.rst``, and both rows stand on the
pending list with their figures.

The devices that the trim added drew a new set of mismatch samples, and in the
first clean-clone run one sample lost the sense loop's sign at 1 mA in the low
range (loop_sign_mc, 179.84 degrees in sample 6). The low range's excess on the
fold went from 7.5 % to 10 % of finger F, which holds the sign in every sample
of the set and lowers ``vout_low_mc`` from 1.1699 V to 1.1667 V against 1.164 V
(failure note "Sense loop: a sign from one sink finger"). The first run also
lost the flow's figures, because the outer make's jobserver reached the flow
through MAKEFLAGS and one stage ran before its input was written; the flow
script now runs its own make.

12. The drawn regulator
=======================

The drawing of section 9.6 of the plan covers CR-5. The bias, the pass array
and the divider are drawn by scripts of their own beside the core's, each with
a configuration of kind analog and one row on the block alone, and the top
cell places the five blocks with its wiring, its labelled pins and a LEF
abstract. Every row of ``signoff/chevlo.toml`` now runs all five blocks
extracted. The findings below came up while the blocks were drawn. Figures
quoted here as met or missed are in the README, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - BR-1
     - high
     - The pass array drawn with the netlist's 5 um fingers extracts to 789
       devices against 247, and the whole circuit's dc and step runs at tt
       took 69 % and 74 % longer, which would take CI well past 30 minutes.
     - Each segment is ten fingers of 30 um (failure note "Extracted pass
       array too slow for the runs"). The gate resistance of the wider
       fingers is shown by the loop bench with the array extracted with
       resistance: at tt the phase margins move by less than 1 degree.
     - ``loop`` at tt with ``parasitics = "rc"`` on the pass array (README,
       section 3); ``.ci/run`` time (pending row ``ci_time``).
   * - BR-2
     - high
     - The bias alone missed its start-up row at ss_hot even on the
       schematic (14.25 us against 10 us, 17.74 us extracted): the fast ramp
       couples the cascode line up to about 0.45 V, where xsense drains the
       weak chain. READY rose during the ramp while the core crept at a few
       nA, and fell again before its final rise.
     - A 4 um by 4 um pfet from VIN couples the ramp onto the start node, and
       a 4 um by 4 um nfet capacitor holds READY's sense node low through the
       ramp (failure note "Bias starts late after a fast ramp, and READY
       rises early").
     - ``bias_start`` and ``ready_early_us`` on ``signoff/chevlo_bias.toml``;
       ``start`` and ``start_trim_code`` on the whole circuit.
   * - BR-3
     - medium
     - With the blocks drawn, the top cell's estimated wire loads are gone,
       and the wiring between the blocks lies in no block's extraction: 78 fF
       on the gate line, 53 fF on FB and 96 fF on VOUT are not in the rows of
       ``signoff/chevlo.toml``.
     - The row ``undershoot_top`` runs the load step at ss_cold on the whole
       regulator extracted as one cell. The benches that place the blocks
       without the top cell (``div``, ``ea_gain``, ``step_quiet``) load the
       nets with the top cell's extracted routing, and the model adds no wire
       load of its own.
     - ``signoff run`` on ``signoff/chevlo_top.toml``.
   * - BR-4
     - low
     - The divider's speed-up MIM has FB on its bottom plate, so FB carries
       the plate's capacitance to the substrate (part of its 13.4 fF to VSS).
     - Not changed: div_phase holds at every corner with it. Turning the
       capacitor over would move that load onto VOUT.
     - ``div_phase`` on ``signoff/chevlo_div.toml``.
   * - BR-5
     - medium
     - With the blocks extracted the range sequence at ss_cold took 21.7 us
       up and 21.9 us down against 20 us: the drawn step adds about 26 fF on
       each slow ramp node and 14 fF on each skew node.
     - The ramp capacitor of each step is cut from 231 fF to 175 fF (MIM of
       9.2 um by 9.2 um).
     - ``range_up_time`` and ``range_down_time`` on the dc bench.
   * - BR-6
     - medium
     - The trim bench's sweep read a step of 1.33 mV below code 16 and
       3.41 mV above it at ss_hot with the divider extracted: a code change
       moves the tap tree's charge onto FB, and one code every 1 us left
       VOUT unsettled after all five bits changed.
     - One code every 2 us (2.24 mV to 2.54 mV at ss_hot).
     - ``trim_step_min`` and ``trim_step_max`` on the trim bench.
   * - BR-7
     - medium
     - The start-up fault patched the bias's netlist only, and with the bias
       drawn every row simulates its extraction, so the fault no longer
       reached the simulation and function_tt passed with it.
     - The fault's build redraws the bias from the patched netlist. The kick
       capacitor, new with BR-2, has a fault of its own (its gate on VIN),
       which the bias's start-up row catches (18.0 us at ss_hot).
     - ``faults`` of ``signoff/chevlo.toml`` and of
       ``signoff/chevlo_bias.toml``.

With every block extracted the sign-off run of 4d6d793 meets every locked row and
every row of the project's own that was met before, and the block configurations
and the top cell's say SIGNOFF PASS. The rows that stay on the pending list are the
booster's transient rows and the trimmed error, each with its figure from that run.
``.ci/run`` on a clean clone of that commit took 38 min 30 s on an idle machine, over
the 30-minute aim, because every finger, unit and dummy of the drawn blocks is a
device of its own in the simulation (pending row ``ci_time``).

13. The booster's regulated sense
=================================

Section 11 of the plan was built on the drawn regulator, every block extracted. The
pull-down half got the regulated sense of 11.1, and the line-step bench and the start
bench's high range came with it. The pull-up half's regulated sense and the held
output sink of 11.2 were built and run on the schematic, and neither was kept: the
failure notes give each attempt. Figures quoted here as met or missed are in the
README, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-2
     - high
     - Each booster half's sense node settled in 42 ns and 61 ns at ss_hot, so
       the half fired on droop, not slope, and the rising step dipped twice.
     - Pull-down half: the sensed current passes a common-gate nfet_01v8_lvt
       into an lvt diode, and an nfet_01v8_lvt stage with a replica load
       (gain about 4.7) drives that device's gate from the sense node; its
       output went from x14 to x5, because x7 and more rang between the
       halves. The undershoot rows are met. The pull-up half's regulated
       sense cycled against the new pull-down half at ff_hot, or with half
       the gain cost the release overshoot (146 mV to 170 mV), so the
       pull-up half keeps its diode sense and misses its lag row. The second
       minimum of the rising step stays below its row.
     - ``boost`` of ``signoff/chevlo_comp.toml`` with ``lag = 1`` (rows
       ``lag_down``, ``lag_up``, ``sense_ring_down``, ``sense_ring_up``);
       ``step`` and ``step_pulse`` (``undershoot_corners``,
       ``pulse_undershoot``, ``step_second_min``).
   * - LR-3
     - high
     - After a release the output stayed near 1.27 V for 500 ns and was
       40.9 mV off 1.1 us after the edge at ss_hot.
     - Not closed. The fast pull-down half fired on the output's fall after
       a release and left VOUT out of its band at ff_hot, so its dead zone
       went from 10.2 uA to 12 uA. The held sink of 11.2 was not kept (LR-R1).
       ``step_settle`` and the low-range release rows stay on the pending
       list.
     - ``step`` and ``low_step`` (``step_settle``, ``release_overshoot``,
       ``release_low``, ``low_step``, ``low_step_settle``).
   * - LR-6
     - medium
     - A sense node held from VIN read the slope of VIN less VOUT, and the
       project had no line-step bench.
     - The pull-down half's sense node sits a gate voltage above VSS, held by
       its stage, and its diode node alone hangs from VIN behind the
       common-gate device. The pull-up half's sense node is its nfet diode
       from VSS. A line-step bench steps the input from 1.6 V to 1.95 V and
       back in 1 us at 1 mA in the low range and 10 mA in the high range. The
       low range leaves the 3 % band with the booster's halves quiet, for a
       cause not found (failure note "Line step: the output in the low
       range").
     - ``line_step`` at every corner (rows ``line_low``, ``line_high``).
   * - LR-R1
     - high
     - A fixed fraction of the tail cannot set the output sink's threshold.
     - Built on the schematic and not kept: a fifth of each of the
       amplifier's output branches met on a node whose sourcing excess held
       a x980 sink on VOUT. An offset from the mean and 3 sigma of that
       node's rest set the threshold at 23.0 mV to 28.7 mV against 12 mV,
       and a lower offset idled the sink on in some samples.
     - Failure note "Booster: output sink held by the amplifier";
       no row of the sign-off runs it.
   * - LR-R2
     - high
     - A slope sense leaves the pass 46 uA (high range) or 32 uA (low range)
       above the load when the pull-up half stops.
     - Not closed. The lower pull-up dead zone went with the regulated
       pull-up half, which was not kept. The held sink's loop through the
       amplifier kept 80 degrees to 97 degrees at 50 uA and stayed under
       unity at 5 uA on the schematic, and went with the sink.
     - ``step`` and ``low_step``; the failure notes of the pull-up half and
       of the held sink.
   * - LR-R3
     - high
     - The regulated stack did not fit 1.6 V at ss -40 C as first planned.
     - The pull-down diode and copy are pfet_01v8_lvt, the common-gate
       device and stage nfet_01v8_lvt; at ss_cold and 1.6 V the common-gate
       device keeps 0.31 V (0.47 V in the low range) and the stage's source
       0.36 V on the schematic.
     - ``start`` at ss_cold in both ranges (rows ``startup``,
       ``startup_high``); ``step`` at ss_cold; ``boost`` over 30 samples
       (``boost_idle_mc``).
   * - LR-R4
     - medium
     - 1.5 uA a half could not meet a lag of 5 ns to 8 ns.
     - The pull-down stage runs at about 4.2 uA at ss_hot and a fifth in the
       low range, from a reference of its own on nfet_ref; the added current
       is in the README's results (``iq_low``, ``iq_high``).
     - ``boost`` with ``lag = 1`` (``lag_down``); ``dc``.

14. The sign-off time and the bench fixes
=========================================

Sections 12.1 and 12.2 of the plan were built on the drawn regulator. Every row of
``signoff/chevlo.toml`` now simulates each block's extraction with its parallel
fingers merged, the solver and time steps of the longer benches were cut where their
figures allow, and the step and start benches read their waveforms as the review
asked. The runs are named in the README, section 10. The review's own findings on
the transient path (ER-2 to ER-4, ER-7 to ER-9 and the reviewer's ER-R2, ER-R3,
ER-R4 and ER-R6) belong to later work and have no row here yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - ER-1
     - high
     - The step bench read its second minimum after the lowest point of the
       rising step, so where the second dip is the deeper one it printed the
       third dip or the level after it (1.1614 V at ss_cold, where the
       waveform dips to 1.0730 V at 93 ns).
     - The second minimum is the lowest VOUT after the rebound that follows
       the first dip, a dip being a fall followed by a 5 mV rise
       (``benches/step_measure.py``). The row now reads 1.0633 V at tt,
       1.0730 V at ss_cold, 1.0590 V at ss_hot and 1.0529 V at ff_hot, the
       second dip the deeper one at tt, ss_cold and ff_hot, against
       1.0703 V, 1.1614 V, 1.0590 V and 1.0696 V before.
     - ``tests/test_step_measure.py`` and ``tests/test_step_decks.py``, with a
       known-answer waveform whose second dip is the deeper one; ``step`` at
       every corner (row ``step_second_min``, pending).
   * - ER-5
     - medium
     - start_trim_code read 19 at ss_cold on the 100 us ramp, because READY's
       rise fell inside one 50 ns step and the solver settled two slave
       latches wrongly.
     - The start bench takes steps of about 1 ns while READY moves between
       10 % and 90 % of VIN and about 10 ns while the bias's rdy_sense nears
       READY's trip point (``benches/ready_steps.sp``), and gives no code when
       a TRIM output ends 10 mV or more off its rail
       (``benches/trim_code.py``). The code is 16 at every corner on the 1 us
       and 100 us ramps and on the high range's 1 us ramp, and the settling
       times moved by 21 ns at most.
     - ``start`` at every corner on the 1 us and 100 us ramps (row
       ``start_trim_code``); ``tests/test_trim_code.py``; failure note "Trim
       register cells settling wrongly in a run".
   * - ER-6
     - high
     - ``.ci/run`` took 55 min 21 s on an idle machine, against the 30-minute
       aim.
     - A profile of every bench from the run folders, the merged extraction,
       the KLU solver where it is valid, coarser steps only where the
       figures allow, and the booster fit on Python floats. The whole
       circuit's configuration went from 60 min 41 s (24,681 s of runs) to
       19 min 43 s (7,540 s of runs) on an idle machine, and ``.ci/run`` on a
       clean clone of 88fb89b took 26 min 45 s.
     - The README's profiles before and after and the table of every row on
       both netlists; ``.ci/run`` on a clean clone.
   * - ER-R1
     - high
     - Magic writes a merged device with ``M=n`` alone, which ngspice takes as
       a plain multiplier, so the device gets one finger's mismatch drawn once.
     - Every merged device carries mult equal to its M
       (``layout/chevlo_merge.py``). Over 50 samples of an nfet_01v8 1/1 at
       0.6 V the four fingers spread 3.59 %, the merged device 4.11 % and
       ``M=4`` alone 9.52 %.
     - ``tests/test_merge.py``; the mismatch rows on both netlists (README,
       section 10).
   * - ER-R5
     - medium
     - A 1 ms ramp and a brown-out case at every corner on the whole circuit
       cost 15 to 45 minutes a run.
     - The bias and the register's cells run alone on a deck of their own at
       every corner in CI (``benches/brownout.sp``, rows ``reset_ramp_1ms``
       and ``brownout_code``), and the whole circuit's 1 ms ramp is the make
       target ``start-1ms``, recorded in ``benches/records/start_1ms.csv``.
       The deck gives code 16 after the 1 ms ramp at every corner. With the
       merged extraction the whole circuit's ramp took 3.5 minutes a run,
       and gave code 16 at every corner in both ranges.
     - The brown-out bench at every corner; the record of ``make start-1ms``.
   * - ER-R7
     - medium
     - A brown-out starting from code 16 reads 16 whether READY reset the
       flops or they held their state.
     - Code 5 is shifted in and latched first, the input dips for 10 us to
       0.3 V to 1.3 V and returns in 1 us, READY's time below half the input is
       printed, and the code afterwards must be 5 or 16. Dips to 0.3 V and
       0.5 V reset the register at every corner (READY low 1.5 us to
       11.8 us), and so does 0.7 V at tt; shallower dips leave code 5 with
       READY high throughout.
     - ``brownout`` at every corner and depth (row ``brownout_code``).
   * - SR-1
     - medium
     - The first brown-out runs latched codes 21, 1 and 31 for a shifted-in 5
       with READY high throughout. The register alone on an ideal supply did
       the same at ss_cold, ss_hot or ff_hot with steps of 200 ns, 5 ns and
       1 ns, under either integration method: the kit's cell netlists carry
       no junction or wiring capacitance.
     - TRIM_DATA changes a quarter period after the clock's falling edge, and
       the brown-out deck gives every node 1 fF to ground; the register then
       latched 5 at every corner. The whole-circuit benches keep their
       netlists as they are.
     - ``brownout`` at every corner; failure note "Trim register cells
       settling wrongly in a run".
   * - SR-2
     - low
     - With the merged extraction the model bench's booster fit landed on
       other parameters (the pull-up half's gain 1.65 against 0.149, for one),
       and the row model_undershoot went from 5.946 % to 5.746 %: the model's
       undershoot moved from 119.5 mV to 119.7 mV against the transistors'
       127 mV. The fit is that sensitive to its block runs.
     - None here. The model is refitted on the final circuit with the sizing
       run (ER-8).
     - ``model`` at tt (row ``model_undershoot``).

15. The transient path
======================

Sections 12.3 to 12.5 of the plan were worked on the drawn regulator. Each
finding of the review on the transient path got its bench or case, its
cause was read from saved nodes, and each fix was built on the schematic
and run at the four corners. None of the fixes is in the committed circuit:
the sink on the pull-down sense fired the half or idled, the amplifier's
reference input met its aim on the schematic but not on the extracted
netlist, both forms of input-slope feedforward broke a met row, and the
cascode Miller capacitor left line_low short. The
circuits are those of the previous record, and every figure marked
extracted comes from ``signoff run signoff/chevlo.toml`` with every block's
merged extraction, on commit 5a55215 for the reference input and on
commit 9b7eb53, whose circuits are the committed ones, otherwise. The failure notes give
every attempt with its run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - ER-2
     - high
     - The first rebound of the rising step cuts off the pull-down half's
       regulated sense, and the half is blind while VOUT falls again
       (second minimum 1.0529 V at ff_hot).
     - Not built. Four sinks on sense_down were tried on the schematic: one
       woken by the stage's load branch (it held sense_down to 28 mV to
       36 mV but outlasted the rebound, sank 65 uA from the held gate line
       with VSNS flat and set the halves ringing, step_peak 1.48 V at
       ss_hot), an nfet from sense_down into the stage's output (no better,
       because xds needs 69 mV to 93 mV more to carry 14 uA), a unit of the
       pull-up half's copy node (no effect, the pull-up sense is itself
       blind after a droop) and a half-size replica of the common-gate
       device (idled 649 nA at ff_hot, or fired at ss_cold).
     - ``boost`` with ``rebound = 1``: sense_down moves 33.6 mV to 41.5 mV
       and the common-gate device is off (schematic); failure note
       "Booster: sink on the pull-down sense node"; pending item
       ``rebound_sense`` and row ``step_second_min``.
   * - ER-R4
     - high
     - A keep-alive current or a clamp on stage_down cannot keep the
       common-gate device on through a rebound of 3.5 mV/ns.
     - The case is judged by the common-gate device's current and
       sense_down's move, as the reviewer asked. A sink that follows the
       rebound's rate from a capacitor of its own on VSNS and stops within
       a nanosecond or two of its end was not tried.
     - The same case and note.
   * - ER-3
     - high
     - After the rising step the amplifier gave 0.5 uA to 3 uA while VOUT
       sat 40 mV low, and after the release VOUT fell from 1.27 V at
       0.04 V/us.
     - Cause shown with ``step_small`` (10 mA to 10.5 mA and 50 uA to
       100 uA with the sensed currents saved): the sensed currents settle by
       the edge's end, and the slow return is the tail's Vsg step on SNST,
       which both gates of the pair take through their Cgs and which FB
       sheds only through the divider. The reference gate behind four
       25 kOhm units and 1.41 pF brought the 10 mA return from 0.617 mV to
       0.115 mV at 300 ns and step_settle at ss_hot from 46.1 mV to 32.9 mV
       on the schematic. Extracted it gave 30.6 mV, 37.3 mV, 20.3 mV and
       21.1 mV at tt, ss_cold, ss_hot and ff_hot against 16.7 mV, 22.9 mV,
       35.0 mV and 9.1 mV, and release_low 1.1608 V at ss_cold, so it was
       not kept.
     - ``step_small`` (no row); failure note "Gate line after the booster:
       the tail's charge on FB"; row ``step_settle``, pending.
   * - ER-R2
     - high
     - After a release the loop's decay C_c gm_pass / (2 C_g C_L) bounds
       the settling whatever the gate-line drive.
     - The step bench prints release_excess_mv, the output over its final
       value at the end of the falling edge. Extracted it reads 63.9 mV to
       101.9 mV over the corners at their own input (71.4 mV at ss_hot),
       against the 27 mV that step_settle's 12 mV allows at that rate. Neither the pull-up half's
       landing nor a path on VOUT was changed.
     - ``step`` at every corner; known-answer tests of the figure in
       ``tests/test_step_decks.py``; row ``step_settle``, pending with this
       bound as its analysis.
   * - ER-R3
     - high
     - A class-AB output could pass a small-signal loop break and still
       limit-cycle on 200 pF.
     - ``benches/ea_drive.sp`` sweeps the amplifier's current into the held
       gate line against 0 mV to 150 mV of output error at 50 uA: it grows
       with the error over the whole sweep and compresses a little, so the
       amplifier is not slew-limited, and no class-AB output was built.
       ``benches/release_watch.sp`` shows no cycling for 20 us after a
       release in either range at ss_hot and ff_hot (schematic).
     - Row ``drive_gain_50u`` at ss_hot, at most 8.1 uS; ``release_watch``
       (no row).
   * - ER-4
     - high
     - The input step at 1 mA in the low range leaves the band (line_low
       1.1104 V at ss_hot, extracted), because the Miller capacitor's
       C_c dVIN/dt comes from an error at FB.
     - Not built. The class-AB copy of a MIM's current onto the gate line
       met the line step on the schematic, and its rest residue put all 30
       samples over boost_idle_mc's 10 nA at ff_hot. A MIM of 3.78 pF from
       VIN onto the folding node fold_b, carried to the gate line by the
       cascode, met line_low and line_high at tt, ss_cold and ff_hot on the
       schematic and came 0.6 mV short at ss_hot, but only with 1.8 uA more
       in each folding branch, which broke vout_high_mc (1.2539 V over 30
       samples) and ea_gain (59.20 dB at ss_cold, extracted). Without that
       current the step from 50 uA undershot by 172 mV at tt. The plan's
       second choice, a cascode Miller capacitor onto fold_b, was unstable
       at 1 mA and 10 mA with all of C_c there, and with half of it there
       and the pull-down output at x3 it met the loop and the step at tt
       and ss_hot and left line_low at 1.1579 V and 1.1473 V (schematic).
     - Failure note "Line step: the input's slope fed forward"; rows
       ``line_low`` and ``line_high``, pending.
   * - ER-9
     - medium
     - vout_low_mc had 2.7 mV of margin, so an offset added to the low
       range's gate line could break it.
     - The committed circuit is unchanged, and vout_low_mc is 1.1665 V
       (extracted). The feedforward that was dropped would have held it
       (1.1651 V on the schematic) and broken vout_high_mc instead.
     - ``dc`` over 30 samples (rows ``vout_low_mc``, ``vout_high_mc``).
   * - ER-R6
     - medium
     - A change that adds devices draws another sample set, whose 3-sigma
       figure moves by about 1.9 mV from the draw alone.
     - The MIM onto fold_b was judged on paired dc runs of 30 samples, the
       same netlist and seed, its plate on fold_b and on VSS: per sample it
       moved vout_min_v by -0.16 mV to +0.01 mV and vout_max_v by 0 mV to
       +0.34 mV, so its own residue is nil and the offset came from the
       added branch current. The reference input's new devices drew a set
       in which sample 11 of 30 gave loop_sign_mc 179.97 degrees at tt.
     - The two paired runs (failure note on the feedforward); the failure
       note on the gate line's return.
   * - SR-3
     - medium
     - The line step at 50 uA in the high range, which no locked row
       covers, lifts the output to 1.364 V to 1.396 V (extracted) while
       the input rises, because the widest pass array and the lightest load
       leave the gate line furthest behind VIN.
     - None in the circuit. A row of the project's own now prints it.
     - Row ``line_light_high``, pending.


16. The model's fits and the turning sequencer
==============================================

Sections 13.1 and 13.2 of the plan were built on the drawn regulator. Every
figure marked extracted comes from ``signoff run signoff/chevlo.toml`` on
commit 724151d with every block's merged extraction (the pass array redrawn
for the turning sequencer), and every model figure from that run's model
bench at tt. The failure notes give every attempt that was not kept, with
its run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - TP-1
     - high
     - On another machine's model card the logic deck's operating point met
       'singular matrix: check node vin', which gmin stepping recovered and
       the bench refused, so logic_bench gave no value.
     - The model's inner nodes are held between soft rails (1 mS beyond a
       15 mV knee, 0.3 V outside the supply, 1 V either side for the sense
       and diode nodes), so every internal node has a DC path; the logic deck starts from a supply at 0 V that ramps to
       the corner's in 1 us with the load ramped after it, with no nodeset;
       the bench refuses gmin and source stepping in the log beside the
       refusal of 'singular matrix', which stays. Failure notes "Logic
       testbench's operating point by gmin stepping" and "Model card that
       moved with the machine's rounding".
     - Row ``logic_bench``: 0 failures at tt (extracted run above);
       ``tests/test_model_card.py`` runs the logic deck's operating point
       on the run's card and on both perturbed cards and fails on any
       stepping; ``.ci/run`` on a clean clone (README, section 10).
   * - TP-2
     - medium
     - The booster and hold fits stopped at 300 and 100 evaluations while
       still moving, so another machine's rounding gave another card and
       model_undershoot 0.94 % against 5.06 %; the model's release
       overshoot was printed nowhere.
     - The booster, hold and sink responses are integrated by a fixed-step
       second-order Rosenbrock rule on a uniform grid, so the residual is
       smooth in the parameters; every fit ends on least-squares' own
       tolerance (1e-12) and a fit that reaches its count unconverged is an
       error. In the run above the booster fits converged in 48 to 60
       evaluations, the hold fits in 40 to 55, the sink fits in 22 and 29 of
       200, the pass array in 17 and 18 of 1000 and the amplifier, divider
       and gate-capacitance fits in 8 to 26 of 400. The model bench at the
       four corners then needed 146 booster and 92 hold evaluations at
       ss_cold against counts of 300 and 100, which are now 1000 and 400.
       It then refused ss_hot (a hold fit unconverged at 400) and ff_hot (a
       low-range booster fit unconverged at 1000). The low range's booster
       fit now works in ln Ko, whose bound it creeps towards, and the hold
       fit in ln Ch, ln Kh and ln Kc with its second start at 80 fF, and on
       81f5e8b every fit converged at all four corners (booster 25 to 145
       of 1000, hold 25 to 127 of 400, sink 17 to 41 of 200). The
       model bench prints the release overshoot of the model and of the
       transistors with its error: 136.72 mV against 97.93 mV, 39.6 %,
       where model_undershoot is 5.99 % (118.0 mV against 125.5 mV). No row
       holds the release error.
     - ``tests/test_model_card.py`` on the block runs of
       ``tests/cases/model_fit``: inputs perturbed by one part in 10^9 move
       no fitted parameter by more than 10^-3 (largest move 1.2e-4, the
       booster's hi_d_cd); row ``model_undershoot``; the datasheet's model
       table with its release column (``make model-agreement`` on cf838d6:
       release error 39.6 % at tt and 54.7 % at ss_cold, ss_hot and
       ff_hot marked as refused; on 81f5e8b undershoot error 6.0 %, 14.7 %,
       0.6 % and 9.9 % and release error 39.6 %, 54.7 %, 80.3 % and 66.8 %
       at tt, ss_cold, ss_hot and ff_hot).
   * - TP-3
     - high
     - RANGE lowered 5 us after it rose: TAILHI fell with RANGE while
       segments 1 to 3 were closed, each release dipped VOUT by about 30 mV,
       and TAILHI pulsed high again when the chain's late edge reached the
       last step.
     - Step k follows step k-1 while RANGE is high and step k+1 while it
       is low: the ramp's gate is ABOVE or (RANGE and BELOW), an AOI21
       inside the starved pair, so a RANGE edge turns the ramp round where
       it stands, and the segments close 1 to 7 and open 7 to 1. The skew
       ramp moves only while RANGE agrees with the step's early output,
       and TAILHI is held by segment 1's release output, which rises before
       segment 1 can close and falls one skew ramp after its pull-up
       returns, so the tail stays on while any switch is closed. The
       switch's closing edges are starved (about 0.1 uA into each half's
       gate) and move only while RANGE is high, so a switch turned back in
       mid-close holds where it stands.
       ``benches/range_turn.sp`` turns RANGE back 0.99 T, 4.9 T and 6.2 T
       after each edge (T one step of the corner's sequence), rising and
       falling, at 50 uA and 1 mA. Attempts not kept: failure notes
       "Turning sequencer: a switch closed after the turn", "Turning
       sequencer: pull-up stack on the ramp", "Turning sequencer: tail held
       by segment 1's late edge", "Drawn turning step: the skew bus beside
       early", "Starved close with RANGE on CLOSEB alone" and "Pull-up
       held off after the switch opens".
     - Rows ``range_turn_glitch`` (worst case at each corner: tt 39.1 mV,
       1 mA, rising turned at 6.2 T; ss_cold 34.3 mV, 1 mA, falling at
       6.2 T; ss_hot 31.9 mV, 50 uA, rising at 6.2 T; ff_hot 43.8 mV,
       1 mA, falling at 0.99 T), ``range_turn_tail`` 0 ns,
       ``range_turn_pulses`` 0 and ``range_turn_against`` 0 at every
       corner and load, and ``range_turn_end`` 15.64 us at most (ss_cold);
       ``range_up_time`` 17.79 us and ``range_down_time`` 18.33 us at
       ss_cold (9.20 us to 17.79 us and 9.34 us to 18.33 us over the
       corners), all extracted.
   * - TP-R2
     - high
     - A complete rise at 1 mA already leaves the 3 % band at ss_cold
       (1.1458 V, schematic), so a band on the reversal would be missed
       with no reversal at all.
     - The reversal is judged by its excursion from the level settled in
       the 4 us before its first edge, against range_glitch's 50 mV, with
       TAILHI high whenever a switch is above a tenth of the input. The
       README's port section and the datasheet say that after a turn the
       load stays inside the overlap until t_RANGE after the last RANGE
       edge.
     - Rows ``range_turn_glitch`` and ``range_turn_tail`` as above; row
       ``range_glitch`` 40.7 mV at its worst (ss_hot; 27.7 mV to 40.7 mV
       over the corners, extracted).
   * - SO-1
     - high
     - In the sign-off run before the redraw, one sample of 30 at tt held
       VOUT at 1.55 V to 1.70 V after the dc bench's 100 ns step to 10 mA
       (vout_high_mc 1.4755 V): the pull-down half, which fires on the
       output's slope alone, fires again on the output's own fall at
       3 V/us to 5 V/us while VOUT is above its band, every 55 ns to 60 ns.
     - None in the circuit. On the redrawn array the sign-off's draw and
       seed 2 cycle in no sample of 30 and seed 3 in one (sample 30015,
       1.6721 V). A larger dead zone or a x4 output took that sample's
       cycle out, but a kick of 3 mA for 100 ns into VOUT at 10 mA started
       the cycle with the x4 output, so the cycle is a second stable state
       and neither change was kept. A hold of the pull-down half on the
       output's level is not built.
     - ``dc`` over 30 samples at tt (row ``vout_high_mc``, met at
       1.2122 V on the sign-off's draw); failure note "Booster halves
       cycling after the dc bench's 10 mA step"; pending item
       ``booster_cycle``.
   * - SO-2
     - medium
     - ``.ci/run`` on a clean clone of d421bd8 took 37 min 56 s on an idle
       machine against the 30-minute budget of section 13.6, with the
       cores busy 7.6 of 8 on average.
     - The drawn blocks' configurations run one after another on two cores
       beside the whole circuit on every core, in place of every
       configuration at once, and range_turn's first window opens at
       30 us. The loop decks write the operating point that their first ac
       run keeps in place of an op, and the model bench's amplifier and
       pass-array sweeps run as transient staircases, one run a row, since
       the sign-off's hsa mode solves every point of a dc sweep from the
       start. A coarser range_turn step, with and without a tighter
       truncation test, and source stepping alone in the loop decks were
       tried and not kept.
     - ``.ci/run`` on clean clones: 31 min 11 s on 783a361 and 35 min 41 s
       on e349a30, then 29 min 2 s on 4c25627 with 210 min of user CPU
       time, exit 0, the same SIGNOFF lines as before; failure note
       "Sign-off over its 30 minutes with the turning sequencer". The
       next clean clone, of 0c30fcc, took 32 min 14 s (pending item
       ``ci_time``).
   * - SO-3
     - medium
     - With its step T fixed 0.7 % short (1.82504 us against the 1.84333 us
       that its timing run reads, tt, 1 mA, 10 ns steps), range_turn turned
       segment 1 back at 0.882 V on its CLOSE and held it there for 1.0 us;
       the opening edge's kick then took CLOSE to 0.951 V for about 10 ns,
       which the row counts as a switch closed against RANGE.
     - None in the circuit. The hold in mid-close is the design's own, and
       the output's excursion (22.9 mV) is the bench's own turn's (22.8 mV).
       A hold that never rests near the threshold is not built.
     - Failure note "Turning sequencer: a held switch read as closed after
       the turn"; pending item ``turn_held_close``; row
       ``range_turn_against`` (0 at the bench's own turns, where CLOSE is
       held near 0.94 V).

17. Conditions of use
=====================

Two conditions that the rows of section 4 depend on were given nowhere in the
datasheet. No circuit changed. The datasheet and the README now state both,
and the failure note "Reference source and load edge" gives the cause of each.
Neither condition has a bench of its own in the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - CU-1
     - medium
     - Every bench that drives VREF does so through 1 kOhm, and no document
       bounded the reference's source impedance. In a load step the input pair's gate
       capacitance couples the tail node's move onto VREF. With a 10 kOhm
       source, an ordinary RC-filtered reference, the output stays below
       1.164 V for part of a microsecond after the 10 mA to 50 uA release at
       ss_cold, so release_low fails there.
     - The datasheet's operating conditions give VREF a source impedance
       of at most 1 kOhm, and its port table and the README's give VREF as
       "0.6 V, MOS gate, from at most 1 kOhm". A sentence under the
       conditions table says that the figures of section 4 are taken through
       1 kOhm and that release_low fails at ss_cold from 10 kOhm.
     - Datasheet sections 2 and 3, README section 1. Row ``release_low``
       at 1 kOhm. No bench runs another source impedance.
   * - CU-2
     - medium
     - The undershoot rows name a 100 ns edge, and a slower edge is harsher.
       The booster answers VOUT's slope, so a slow ramp is left to the
       amplifier, which slews the gate line from its light-load level. A
       50 uA to 10 mA step with an edge of 30 ns, 1 us or 3 us undershoots by
       more than 150 mV at every sign-off corner, and one of 300 ns does so
       at tt and ff_hot.
     - None in the circuit, because the specification bounds the 100 ns
       edge only. The datasheet's operating conditions give the load step's
       edge for the undershoot rows as 100 ns, and its known limitations
       state how the other edges fare.
     - Datasheet sections 3 and 9. Rows ``undershoot``,
       ``undershoot_corners``, ``undershoot_top`` and ``pulse_undershoot``
       at 100 ns. No bench runs another edge.
