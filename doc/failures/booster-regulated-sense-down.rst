===================================================
Booster: regulated sense node of the pull-down half
===================================================

Symptom
=======

The pull-down half's sense node was a 4 uA pfet diode from VIN behind the
2.5 pF sense capacitor. On a droop ramp of 0.2 mV/ns the node took 31.2 ns
to 41.3 ns to reach 63 % of its move (schematic, ss_hot slowest), so the
half fired on the droop rather than on its rate and stopped while the load
still rose. A 0.35 V/us rise of the input lifted its copy node from
0.034 V to 0.59 V in the low range at tt and sank 2.8 uA from the held gate
line (schematic, 1.6 V to 1.95 V), since the node hung from VIN.

The half was rebuilt with a common-gate nfet between the sense node and an
lvt diode, and an inverting stage from the sense node onto that device's
gate. With the sized x14 output, the rising step at ss_hot then fell by
266.3 mV and peaked at 1.490 V (138.5 mV and 1.2046 V with the old half,
schematic).

Attempts
========

Every row is one change on top of the row before it, unless it says
otherwise. All figures are schematic runs. The step rows are those at a
1.6 V input, and the boost bench, the dc bench and the scratch decks run
each corner at its own input (1.8 V at tt, 1.95 V at ff_hot, 1.6 V at
ss_cold and ss_hot). Lag and overshoot come from a scratch deck
with the boost bench's setup (gate line held at 0.9 V, VOUT at 1.2 V) in
which VSNS falls from 1.2 V at 0.2 mV/ns in the high range and 0.04 mV/ns
in the low range. The lag is the time to 63.2 % of the diode node's move at
600 ns (3 us in the low range), and the overshoot is the largest excursion
past that move.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - Common-gate nfet_01v8 of 5 um by 0.5 um, an nfet_01v8 stage of 6 um
       by 0.5 um fed from pfet_ref, a load of two stacked nfet diodes that
       copy the stage input and the common-gate device, and the diode and
       its 2x copy as pfet_01v8_lvt of 20 um and 40 um by 0.5 um
     - 19.9 uA into the gate line at rest, ss_hot: the copy carried 12.8 uA
       against 4.5 uA in the diode; stage output at 1.47 V at ss_cold
     - the lvt copy at L = 0.5 um gains 43 % from its higher drain voltage,
       and the stack left the stage's source 0.13 V
   * - Common-gate device, stage input and load as nfet_01v8_lvt; diode and
       copy at L = 1 um
     - stage output 1.23 V at ss_cold; copy 2.42 times the diode at ss_cold
       and 2.38 times at ss_hot, copy node at rest 0.108 V and 0.19 V
     - the stack fits, and the copy still outruns the dead zone
   * - Diode and copy at L = 2 um, 10 um and 20 um wide
     - copy ratio 2.11 at ss_cold and 2.14 at ff_hot; diode node lag
       11.8 ns at ss_hot with the sense node at 3.3 ns; 11.3 ns at 4 um and
       11.0 ns at 6 um
     - the diode node's own pole sets the lag at this length, and the width
       does not move it
   * - Diode and copy at L = 1 um, 8 um and 16 um wide
     - copy ratio 2.27 to 2.36 over the four corners; lag 8.3 ns at ss_hot
     - the gain from the drain voltage is nearly the same at every corner
   * - Five diode fingers against nine copy fingers, all 2 um by 1 um
       (kept)
     - copy ratio 2.07 at ss_cold, 2.06 at ss_hot, 2.19 at ff_hot (2.10
       and 2.18 with the old pfet_01v8 pair); copy node at rest 0.063 V to
       0.133 V; lag 8.5 ns at ss_hot
     - the old copy's ratio, and with it the dead zone, holds
   * - Stage source as four fingers of 2 um by 1 um, like pfet_ref's diode
     - 4.23 uA at ss_hot against 3.34 uA; lag 7.9 ns; boost_delay 10.43 ns
       to 11.26 ns; boost_idle 164.5 nA at ss_cold in the low range
     - pfet_ref falls on 0.15 uA into its 1.8 pF and is still settling
       20 us after the supply ramp at ss_cold in the low range, so the
       stage had no bias until then and the half fired when it came
   * - The stage's own reference, one nfet unit on nfet_ref into a pfet
       diode (kept)
     - boost_idle at most 0.49 nA (ff_hot); boost_delay 10.35 ns to
       11.23 ns; diode node overshoot 16.6 % at ss_hot and 19.0 % at tt and
       ss_cold
     - nfet_ref rose by 0.33 mV within 20 ns of the ramp's start at tt, as
       the copy node rose, and the stage's bias followed it at once
   * - MOS capacitor on the stage reference, 4 um by 4 um or 8 um by 8 um
       (the larger kept)
     - diode node overshoot 12.8 % and 9.5 % at ss_hot; sense node
       overshoot 22.7 %
     - the stage's gain, about 7 by the gm of its devices, rings the sense
       node
   * - Wider load diodes, 3 um and 2 um, 2.5 um and 1.6 um, or 2.75 um and
       1.8 um (the last kept)
     - sense node overshoot at ss_hot 4.3 %, 8.6 % and 6.2 %; lag 9.30 ns,
       8.51 ns and 8.93 ns
     - a gain of 4.7 at ss_hot by the gm of the devices, and 6 % of
       overshoot is a damping near 0.65
   * - 30 mismatch samples at tt with the x14 output and the narrower load
     - boost_idle_mc 4.59 nA (sample 22), sink_idle_mc 0.076 nA
     - the lvt pair and the unchanged dead zone stay inside 10 nA
   * - Whole regulator, rising step at ss_hot, x14 output
     - undershoot 266.3 mV, step_peak 1.490 V, second minimum 1.063 V
     - the two halves fire in turn about every 30 ns, growing through the
       ramp
   * - The same with the output at x10 or x7 (scratch netlists)
     - x10: the turns still grow through the ramp; x7: first dip 1.106 V,
       and VOUT at 1.290 V, 1.352 V and 1.287 V 500 ns, 700 ns and 900 ns
       after the edge, with both halves still firing at a steady 10 mA
     - x7 holds a limit cycle between the halves at a constant load
   * - Output at x5 (kept)
     - undershoot 116.4 mV at ss_hot, 113.7 mV at tt, 107.9 mV at ss_cold,
       114.1 mV at ff_hot; step_peak at most 1.1987 V; second minimum
       1.0896 V, 1.1492 V, 1.1598 V and 1.0874 V; boost_delay 14.65 ns to
       14.98 ns; pulse_undershoot 116.4 mV at ss_hot and 113.7 mV at tt
     - no ringing between the halves; VOUT stays 75 mV to 100 mV low
       through the ramp while the half tracks it
   * - The old half in the same step bench, for reference
     - undershoot 138.5 mV at ss_hot, 120.0 mV at tt, 107.4 mV at ss_cold,
       126.6 mV at ff_hot; second minimum 1.1091 V, 1.1037 V, 1.1024 V and
       1.1104 V; release_overshoot 92.4 mV, 84.9 mV, 76.7 mV and 115.2 mV
     - x5 takes 6 mV to 22 mV off the undershoot at tt and the hot corners
       and leaves ss_cold where it was; the second minimum moves both ways
   * - Release with x5, 10 mA to 50 uA
     - release_overshoot 98.6 mV at ss_hot, 87.0 mV at tt, 77.1 mV at
       ss_cold, 134.6 mV at ff_hot; at ff_hot and 1.95 V the copy node
       reached 0.44 V and 0.69 V 40 ns and 100 ns after the fall
     - the pull-down half fires on the dips of VOUT's ringing during the
       release, holds the pull-up half off and empties the output sink
   * - 30 mismatch samples at tt with x5
     - boost_idle_mc 1.56 nA (sample 22), sink_idle_mc 0.076 nA,
       boost_delay 12.41 ns to 17.22 ns
     - the idle current keeps a wide margin
   * - Start from a dead supply at tt: the start bench (low range, 5 uA,
       1 us and 100 us ramps), and a scratch copy of it with RANGE rising
       with the input and 50 uA of load
     - settle_us 9.30 and 0 in the low range, 6.64 at a 1 us ramp in the
       high range; start_code 16 in all three
     - the stage and its reference come up with the booster's bias in
       either range
   * - Input rising from 1.6 V to 1.95 V in 1 us and back, VSNS and VOUT
       held, both ranges, every corner (scratch)
     - copy node up by 17 mV at most, at most 31 nA on the gate line, sense
       node moved by at most 14 mV
     - the sense node sits a gate voltage above VSS, and the input's slope
       does not fire the half

With every block extracted (``signoff sim`` of ``signoff/chevlo.toml``,
step bench, x5 output, the pull-up half and output sink as before), the
release at ff_hot failed where the schematic had held. After the 10 mA to
50 uA edge VOUT peaked and then fell at about 0.1 mV/ns for 900 ns, past its
level, because the fast half fired on that fall and held the pull-up half
off. The dead-zone sink xd3 was then raised.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - dead zone 10.2 uA (xd3 9 um), extracted
     - ff_hot: release_overshoot 161.7 mV, release_low 1.1461 V, undershoot
       128.4 mV, step_settle 76.8 mV; ss_hot: undershoot 135.2 mV
     - the half's slope threshold, about 0.44 mV/ns, lies under the
       output's fall after the release peak
   * - 12.0 uA (xd3 10.8 um)
     - ff_hot: release_overshoot 112.8 mV, release_low 1.1905 V, undershoot
       145.5 mV; at 1.95 V release_overshoot 117.8 mV, release_low 1.1892 V,
       step_settle 9.1 mV; ss_hot: undershoot 143.3 mV, step_settle 35.2 mV
     - the release holds at both inputs, with 4.5 mV left on the undershoot
       at ff_hot
   * - 13.8 uA (xd3 12.6 um)
     - ff_hot: undershoot 165.5 mV, release_overshoot 101.9 mV
     - the threshold now costs the rising step
   * - 11.1 uA (xd3 9.9 um)
     - ff_hot: undershoot 136.6 mV, release_overshoot 122.8 mV, release_low
       1.1874 V; at 1.95 V release_overshoot 161.3 mV, release_low 1.1453 V,
       step_settle 52.8 mV; ss_hot: undershoot 138.8 mV, release_overshoot
       94.4 mV, step_settle 34.1 mV
     - the rows of the release, run at 1.6 V, held, but at the corner's own
       1.95 V the output still fell out of its band after the release
   * - 12.0 uA (xd3 10.8 um), kept
     - the sign-off run named in the README
     - the release holds at both inputs

Cause
=====

Three things stood in the way of the regulated sense. The lvt pfet's
current rises steeply with its drain voltage at short length, so a copy
whose drain sits near VSS outran the diode at 2x and ate the dead zone,
while at L = 2 um the diode node's own pole took 11 ns. pfet_ref starts late
in the low range at ss_cold, so a stage biased from it left the sense node
at VSS. The copy node's rise couples into nfet_ref, so a stage reference
without capacitance moved with every firing.

The fast sense also makes the half's dead zone a slope threshold at every
frequency. By hand, VOUT ringing at 30 MHz passes the pull-down half's
0.44 mV/ns threshold once it reaches about 2 mV, where the old diode fired
only on about 35 mV of droop. The loop from VOUT through a half, the gate
line and the pass array back to VOUT keeps about 10 ns to 15 ns of lag (by
hand, sense node, copy node and gate line), and at the x14 output its gain
at the frequency where that lag turns it round is far above one. Each
half's answer then overshot and fired the other half once the hold-off
ended.

Fix
===

The committed pull-down half has a common-gate nfet_01v8_lvt between the
sense node and an lvt diode of five fingers, a copy of nine fingers, an
nfet_01v8_lvt stage on the sense node with a replica load, its own
reference from nfet_ref behind a MOS capacitor, and an x5 output. At 1.6 V
and ss_cold the common-gate device keeps 0.31 V across it in the high range
and 0.47 V in the low range, and the stage's source keeps 0.36 V. On the
schematic the diode node's lag is 7.1 ns to 8.9 ns in the high range
(8.9 ns at ss_hot) and 27 ns to 35 ns in the low range, with at most 8.7 %
of overshoot. The sense node's own move, about 1 mV, drifts by up to 29 %
of itself over the next microsecond in the low range while nfet_ref and
pfet_ref settle. The undershoot is 108 mV to 116 mV at every corner. The
stage and its reference add 4.4 uA to iq_high and 1.06 uA to iq_low at tt.

The same fast sense fires the half on the ringing of a release, which
costs 19.4 mV of release_overshoot at ff_hot (134.6 mV against 115.2 mV).
With every block extracted the release at ff_hot then failed, and the
dead zone went from 10.2 uA to 12 uA (the table above). The x5 output is
not the count of the recorded sizing run (x14), so the test that the
netlists hold the run's sizes is a listed miss until the run is repeated
with this half (pending row sizing_rerun). step_second_min stays missed (1.087 V to
1.160 V), because a slope sense with a dead zone must see VOUT falling to
hold the gate line's ramp. The output count trades boost_delay (14.65 ns
to 14.98 ns against the 12 ns aim) against the ringing between the halves,
and that trade stays open, since the pull-up half keeps its diode sense
(the pull-up half's failure note).
