==========================================
Line step: the input's slope fed forward
==========================================

Symptom
=======

A 1.6 V to 1.95 V input step in 1 us moved the low range's output at 1 mA
out of its band (1.1351 V to 1.2221 V at tt and 1.1157 V to 1.2371 V at
ss_hot, schematic). The gate line must follow VIN to hold the pass device's
Vsg, so the Miller capacitor asks C_c dVIN/dt of it, 1.32 uA at 0.35 V/us,
which the amplifier gave only from an error at FB. Two forms of
feedforward and a cascode Miller capacitor were tried. Figures are ``signoff sim signoff/chevlo.toml
line_step --corner C --schematic`` runs, the low range at 1 mA, unless a
row names another bench.

1. Class-AB copy onto the gate line
===================================

An ideal current of 3.78 pF x dVIN/dt into the gate line gave 1.1771 V to
1.1830 V at tt and 1.1742 V to 1.1831 V at ss_hot. The same ideal current
through a first-order lag of 20 ns, 50 ns and 100 ns gave 1.1697 V,
1.1654 V and 1.1616 V at tt, so each nanosecond of lag costs about 0.37 mV.

The feedforward was built as a section of the compensation block: a MIM
from VIN into a sense node held by an lvt pair whose gates a level-shifted
stage drives from the node, and copies of the pair's drains onto the gate
line against dead zones. Variants ran from a configuration under
``build/`` that pointed the comp cell at a copy of its netlist. The table lists the attempts in order. C_s is the sense MIM, K the copy of
the pair's difference onto the output diode, dz the dead zone and I_q the
pair's idle.

.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - Change
     - Result
     - Reading
   * - C_s 0.945 pF, K = 4 at L = 1 um, dz 0.1 uA, I_q 0.15 uA
     - 1.1675 V to 1.1962 V at tt, 1.1618 V to 1.1976 V at ss_hot
     - both output diodes on at rest (ff_rise 0.51 V from VIN, ff_fall
       0.46 V), because the copies' higher drain voltage adds about 15 % to
       the rest current of K I_q
   * - C_s 1.89 pF, K = 2 at L = 2 um
     - 1.1642 V at tt, 1.1599 V at ss_hot; boost_idle_mc 0.87 nA to
       97.7 nA at ff_hot, 9 of 30 over
     - the rest is held off at the typical corner, the diode nodes are
       slower with the larger gate area
   * - C_s 3.78 pF, K = 1 at L = 2 um
     - 1.1619 V at tt, 1.1567 V at ss_hot
     - the sense node's loop is slower at rest with four times the MIM
   * - C_s 0.945 pF, K = 4 at L = 1 um, dz 0.2 uA
     - 1.1631 V at ss_hot
     - held off at rest at the typical corner, 1 mV short
   * - as above, K = 4 at L = 2 um, dz 0.1 uA
     - 1.1592 V at ss_hot
     - slower diode nodes again
   * - as above, K = 4 at L = 0.5 um, dz 0.2 uA
     - 1.1715 V to 1.2138 V at ss_hot, level before the edge 1.1894 V
       against 1.1789 V
     - the outputs carry current at rest and move the output's level
   * - C_s 0.945 pF, K = 4 at L = 1 um, I_q 0.3 uA, dz 0.3 uA (kept)
     - low range 1.1679 V to 1.1932 V at tt, 1.1704 V to 1.1990 V at
       ss_cold, 1.1651 V to 1.1929 V at ss_hot, 1.1688 V to 1.1895 V at
       ff_hot; boost_idle 4.9 nA and boost_idle_mc 18.3 nA to 457.8 nA at
       ff_hot (run on the same sizes before their junction areas were
       corrected)
     - line_low and line_high met at the four corners, the rest residue
       far over the dead zone

The copies' rest residue
-------------------------

The pair's drains are copied by lvt mirrors of 2 um2 and 8 um2 at
L = 1 um, whose current spread is about 13 % to 16 % each in weak
inversion, so the difference of the two copies at rest has a spread of
about 20 % of K I_q, 240 nA at K I_q = 1.2 uA, against a dead zone of
0.3 uA. The lag budget asks for a fast sense node (I_q over C_s) and small
diode nodes (small copies), and the rest residue asks for large copies or a
small K I_q. With a dead zone of 3 sigma of the rest residue, the loss of
current is 3 sigma times I_q / (C_s dVIN/dt), which rises with the speed
the lag needs unless the sense node's loop gain (about 6 here) rises too.

This form was not kept. Its line-step figures were met, but the rest
residue put every one of 30 samples over boost_idle_mc's 10 nA at ff_hot.

2. MIM into the folding node
============================

A MIM has no rest current, so its residue on the gate line is nil. A MIM
from VIN onto a node of the amplifier that stays put while VIN moves, and
that reaches the gate line through a cascode, carries C_ff dVIN/dt with no
error at FB. Four MIM units of 0.945 pF make C_ff = 3.78 pF, the Miller
capacitor and the gate line's wiring, in the same MIM as C_c.

.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - Change
     - Result
     - Reading
   * - 3.78 pF onto mirror_b, the source of the pfet cascode xp4
     - 1.1360 V to 1.2207 V at tt; pm_high_10m 43.9 deg at tt
     - mirror_b follows VIN with the cascode's gate, so the MIM carries
       nothing, as a MIM from VIN to the gate line did
   * - 3.78 pF onto fold_b, the source of the nfet cascode xn4
     - 1.1560 V to 1.2005 V at tt, 1.1418 V at ss_hot; phase margins at tt
       46.0, 70.4, 54.7 and 57.4 deg against 51.8, 82.6, 63.6 and 67.5 deg
     - xn4 carries about 1.5 uA at 1 mA, so fold_b's own pole
       C_ff / gm (about 90 ns) delays the current, and the output dips
       at the end of the rising edge and the start of the falling one
   * - 2.84 pF and 1.89 pF onto fold_b
     - 1.1631 V and 1.1567 V at tt, 1.1554 V and 1.1457 V at ss_hot
     - less lag, less current
   * - 3.78 pF, 1.35 uA, 1.8 uA and 2.25 uA more in each folding branch
     - 1.1621 V, 1.1631 V and 1.1640 V at ss_hot; 1.8 uA: 1.1691 V at tt,
       1.1731 V at ss_cold, 1.1649 V at ff_hot
     - the branch current sets xn4's gm and the lag; about 1 mV a step
       once fold_b answers within 40 ns
   * - 4.7 pF with 1.8 uA more
     - 1.1511 V at ss_hot
     - a larger MIM brings more lag than current
   * - 1.89 pF and 3.78 pF more onto fold_b in the high range only,
       through an nfet switch on TAILHI, its plate tied to VSS in the low
       range
     - line_light_max_v 1.2370 V and 1.2300 V at ss_hot against 1.2633 V;
       line_load_step_min_v 1.0541 V and 1.0214 V against 1.1056 V
     - the high range's wider array needs more, but the extra MIM deepens
       the load step that follows the input's edge

Each folding branch then carries more current at every load, and that
current is not free at light load, where the input pair's gm is smallest.
The figures below come from the same MIM and branch currents with the
amplifier's reference input of section 3 of the note on the gate line's
return.

.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - Run
     - Result
     - Reading
   * - 1.8 uA more, ``signoff sim signoff/chevlo.toml dc --corner tt
       --schematic --samples 30 --seed 1``, and the same run on a copy with
       the MIMs' plate moved from fold_b to VSS, every device kept
     - vout_high_mc 1.2539 V against 1.236 V, vout_low_mc 1.1651 V; per
       sample the MIM moved vout_min_v by -0.16 mV to +0.01 mV and
       vout_max_v by 0 mV to +0.34 mV
     - the MIM's own residue is nil, and the sinks' and the mirror's
       mismatch on 2.25 uA a branch, read through the light load's few
       microsiemens, spreads the settled output by about 20 mV (1 sigma)
   * - 1.8 uA more, the amplifier drawn and extracted
       (``signoff run signoff/chevlo_ea.toml -j 2``)
     - ea_gain 59.20 dB at ss_cold against 60 dB (59.23 dB on the
       schematic, 62.47 dB without the sinks)
     - the branch current lowers the output resistance at GATE
   * - the fixed sinks replaced by sensed sinks of four times xn2l on both
       folding nodes in the low range
     - line_low 1.1656 V at ss_hot, 1.1713 V at tt; vout_low_mc 1.1685 V,
       vout_high_mc 1.2136 V; undershoot 172.0 mV at tt, step_peak 1.333 V
       at ff_hot, pm_low_5u 46.4 deg at tt, line_light_max_v 1.350 V at tt
     - without a fixed branch current the MIM's pole on fold_b slows the
       light-load amplifier, and the step from 50 uA undershoots
   * - as above, with 0.9 uA of fixed sink on each folding node
     - undershoot 156.5 mV at tt and 158.0 mV at ff_hot, line_low
       1.1731 V at tt
     - half the branch current still leaves the light-load step short

3. Cascode Miller capacitor
===========================

The four Miller units (xcc1 to xcc4, 0.945 pF each) were moved from GATE
onto fold_b, the source of the nfet cascode xn4, through a new port of the
amplifier. The MIM then sees VOUT and a node that stays put while VIN moves,
so it asks nothing of the gate line on the input's edge. Figures in the
first and last rows come from ``signoff sim signoff/chevlo.toml loop
line_step step --corner C --schematic -j 2`` at tt and ss_hot. The other
rows reran the run folders of those runs with ngspice, with only the named
devices changed, and the before figures come from the same folders with
all four units back on GATE. The step's rows read the tt run at 1.6 V, as
their limits do.

The following table gives the circuit before the change.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - tt
     - ss_hot
   * - phase margin at 5 uA, 1 mA, 50 uA, 10 mA
     - 51.8, 82.6, 63.6, 67.5 deg
     - 57.4, 85.1, 70.3, 71.3 deg
   * - line_low, line_high
     - 1.1351 V, 1.2221 V
     - 1.1157 V, 1.2371 V
   * - undershoot, step_peak
     - 137.2 mV, 1.1985 V
     - 125.5 mV, 1.1986 V
   * - release_overshoot, release_low
     - 84.7 mV, 1.1920 V
     - 92.5 mV, 1.1918 V
   * - step_settle, step_second_min
     - 35.1 mV, 1.0613 V
     - 46.1 mV, 1.0775 V
   * - line_light_max_v, line_load_step_min_v
     - 1.3600 V, 1.1683 V
     - 1.3858 V, 1.1917 V

The attempts are listed in order in the next table. The split names the
units on GATE and on fold_b.

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - Change
     - Result
     - Reading
   * - all four units on fold_b
     - phase margins at tt 87.0, -47.0, 76.7 and -37.4 deg, crossovers at
       1 mA and 10 mA 10.6 MHz and 23.2 MHz; the line step and the load
       step oscillate, so no line or step figure was printed
     - xn4 carries about 1.5 uA at 1 mA, and above gm/C_c (about 2 MHz)
       the MIM's current is set by xn4's 1/gm and no longer splits the
       poles. ss_hot was not run
   * - split 3/1, 2/2 and 1/3, loop deck at tt
     - 3/1: 54.4, 80.8, 63.4, 61.7 deg; 2/2: 59.3, 84.2, 65.0, 61.7 deg;
       1/3: 68.7, 94.1, 69.1, 41.4 deg
     - the 10 mA loop needs a Miller part on GATE, about 1.8 pF of it
   * - split 1/3, 10 kohm and 20 kohm in series with the GATE unit, loop
       deck at tt
     - pm_high_10m 18.9 deg and -17.7 deg
     - the resistor takes away the GATE part's high-frequency feedback that
       the 10 mA loop needs
   * - split 2/2
     - line_low 1.1578 V at tt, 1.1473 V at ss_hot; line_high 1.2010 V and
       1.2083 V; ss_hot phase margins 64.8, 86.4, 71.6 and 67.0 deg,
       loop_sign 0.004 deg. Step at tt: undershoot 98.1 mV, release_overshoot
       148.5 mV, release_low 1.1652 V. Step at ss_hot: undershoot
       274.2 mV, step_peak 1.3582 V, step_second_min 0.9244 V,
       release_overshoot 165.6 mV, release_low 1.1608 V
     - the line step halves, but with half the capacitance on GATE the
       booster's halves ring on the rising load step at ss_hot (0.924 V
       to 1.358 V within 250 ns of the edge, read on the waveform)
   * - split 2/2, 30 kohm in series with the fold_b half, step at ss_hot
     - undershoot 281.0 mV, step_peak 1.3603 V, release_low 1.1603 V
     - the ringing is on the gate line, not on fold_b
   * - split 2/2, booster outputs xd5 x3 and xu5 x4, step at ss_hot
     - undershoot 145.4 mV, release_overshoot 106.2 mV, release_low
       1.1918 V, step_settle 52.0 mV
     - the ringing is gone, the release is as slow as before
   * - split 2/2, xd5 x3 and xu5 x8 as now
     - tt: phase margins 59.3, 84.2, 65.0 and 61.7 deg; line_low 1.1579 V,
       line_high 1.2010 V; undershoot 147.8 mV, step_peak 1.1985 V,
       release_overshoot 108.8 mV, release_low 1.1823 V, step_settle
       33.2 mV. ss_hot: 64.8, 86.4, 71.6 and 66.9 deg; line_low 1.1473 V,
       line_high 1.2083 V; undershoot 145.5 mV, step_peak 1.1986 V,
       release_overshoot 128.4 mV, release_low 1.1795 V, step_settle
       2.9 mV. loop_sign 0.002 deg and 0.004 deg
     - every row of the trial but line_low is met at both corners.
       step_second_min falls to 1.0508 V and 1.0531 V,
       line_light_max_v is 1.3020 V and 1.3273 V, and
       line_load_step_min_v falls to 1.1091 V and 1.1294 V

The part of C_c left on GATE still draws on the gate line on the input's
edge. With a quarter of C_c on GATE the 10 mA loop fell to 41.4 deg, so
half stays there, and line_low gains 23 mV at tt and 32 mV at ss_hot but
stays 6 mV and 17 mV short. A larger share on fold_b would need a larger gm
in xn4, that is more branch current, the cost that broke vout_high_mc and
ea_gain in section 2. xn4's gm at 10 mA was not read. The
booster's pull-down output had to drop from x5 to x3 against the smaller
gate-line capacitance, and the high range's load step after the input's
edge became deeper. The trial was not run at ss_cold or ff_hot, nor over
mismatch samples.

Status
======

Not kept. The MIM onto fold_b met line_low and line_high at tt, ss_cold
and ff_hot on the schematic and came within 0.6 mV at ss_hot, but only with
a fixed branch current that broke vout_high_mc and ea_gain, and without it
the load step from 50 uA missed its undershoot. The amplifier keeps its
folding branches as they were. A MIM onto fold_b needs a branch current
that follows the load at the light loads' end and holds xn4's pole above the
crossover there, or a connection made only above light load. The class-AB
copy needs a rest residue below its dead zone over mismatch. The cascode
Miller capacitor was not kept either. Split 2/2 with the booster's
pull-down at x3 met the loop and the step's rows at tt and ss_hot on the
schematic, but line_low stayed at 1.1579 V and 1.1473 V. The circuit was
left as it was.
