=====================================================
Model: booster refitted to the regulated sense nodes
=====================================================

Symptom
=======

With the regulated sense in both booster halves and the pull-down half's
output at x5, the model bench at tt on the schematic fitted the old booster
form with Cx at its lower bound of 0.01 pF in all four halves. The pull-down
half of the high range took I0 = 10.2 uA, where the circuit idles at 4 uA,
and Ks = 105 uA. The model's step deck printed an undershoot of
101.0 mV against 102.0 mV on the transistors, but after its control section
ngspice reported a singular matrix at the model's gate line, so the bench
refused the log and printed no undershoot_err_pct.

Cause
=====

The old form describes each half's sense node as a diode in the EKV form,
whose conductance at I0 is at most I0 / n Ut. The regulated node's
conductance is (1 + A) times the diode's, and the diode node behind the
common-gate device adds a lag of its own. The fit could only shrink Cx and
raise I0 and Ks to speed the node up, which moved the idle current and the
dead zone away from the circuit's.

Attempts
========

All figures are schematic figures at tt. The block runs are those of one
model bench run (``signoff sim`` of the model bench with ``--schematic``),
and each form was fitted to the same runs in a scratch script that calls the
bench's own fit of each range. The undershoot of the second and third rows
comes from the model's step deck, run on the card of that row's high-range
fit, against the transistor step of the same run, 102.0 mV. The booster
figures are rms residuals in the bench's units. The old form on the old
circuit gave 0.0762 (high range) and 0.00809 (low range), 0.0835 for the
hold-off and 0.0236 and 0.033 for the sink, in the clean-clone sign-off run
of 6711a13. Fit times were taken on a shared machine and compare only
roughly.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - Old form, sense node u with Id(u) = Ks ekv(u + us)
     - booster 0.0647 and 0.0422, hold-off 0.150, sink 0.089 and 0.0575;
       model undershoot 101.0 mV, and a singular matrix at the model's gate
       line after the step's control section, which the bench refuses
     - the form cannot give the node's conductance at the circuit's I0
   * - The common-gate device's current Ic = Ks ekv((1 + A) u + us) on the
       sense node, and a diode node Cd dd/dt = Ic - Ks ekv(d + us) that
       feeds the copy
     - booster 0.0377 and 0.0355, hold-off 0.118, sink 0.0429 and 0.0327;
       A = 5.59 and 1.48 (pull-down and pull-up, high range); model
       undershoot 105.4 mV, 3.3 % off
     - the high range fits better than the old circuit did, but in the low
       range the strong droops and rises, at 10 to 25 times I0, pass
       through the node faster in the model than in the circuit
   * - The stage's move bounded by its swing, Ic = Ks ekv(u + Vst tanh(A u /
       Vst) + us) (kept)
     - booster 0.0324 and 0.00475, hold-off 0.104, sink 0.0552 and 0.0543;
       high range A = 3.33 and 0.79, Vst = 0.141 V and 0.030 V, Cd =
       0.333 pF and 0.034 pF; model undershoot 104.0 mV, 1.9 % off; the
       two fits took 217 s and 325 s side by side
     - once the stage runs out of swing the node's conductance falls back
       to the common-gate device's own, which the low range shows at every
       droop and rise
   * - The same form in the model bench (``signoff sim`` at tt with
       ``--schematic``)
     - undershoot_err_pct 1.944 (model 104.0 mV, transistors 102.0 mV);
       step_peak 1.1958 V against 1.1985 V, release_overshoot 134.6 mV
       against 149.5 mV; the rms figures of the row above; 375 s, of which
       the low range's booster fit took 353 s and the high range's 223 s,
       and the same figures in 492 s in a second run at a load average of
       7 to 8
     - the fit reads the same block runs the same way, and the booster fit
       of the low range sets the bench's length
   * - Planted fault ``model_sense_pin`` applied to a scratch copy of the
       same files, the same model bench
     - undershoot_err_pct 75.86 (transistors 430.6 mV, model 104.0 mV),
       row model_undershoot missed
     - the block runs drive the sense pin themselves, so the fit is the
       same as without the fault, and the row catches the slip

Fix
===

Each half's sense node now carries the common-gate device's current
Ic = Ks ekv(u + Vst tanh(A u / Vst) + us) and feeds a diode node of its own,
Cd dd/dt = Ic - Ks ekv(d + us), whose current the copy doubles into the
mirror node. The hold-off, the sink and the bound keep their form. At tt the
high range fits A = 3.33 with Vst = 0.141 V for the pull-down half, whose
small-signal poles at rest are 7.2 ns on the sense node and 4.0 ns on the
diode node, and A = 0.79 with Vst = 0.030 V for the pull-up half, 24.9 ns in
all. The pull-down half's fitted I0 of 4.12 uA and dead zone of 11.0 uA
sit near the circuit's 4 uA and 10.2 uA.

The booster residuals of both ranges are below those of the old circuit,
but the hold-off's (0.104 against 0.0835) and the sink's (0.0552 and 0.0543
against 0.0236 and 0.033) are not. In the turns the circuit's pull-down half
fires 52 ns into a rise that turns with a dip to -0.65 mA that the model
rounds off, and both halves' outputs level off near 1.2 mA where the model's
mirror keeps rising. The sink fit ends with Vtd at its bound of 1.5 V in both
ranges, because the model's pull-up half stops later than the circuit's
after the sink runs' rise stops. The new form's fits take 217 s (high
range) and 325 s (low range) on the same runs where the old form's took
140 s and 87 s, so the low range's fit now sets the model bench's length.
