=========================================================
Booster halves cycling after the dc bench's 10 mA step
=========================================================

Symptom
=======

The sign-off run with the turning sequencer and every block's merged
extraction missed vout_high_mc at 1.4755 V (3 sigma of 30 samples at tt)
against 1.236 V. One sample, 7 of 30, read vout_max_v 1.6737 V. After the dc
bench's 100 ns step from 50 uA to 10 mA the two booster halves fired in turn
about every 0.5 us: the pull-down half's copy node pulsed to 0.75 V to 0.95 V,
the pull-up half's copy node fell to 1.3 V to 1.5 V, the gate line stayed at
0.68 V to 0.74 V, and VOUT climbed to between 1.55 V and 1.70 V with 10 mA out
until the load fell 10 us later. The same deck at a 10 ns step limit read
1.6813 V, so the cycle is the circuit's and not the step's. Another draw
(seed 2) gave two such samples of 30 (1.6799 V and 1.6766 V).

Cause
=====

Not found. The mismatch draws of the bias, amplifier and booster come before
the pass array's in the netlist, so these three samples draw the same values
for them as on the netlist of the array before the turning sequencer, whose
sign-off met the row. The draws of the pass array's own devices differ,
because its 41 new devices move every later draw. Runs of the three decks
with one change each:

.. list-table::
   :header-rows: 1

   * - Pass array in the deck
     - Samples that cycled
   * - the turning sequencer's merged extraction, as signed off
     - 3 of 3
   * - the extraction before the turning sequencer
     - 0 of 3
   * - the same extraction with its devices in three shuffled orders, each
       a new draw for the array alone
     - 3 of 9 (seed 1 sample 7 once, seed 2 sample 16 twice), and 0 of 3 for
       sample 3 of seed 1, which had not cycled
   * - the extraction before the turning sequencer, seeds 1 to 4, every
       sample of the dc bench
     - 0 of 120

The cycle therefore needs some draw of the pass array's devices together with
the booster's and amplifier's draws of these samples, and the turning
sequencer only moved the array's draws. Which of the array's devices matter
was not found. Each sample's small
signal loop is sound (sample 7: pm_high_10m 67.0 deg, loop_sign 0.001 deg),
so the cycle is a large-signal one of the halves after a fast load step,
which no row judges at the mismatch samples except through the dc bench.

Fix
===

None yet. The row vout_high_mc stands in the pending list with this analysis,
and the booster's hold-off against a fast step at mismatch is left to the work
on the booster.
