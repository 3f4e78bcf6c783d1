=====================================================
Booster: low-range step after the pull-down dead zone
=====================================================

Symptom
=======

The low-range load step (5 uA to 1 mA and back in 1 us into 200 pF, 1.6 V
input) missed two rows with every block's merged extraction. The figures of
the committed booster are given in the table below (``signoff sim`` of the
``low_step`` bench, extracted).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Droop (mV)
     - Overshoot (mV)
     - Back in band (us)
   * - tt
     - 148.7
     - 120.6
     - 3.29
   * - ss_cold
     - 142.2
     - 99.5
     - 2.37
   * - ss_hot
     - 162.1
     - 136.2
     - 4.39
   * - ff_hot
     - 160.3
     - 153.4
     - 7.665

low_step allows 150 mV and low_step_settle 5 us. Both rows were met before
the pull-down half's dead zone went from 10.2 uA to 12 uA and the pull-up
half's low-range dead zone took 1 uA from EN.

Cause
=====

The pull-down dead zone scales with nfet_ref except for its fixed share, so
the change to 12 uA also took the low range from 3.0 uA to 3.4 uA against
the copy's 1.6 uA idle. The half's slope threshold rose with it, and the
droop with the threshold.

The release was read on the waveform at ff_hot (extracted, inner nodes
saved, the same figures as the bench printed), where the load falls from
26 us to 27 us. For the first 0.8 us of the edge the amplifier alone lifts
the gate line, and VOUT climbs 60 mV. The pull-up half fires only as the
edge ends (copy_up below 1.3 V at 27.0 us), and the gate line's bound stops
it about 120 ns later (allow falls at 27.1 us). VOUT peaks at 1.331 V at
27.7 us, falls back on its light load at about 30 mV/us, is inside the band
at 31 us and dips to 1.1637 V at 34.5 us while the amplifier brings the gate
line back down. The low-range sense diode of the pull-up half carries
0.8 uA, about 17 uS at ss_hot by hand, so the sense lags about 250 ns behind
its 4.4 pF. Its dead zone lies 1.4 uA above the copy's idle by the sizes,
and less at ff_hot, where the copy's higher drain voltage adds to its
current. The output sink stays off throughout (sink_drive at most 0.02 V),
because its 1 uA offset is more than one output unit carries in so short a
firing.

Attempts
========

Every row is one change on top of the row before it, unless it says
otherwise. Scratch runs are the merged extraction of the committed booster
edited by hand, run with the sign-off's own ngspice start-up file. Redrawn
runs are ``signoff sim`` of ``signoff/chevlo.toml`` with the booster drawn
and extracted again. Step figures are undershoot, release_overshoot,
release_low and the settling error at a 1.6 V input unless a corner's own
input is named. The committed booster gives 125.0 mV, 79.4 mV, 1.1760 V and
22.3 mV at ss_cold (scratch, unedited), 147.5 mV, 92.6 mV, 1.1914 V and
34.6 mV at ss_hot, 145.3 mV, 112.8 mV, 1.1905 V and 16.8 mV at ff_hot, and
141.4 mV, 116.5 mV, 1.1899 V and 8.4 mV at ff_hot and 1.95 V.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - Low-range share of the pull-down dead zone apart from the high
       range's: 1.8 um of xd3 on a finger of its own, its source switched by
       EN, 3.0 uA in the low range (scratch)
     - ff_hot at 1.95 V: undershoot 139.1 mV, release_overshoot 119.9 mV,
       release_low 1.1887 V, settling error 9.5 mV
     - the narrow finger carries less than its width's share, so the high
       range's dead zone fell and the release moved towards the failure
       seen at 11.1 uA, not kept
   * - Instead 0.36 uA of the fixed share behind the switch (xd3f 4.2 um,
       xd3h 1.8 um on fixed_ref), xd3 unchanged (scratch)
     - low_step droop 127.2 mV, 138.1 mV and 133.8 mV at tt, ss_hot and
       ff_hot, with 153.4 mV of overshoot and 7.66 us at ff_hot, step at
       ss_cold 121.9 mV, 79.3 mV, 1.1761 V and 22.2 mV, settling error
       34.6 mV at ss_hot, 17.4 mV at ff_hot and 8.9 mV at ff_hot and 1.95 V
     - the droop is met, the high range's release moves by less than 1 mV
       and its undershoot falls by up to 3 mV, and the release at ff_hot now
       sets both rows
   * - Output sink offset 0.2 uA in the low range, four of its five
       fixed_ref units behind a switch on EN (scratch)
     - ff_hot: overshoot 154.9 mV, back in band after 7.83 us, sink_drive
       at most 0.09 V
     - the half fires for about 100 ns before the bound stops it, too short
       to lift the sink's diode node, not kept
   * - On the second row: a second xu2 on sense_up in the low range, its
       source switched to VSS, and 2 uA more dead zone (xu3l, 20 um on
       pfet_ref) through xu3s (scratch)
     - ff_hot: overshoot 115.3 mV, back in band after 3.22 us, and in the
       high-range step at ss_cold release_low 1.1400 V and a settling error
       of 58.1 mV
     - the second copy's 40 um of drain on copy_up, with its source left
       floating, breaks the high range's release, not kept
   * - The second copy's drain joined to copy_up through a pfet switch on
       EN, its source on VSS (scratch)
     - ff_hot: overshoot 114.3 mV and 3.21 us, and with the pull-up change
       alone a settling error of 12.7 mV at ff_hot and 1.95 V
     - with its drain at VSS the second copy's channel still loads sense_up
       in the high range, not kept
   * - A switch at its source as well, xu2f on low_range (scratch)
     - low_step 148.5 mV and 4.22 us at tt (overshoot), 125.0 mV and
       3.73 us at ss_cold, 138.0 mV and 4.20 us at ss_hot, 133.7 mV and
       3.22 us at ff_hot, and with the pull-up change alone 8.6 mV at
       ff_hot and 1.95 V
     - the pfet switch starts to open once copy_up falls below about 1 V,
       and the added dead zone on low_fixed then outweighs the copy, so the
       half fires weaker at tt and ss_cold than before, not kept
   * - xu3l moved onto the second copy's drain (copy_low), so that the
       copy and its own dead zone reach copy_up together (scratch)
     - low_step 127.1 mV and 3.28 us at tt, 119.1 mV and 2.32 us at
       ss_cold, 138.0 mV and 4.03 us at ss_hot, 133.7 mV and 3.20 us at
       ff_hot, step at ss_cold 121.9 mV, 80.4 mV, 1.1741 V and 24.1 mV
       (1.1740 V with the pull-up change alone and 1.1746 V with the pair
       cut from copy_up), and over 30 samples of the boost bench at tt,
       against the same draws with the new devices tied off, a largest
       low-range idle of 0.214 nA against 0.220 nA
     - both rows are met and the idle over mismatch does not move, but the
       pair's gate on sense_up costs the release at ss_cold about 2 mV even
       with the pair cut off
   * - The pair's gate switched: xu2g from sense_up in the low range, xu2d
       to VSS in the high range (redrawn)
     - low_step 126.9 mV and 3.32 us at tt, 118.8 mV and 2.37 us at
       ss_cold, 138.0 mV and 3.97 us at ss_hot, 133.7 mV and 3.17 us at
       ff_hot, step at ss_cold 120.4 mV, 80.0 mV, 1.1735 V and 24.7 mV, at
       ss_hot 147.3 mV, 92.7 mV, 1.1914 V and 34.6 mV, at ff_hot 145.5 mV,
       113.0 mV, 1.1905 V and 16.3 mV, at ff_hot and 1.95 V 141.6 mV,
       118.3 mV, 1.1887 V and 9.5 mV, boost_idle_mc 0.95 nA, sink_idle_mc
       0.075 nA, iq_low 18.5 uA (17.0 uA before), range_glitch 35.0 mV at
       tt (36.0 mV) and 28.2 mV at ss_cold (27.7 mV)
     - both rows are met with the booster drawn. The switched gate alone
       gave 1.1755 V at ss_cold on the scratch netlist, and the redrawn
       wiring (3 fF to 4 fF more on copy_up, sense_up and the gate line)
       takes release_low to 1.1735 V
   * - xu2s at 1 um, placed beside xu3l (redrawn)
     - ss_cold: release_low 1.1703 V, settling error 27.9 mV
     - the high range's release at ss_cold moves by 3 mV with the booster's
       wiring alone, not kept

Outcome
=======

The committed booster is unchanged. The second-to-last row meets low_step
(137.97 mV at ss_hot) and low_step_settle (3.97 us at ss_hot) at every corner
with the booster drawn and extracted, but guard rows lose a little.
release_low at ss_cold falls from 1.1760 V to 1.1735 V, release_overshoot at
ff_hot rises from 112.8 mV to 113.0 mV, step_settle at ss_hot from 34.57 mV
to 34.59 mV and iq_low from 17.0 uA to 18.5 uA at tt. loop_sign_mc was not
run on it. The circuit is kept in the project's history (commit 3a1765b),
one commit before this note.

The high range's release at ss_cold moved by 0.5 mV to 3 mV with a few
femtofarads more on copy_up and sense_up, so that corner has less margin
against the booster's wiring than its 12 mV to the row suggests. The same scratch runs show the boost_idle_mc margin in the
high range to rest on the draw. Over 30 samples of the committed booster,
with the new instances tied off so that the draw shifts, one sample idled at
28.6 nA in the high range against 10 nA (sample 11), where the sign-off's
draw gives 0.55 nA at most.
