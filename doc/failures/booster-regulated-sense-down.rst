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

Lag and overshoot of the drawn half
===================================

Symptom
-------

With the booster extracted (``signoff run`` of ``signoff/chevlo_comp.toml``)
the diode node of the half took 8.30 ns to 10.67 ns to reach 63.2 % of its
move (10.67 ns at ss_hot, 10 ns allowed) and overshot it by 9.06 % to
10.01 % (10.01 % at tt in the low range, 10 % allowed). The boost bench
reads the figures below on the schematic and on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - lag_down, schematic
     - ring high / low, schematic
     - lag_down, extracted
     - ring high / low, extracted
   * - tt
     - 7.34 ns
     - 5.28 % / 4.95 %
     - 8.79 ns
     - 8.79 % / 10.01 %
   * - ss_cold
     - 7.55 ns
     - 4.58 % / 4.49 %
     - 9.19 ns
     - 9.06 % (larger range)
   * - ss_hot
     - 8.87 ns
     - 4.41 % / 4.19 %
     - 10.67 ns
     - 9.13 % (larger range)
   * - ff_hot
     - 7.03 ns
     - 5.88 % / 5.28 %
     - 8.30 ns
     - 9.99 % (larger range)

On the schematic boost_delay was 15.53 ns to 16.05 ns, boost_idle at most
1.65 nA (ff_hot) and sink_idle at most 0.55 nA. The diode node's waveform at
tt on the schematic, high range, does not ring. It peaks at 1.052 of its move
19 ns after the ramp starts and then falls back over about 200 ns, while
nfet_ref, which rose by 0.17 mV as copy_down rose by 13.6 mV, settles. The
extracted node peaks at 1.087 after 20 ns, with the same tail behind it.

Cause
-----

At rest copy_down sits at 0.06 V, so the dead-zone sinks xd3 and xd3f are in
triode and their channels couple copy_down to nfet_ref and fixed_ref. The
0.3 fC that the copy node's rise puts into nfet_ref's 1.8 pF raises xd0's
sink on the sense node and, through xdb, the stage's own bias, both for the
time constant of nfet_ref (about 120 ns at tt). A scratch netlist in which
the gates of xd0 and xdb held their rest voltage from 29.9 us read a ring of
1.82 % and 2.67 % at tt on the schematic (high and low range), 3.36 % and
3.82 % with only xd0 held, and 3.67 % and 3.80 % with only xdb held. About
3.5 % of the 5.3 % is therefore the reference's tail, and the rest is the
local loop.

By hand, at ss_hot on the schematic's operating point, the common-gate
device has 88.8 uS (gm and gmbs), the stage input 56.0 uS against 11.7 uS
of load (a gain of 4.8), the sense capacitor 2.5 pF, and stage_down about
26 fF. The loop's damping is::

   zeta = (g_load / C_stage + g_cg / C_sense)
          / (2 sqrt(g_cg (g_load + gm_stage) / (C_sense C_stage)))

which gives a natural frequency of 3.0e8 per second and a damping of about
0.8. The diode node adds a pole of its own, 46.6 uS against about 120 fF
(2.6 ns). The drawn layout puts 13.9 fF of wiring on stage_down and 22.1 fF
on diode_down, which by the same sum lowers the damping to about 0.65, and
the lag at ss_hot grows by 1.8 ns. In weak inversion every conductance of the
loop scales with the stage's current, so doubling that current keeps the
gain and takes the damping to about 1.1.

Attempts
--------

Each attempt is a change to the committed half, run in scratch copies of the
boost bench at the four corners (each corner at its own input). The
estimated extracted figures come from the committed extraction with the
changed devices edited in, so they hold the existing wiring but none for new
devices. Ring figures give the high range and then the low range, and
corners are listed in the order tt, ss_cold, ss_hot and ff_hot. The step
figures are the whole regulator's step bench at 1.6 V with every block
extracted. On the committed circuits the same bench on the same machine
reads an undershoot of 133.33 mV at tt, 125.02 mV at ss_cold, 147.51 mV at
ss_hot and 145.32 mV at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Change
     - Result
     - Reading
   * - 1. Stage current doubled, xdl 16 um in eight fingers (8 uA at
       ss_hot)
     - Schematic lag_down 6.17 ns, 6.27 ns, 7.45 ns and 6.01 ns, ring
       4.59/4.05 %, 4.01/3.66 %, 3.91/3.60 % and 5.27/4.31 %, boost_delay
       14.70 ns to 15.46 ns, boost_idle at most 1.65 nA and sink_idle at
       most 0.55 nA. Estimated extracted lag_down 7.01 ns to 8.87 ns
       (ss_hot) and ring at most 7.76 % (tt, low range)
     - the lag falls by 1.4 ns, and the ring only by 0.6 % at ff_hot,
       because the reference's tail stays
   * - 2. xd0 and xdb on a reference of their own (1 uA from IBST, 0.2 uA
       in the low range, with a range switch, an nfet diode of 1 um by 1 um
       and a pfet MOS capacitor of 256 um2), stage at 4 uA
     - Schematic lag_down 7.36 ns, 7.57 ns, 8.89 ns and 7.05 ns, ring
       1.80/2.63 %, 1.95/2.88 %, 1.29/1.93 % and 1.46/2.23 %, boost_delay
       15.71 ns to 16.27 ns, idle currents as before
     - the tail goes, but xd0 and the dead-zone sink xd3 then copy two
       diodes of 1 um by 1 um, each with about 9.3 % of current spread
       (four separate 1/1 fingers give 4.67 %), against the dead zone's
       margin of about 30 % at tt
   * - 3. Changes 1 and 2 together
     - Schematic lag_down 6.19 ns, 6.28 ns, 7.47 ns and 6.03 ns, ring
       0.93/1.67 %, 1.30/2.10 %, 0.69/1.31 % and 0.47/1.13 %, boost_delay
       14.84 ns to 15.69 ns. Estimated extracted lag_down 7.11 ns to
       8.76 ns and ring 4.66 % to 6.21 % (ss_cold, low range)
     - both rows met with margin, with the dead-zone spread of change 2
   * - 4. Change 1, with xdb alone on the reference of change 2, drawn at
       147.3 um by 259.8 um (145.8 um by 243.4 um before)
     - Schematic lag_down 6.18 ns, 6.27 ns, 7.46 ns and 6.01 ns, ring
       2.89/2.83 %, 2.81/2.93 %, 2.35/2.53 % and 3.08/2.52 %, boost_delay
       14.77 ns to 15.56 ns. Extracted (``signoff run``, with DRC, LVS and
       extraction passed) lag_down 7.38 ns, 7.63 ns, 8.94 ns and 7.06 ns,
       ring 5.69/7.41 %, 6.26/7.32 %, 4.95/7.25 % and 4.85/6.36 %,
       boost_delay 15.05 ns to 15.56 ns, boost_idle 0.056 nA to 1.634 nA,
       sink_idle at most 0.437 nA. Step, extracted, undershoot 139.72 mV,
       130.03 mV, 137.42 mV and 152.41 mV, release_overshoot 95.59 mV,
       79.38 mV, 96.96 mV and 112.96 mV (93.61 mV, 79.35 mV, 92.63 mV and
       112.84 mV before), release_low 1.1883 V at tt (1.1917 V before) and
       1.1738 V at ss_cold (1.1760 V before), unchanged at the hot corners,
       step_settle 15.39 mV at ff_hot (8.40 mV before)
     - both rows met on the drawn cell, but the rising step loses 5 mV to
       7 mV at tt, ss_cold and ff_hot, where undershoot_corners fails, and
       gains 10 mV at ss_hot, so the change is not kept
   * - The two parts of change 4 apart, step at ff_hot only (scratch step
       deck on the committed merged extraction with the devices edited in)
     - 8 uA stage alone, undershoot 154.29 mV and release_overshoot
       112.10 mV. Own reference alone, 145.66 mV and 113.15 mV
     - the stage's current costs the step, and the reference does not
   * - 5. Stage current tripled, xdl 24 um, no own reference (lag runs
       only)
     - Schematic lag_down 5.71 ns, 5.75 ns, 6.91 ns and 5.62 ns, ring
       4.40/3.63 %, 3.78/3.38 %, 3.86/3.39 % and 5.21/3.92 %
     - 0.5 ns less lag than change 1, and no less ring
   * - 6. xdb alone on its own reference, stage at 4 uA
     - Schematic lag_down 7.35 ns, 7.55 ns, 8.88 ns and 7.04 ns, ring
       3.66/3.77 %, 3.42/3.70 %, 2.87/3.12 % and 3.79/3.54 %, boost_delay
       15.62 ns to 16.15 ns, idle currents as before. Estimated extracted
       lag_down 8.35 ns to 10.62 ns (ss_hot) and ring 8.47 % to 9.08 % (tt,
       low range). Step at ff_hot, extracted, 145.66 mV
     - neutral on the step, with 0.9 % of margin left on the ring, and
       the lag is not met
   * - 7. Change 6 with xdc at 2.5 um (lag runs and the step at ff_hot)
     - Schematic lag_down 9.24 ns, 9.85 ns, 11.36 ns and 8.61 ns, ring at
       most 2.40 % (ff_hot). Step at ff_hot, extracted, undershoot
       163.50 mV and release_overshoot 101.79 mV
     - the narrower device loses more gm than the stage's pole gains, and
       the step suffers as well

Outcome
-------

No change is kept, and lag_down and sense_ring_down stay open at the
committed figures. Change 4 meets both rows on the drawn cell (8.94 ns at
ss_hot and 7.41 % at tt), but a faster pull-down half changes how the halves
take turns through the rising step, and the undershoot at ff_hot rises from
145.3 mV to 152.4 mV. The own reference of change 6 removes the part of the
copy node's tail that reaches the stage's bias, at no cost to the step at
ff_hot. The later dips of the rising step come from the turns of the halves,
which the pull-down sense kept awake after its first answer is to settle
(Chevlo architecture, section 12.3), so a higher stage current is left until
that change is made.
