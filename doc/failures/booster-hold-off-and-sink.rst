=============================================
Booster: hold-off, output sink and settling
=============================================

Symptom
=======

With the amplifier and booster extracted and a 1.6 V input, the rising step at
ss_hot fell to 1.036 V at 27 ns, rebounded to 1.234 V at 46 ns and dipped
again to 1.092 V at 95 ns. After the load fell from 10 mA to 50 uA the output
peaked 143 mV high and was still 14.2 mV to 39.3 mV off its level 1 us after
the edge (row step_settle, 12 mV). The booster answered a 100 uA/ns droop
after 18.3 ns to 20.4 ns (row boost_delay, 20 ns).

Causes
======

The sense diode of each half carries 4 uA, so its conductance is about
85 uS at ss_hot against the 2.4 pF of the sense capacitor. For the first
30 ns of a droop the sense node therefore follows VSNS (16 mV of droop and
14 mV on the node at 8 ns), and the diode current follows the droop itself,
not its rate. The pull-down half fires once the droop reaches about 35 mV,
which a 100 uA/ns load step into 200 pF takes 11.8 ns to cause. The rest of
the delay was the copy node's climb from its 0.106 V rest, loaded by the
dead-zone sinks (75 fF and 26 fF at L = 2 um, in triode at rest).

The same memory makes the second minimum. Once VOUT recovers, the pull-down
half stops, the load keeps rising for another 60 ns, and VOUT must droop
again by the half's threshold before it fires again. Without a hold-off the
pull-up half also answered the rebound (its copy node fell from 1.57 V to
1.22 V at 50 ns at ss_hot, schematic) and deepened the dip.

After a release the gate line lands where the bound stops it. The bound's
sink current is drawn from IBST, a constant-gm current that rises with
temperature and falls with the resistor corner, so on the schematic the gate
line landed 51 mV above its light-load level at ss_cold, 26 mV above at tt,
20 mV above at ss_hot and 29 mV below at ff_hot with a 1.95 V input. The
light-load amplifier moves the gate line at about 20 mV/us to 50 mV/us, so
any landing error stays for microseconds. A sink fed by the pull-up half acts
only while VOUT rises, so it cuts the peak but not the landing error.

Attempts
========

Every row is one change on top of the row before it, unless it says
otherwise. Figures are ``signoff sim`` runs of the ``boost`` and ``step``
benches at one corner with a 1.6 V input, schematic unless marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - Dead-zone sinks alone at L = 1 um, references at L = 2 um
     - 22.4 uA into the gate line at rest, ss_hot
     - the short sinks carry less than their ratio to the long reference,
       and the dead zone vanished
   * - Every reference unit, sense bias and dead-zone sink at L = 1 um
     - boost_delay 17.03 ns at ss_hot (18.07 ns before), 15.27 ns at
       ff_hot; boost_idle 11.6 nA at ff_hot
     - the copy node rises from 0.126 V and reaches 0.19 V at 8 ns instead
       of 0.133 V
   * - Fixed part of the pull-down dead zone 1.2 uA instead of 1 uA
       (kept)
     - 17.16 ns at ss_hot, boost_idle 6.27 nA at ff_hot, boost_idle_mc
       6.0 nA at worst over 30 samples at tt (0.30 nA before)
     - the shorter units match less well, and the rest level now uses most
       of the gate line's 10 nA
   * - Pull-down output x20 instead of x15
     - 16.96 ns at ss_hot, boost_idle 8.66 nA at ff_hot
     - 0.2 ns for 40 % more idle current, not kept
   * - Sense diodes at 6 uA, dead zone 15.2 uA
     - 16.53 ns at ss_hot, about 11 uA more supply current
     - the sense conductance, not the copy node, sets the delay, and the
       current it needs does not fit the quiescent budget; not kept
   * - Hold-off: each half that fires discharges the other half's hold node,
       which recovers on 0.4 uA (kept)
     - rising step at ss_hot: hold node low from 20 ns to about 65 ns, the
       pull-up copy node held above 1.53 V; second minimum 1.1067 V at
       80 ns (1.1107 V before)
     - the second dip comes from the rising load, not from the pull-up half
   * - Output sink: one pull-up unit bounded at 20 uA into a x60 mirror
       from VOUT, pull-up output x4
     - release overshoot 140.4 mV, settling error 94.4 mV (139.6 mV and
       65.6 mV without the sink), ss_hot
     - the sink slows the rise that the pull-up half senses, and the
       pull-up stops before the bound
   * - Pull-up output x8 (the sized count) with the sink (kept)
     - overshoot 97.1 mV, settling error 59.5 mV, ss_hot
     - the peak falls by a third
   * - A 1.7 pF MOS capacitor on the sink's diode node, to stretch the
       sink over about 1 us
     - settling error 26.7 mV at ss_hot, 9.0 mV at tt, 24.0 mV at ss_cold,
       59.4 mV at ff_hot with 1.95 V; extracted, release_low 1.1484 V at
       ss_cold and 1.1585 V at tt (limit 1.164 V)
     - the stretch drains a charge set by its own capacitor and decay
       current, which is larger where the gate line already lands high;
       0.5 pF still gave 1.1522 V at ss_cold extracted; not kept
   * - Bound at 97 uA to 190 uA instead of 264 uA (4 to 8 sink units),
       with the stretch
     - ff_hot 7.8 mV at 1.95 V with 4 units; release_low 1.1392 V at
       ss_cold with 5 units and 1.1619 V with 8
     - a lower bound helps the hot corners and undershoots the cold ones
   * - A replica finger of 100 um, 300 um or 600 um in series with the
       pull-up output, extracted
     - ss_cold 51.6 mV, 25.0 mV and 8.8 mV; with 600 um 34.4 mV at tt,
       57.8 mV at ss_hot, 65.6 mV at ff_hot, undershoot 167.9 mV at ss_hot
     - the replica's gate adds a quarter of the array's gate load, and the
       hot corners still land low; not kept
   * - No stretch, x8, bound at 264 uA, extracted
     - settling error 8.6 mV at ss_cold, 31.5 mV at tt, 51.6 mV at ss_hot,
       50.3 mV at ff_hot; release_low at least 1.1901 V; release overshoot
       at most 97.8 mV
     - every excursion row is met, and step_settle is not
   * - The same in the pulse bench, extracted, tt
     - 293.9 mV below the light-load level when the load rose again right
       after its fall (gap 0), 174.1 mV with a 100 ns gap
     - the pull-up half drove its hold node to the rail, and the 0.4 uA took
       190 ns to bring it back, so the pull-down half stayed held while the
       load rose; the sink's diode node also kept it on for 200 ns on its
       0.2 uA
   * - A diode clamp on each hold node, and 1 uA in place of 0.2 uA on the
       sink's diode node (committed), extracted
     - gap 0 at tt 76.7 mV; worst pulse undershoot 138.1 mV at tt and
       159.2 mV at ss_hot (the first edge of an up pulse, the same as the
       single step); settling error 6.4 mV at tt, 19.8 mV at ss_cold,
       41.4 mV at ss_hot, 36.2 mV at ff_hot; step_peak 1.2335 V at ff_hot
     - the hold now ends about 25 ns after the pull-up half stops
   * - Sign-off run of the whole circuit with the new mismatch draw,
       extracted
     - loop_sign_mc 179.99 degrees in two samples of 30 at 1 mA low range;
       boost_idle_mc 156.6 nA in one sample (pull-down half, high range)
     - both halves' dead zones at L = 1 um leave too little margin over
       mismatch: the pull-up half idled on in the low range, and its current
       on the gate line flipped the sense loop
   * - 1 uA that EN adds to the pull-up half's low-range dead zone
       (committed), and 7.5 % of low-range sign excess in the amplifier
     - loop_sign_mc at most 0.009 degrees over 30 samples; low_step
       161.3 mV and low_step_settle 8.66 us at ff_hot (limits 150 mV and
       5 us), the overshoot of the low-range release
     - the wider dead zone weakens the low-range pull-up half; its switch
       sits on copy_up, because the long source's gate on that node slowed
       the high-range release (overshoot 122.9 mV at ff_hot)
   * - References and dead-zone sinks back at L = 2 um, with the hold-off,
       x8 and the sink, extracted
     - boost_idle_mc 0.62 nA and loop_sign_mc 0.002 degrees over 30
       samples; boost_delay 18.8 ns to 20.9 ns; undershoot 168.0 mV at
       ss_hot, step_peak 1.2507 V at ss_hot, pulse_overshoot 153.3 mV at
       ff_hot
     - the slower copy nodes give back the rising step, not kept
   * - The same at L = 2 um without the pull-down half's hold on the
       pull-up half, extracted, ff_hot
     - step_peak 1.2434 V (1.2441 V with it), second minimum 1.0681 V
       (1.0758 V with it)
     - the hold is not what lifts the rebound, and it keeps the second dip
       shallower
   * - The same with the bound at 190 uA and 121 uA, extracted
     - ff_hot 40.9 mV and 32.9 mV, ss_cold 6.7 mV and 5.7 mV; step_peak
       1.235 V and 1.242 V at ff_hot
     - the lower bound leaves the pull-up half off longer on the rising
       step's rebound, and the peak reaches the band's edge

Fix
===

The committed booster has its references and dead-zone sinks at L = 1 um, the
hold-off between its halves with clamped hold nodes, the x8 pull-up output and
the output sink without a stretch. boost_delay is met at every corner extracted (17.3 ns to 19.8 ns),
short of the 16 ns aim, because the sense node's conductance sets most of it.
The release overshoot falls from 143 mV to about 100 mV extracted.

step_settle, undershoot_corners, step_second_min and pulse_undershoot stay on
the pending list with their figures, and so do three rows that the booster met
before this work: low_step and low_step_settle at ff_hot, because of the
low-range dead zone that keeps the sense loop's sign over mismatch, and
boost_idle_mc, because of one sample of the pull-down half at L = 1 um. The
three rows above show that L = 2 um meets the last two and loses the rising
step, so the trade is open. step_settle needs a gate-line landing that does not follow
the constant-gm current. Two ways are open and neither is built: a bound
whose sink current comes from VOUT through a resistor, or a sink on VOUT
driven by the amplifier's error rather than by the rate of VOUT.
