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

How the cycle runs
==================

Read from the saved nodes of sample 7 of seed 1 (the deck above, tt). At
10 mA before the step the gate line rests at 0.729 V. In the cycle it rests
at 0.731 V, so the amplifier holds it at the 10 mA level, and every 55 ns
to 60 ns the pull-down half fires (its copy node to 0.8 V to 0.95 V) and
pulls the gate line to 0.69 V for about 10 ns. VOUT then rises by about
150 mV at 10 V/us, the pull-up half answers weakly (its copy node to
0.85 V to 1.5 V) and holds the pull-down half off for some 25 ns, and VOUT
falls again at 3 V/us to 5 V/us: above 1.3 V the pass array is near its
linear region with 0.4 V or less across it, so its current falls well below
the load with the gate line fixed. FB is then 0.05 V to 0.2 V above VREF,
but the Miller capacitor asks about 11 uA at 3 V/us, so the amplifier's
current goes into it and the gate line does not rise (an estimate from
C_c and the slope; the amplifier's current was not saved). That fall is steeper than
the slope on which the pull-down half fires, which sees slope alone and not
the output's level, so the half fires again with VOUT above its band, and
each kick leaves VOUT a little higher until it sits at 1.55 V to 1.70 V.

The redrawn pass array
======================

The pass array redrawn for the starved closing edges (commit 724151d) drew
the array's devices again. On its merged extraction the dc bench at tt gave
no cycling sample in 30 at the sign-off's own draw or in 30 at seed 2
(vout_high_mc 1.2122 V and 1.2098 V), and one of 30 at seed 3: sample 30015
read vout_max_v 1.6721 V, and a rerun of its deck alone gave the same
figure. On that deck alone, each of three one-device changes in the
pull-down half took the cycle out (vout_max_v 1.2030 V with each): the
fixed dead-zone sink xd3 from 10.8 um to 13.2 um or to 15 um, and the
output xd5 from x5 to x4. Each of them delays or weakens the half on the
load step, where undershoot_corners and pulse_undershoot are 145.6 mV and
145.5 mV at ff_hot against 150 mV in the last sign-off run, and none was
run over the step benches or over more draws, so none was kept.

A kick shows why a small change proves nothing. With the deck cut at 95 us,
a current of 1 mA to 12 mA for 10 ns to 100 ns was driven into VOUT at
90 us, with the output settled at 10 mA in the high range. On the typical
netlist without mismatch, seven such kicks (up to a peak of 1.343 V) each
died out within 1 us. On sample 30015's netlist, kicks of 1.5 mA and 3 mA
for 100 ns died out with its own sizes and with the 13.2 um dead zone, but
with the x4 output the 3 mA kick started the cycle, which still held VOUT
at 1.404 V on average 4 us later. The cycle is a second stable state of
the halves and the output, and whether a step reaches it depends on the
draw and on the step's path, so a fix has to be judged over many draws and
kicks.

Fix
===

None yet. The pull-down half needs a condition on the output's level as
well as its slope, for example a hold while FB is above VREF by more than
the band's offset, so that the loop's own fall at full slew cannot fire
it. vout_high_mc is met on the sign-off's draw, and the cycle on the other
draws stands in the pending list as ``booster_cycle``.
