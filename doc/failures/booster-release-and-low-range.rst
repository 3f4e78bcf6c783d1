===================================================
Booster: gate line after a release, and the low range
===================================================

Symptom
=======

After the load falls from 10 mA to 50 uA in 100 ns, the booster's pull-up half
lifts the gate line to 0.345 V below VIN, where the pass array is off, and the
light-load amplifier brings it back at 0.11 V/us. VOUT falls to 1.0794 V at
ss_hot (row release_low, 1.6 V input, amplifier and booster extracted). In the
low range the booster was off, so a load step from 5 uA to 1 mA in 1 us took
VOUT 318.9 mV down at ss_hot (row low_step).

Attempts
========

All figures are from the step, low_step and dc benches on the schematic with a
1.6 V input, ``signoff sim`` or the same decks rerun with inner nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - Pull-up stopped by a replica finger of 100 um against 1 uA, bound at a
       24 uA load
     - release_low 1.0396 V at tt, worse than without it
     - the bound sits below the light load, so the array stays below the
       load and the amplifier still has to bring the gate line back
   * - 50 um against a fixed 2.2 uA, bound at 105 uA; pull-up output x5
       in place of x8
     - release_low 1.1625 V at ss_cold, 1.1732 V to 1.1852 V elsewhere
     - the bound acts about 40 ns after the gate line passes it, because
       allow must fall by a pfet threshold before the pull-up stops
   * - 100 um against 4.4 uA, same bound, faster node
     - 1.1504 V at ss_cold
     - no earlier stop, since the delay is set by the overdrive and the
       threshold swing, not by the node's current
   * - 20 um against 2.2 uA, bound at 264 uA
     - release_low 1.1838 V at ss_cold, 1.197 V at ss_hot
     - the gate line now stops near the light-load level at every corner
   * - in place of the comparator, a replica finger in series with the
       pull-up output, so the pull-up can carry at most a fixed fraction of
       the pass current (50 um, 200 um and 400 um tried)
     - 400 um: release_low 1.182 V, settling error after the release 9.7 mV
       to 21.0 mV (33.9 mV to 63.0 mV with the comparator); undershoot
       160.0 mV at ss_hot (145.8 mV); in the dc bench at ss_cold VOUT still
       at 1.08 V 50 us after start-up
     - the pull-up answers the rising output of the start-up as well, and
       in the low range 400 um is more than the 300 um of the array, so
       nothing stops it; 50 um starves it on the release (190.8 mV to
       222.5 mV of overshoot)
   * - booster on in the low range at a fifth of its bias
     - low_step 127.8 mV at ff_hot (318.9 mV before); range_glitch 90.1 mV
       at ss_cold
     - when EN moved the bias, the dead-zone sinks followed at once while
       the sense nodes, loaded by their MIMs, lagged, and one half fired
   * - 1.8 pF on each reference node
     - range_glitch 41.4 mV at ss_cold, low_step 132.8 mV at ff_hot
     - the references now follow the range change as slowly as the sense
       nodes
   * - low-range dead zone
     - boost_idle 12.1 nA at ff_hot in the low range
     - at a fifth of the bias the copy's higher drain voltage adds a
       quarter to its current; 1 uA of the pull-down sink is now fixed, and
       the idle current is 0.74 nA at ff_hot in either range

Fix
===

The last configuration of the table is the one committed. It leaves
release_low and low_step met on the schematic at every corner, and the
undershoot, the peak on the rising load and the supply current inside their
rows. The extracted figures are in the README.
