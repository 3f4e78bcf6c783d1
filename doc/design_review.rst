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

3. Findings not yet closed
==========================

Two fixes do not yet reach their figure on the schematic. The booster of DR-5
leaves 175.9 mV of undershoot at ss_cold against 150 mV, and the row stays on
the pending list (``doc/failures/booster-turn-on-delay.rst``). The start-up of
DR-8 regulates from 1.47 V at ss_cold rather than 1.45 V, although the
startup row itself is met at every corner
(``doc/failures/start-up-threshold.rst``). Both figures come from the
sign-off run of the schematic.
