=============================================================
Booster: sink on the pull-down sense node, woken by the stage
=============================================================

Symptom
=======

After the first dip of the rising load step VOUT rebounds, and the sense
MIM pushes C_s dVOUT/dt into sense_down, more than the 4 uA that xd0 sinks.
The common-gate device xdc cuts off, sense_down rises and the stage drives
stage_down down to about 0.5 V. On the schematic at ss_hot (``signoff sim
signoff/chevlo.toml step --corner ss_hot --schematic``, inner nodes saved in
a scratch copy of the run folder) xdc carried no current from 32 ns to
52 ns after the edge while VOUT fell from 1.1305 V to 1.1023 V, and the half
fired again only at 54 ns. The printed step_second_min_v is 1.0613 V at tt,
1.0695 V at ss_cold, 1.0775 V at ss_hot and 1.0482 V at ff_hot (1.6 V), and
the waveform (step_wave.txt) gives the same lowest dip after the first
rebound at every corner.

The boost bench's droop, rebound and droop case (``signoff sim
signoff/chevlo_comp.toml boost --corner C --schematic --at rebound=1``)
gives the following on the committed circuit.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - sense_down's largest move, rebound to second droop
     - xdc's lowest current
     - delay to 100 uA, first and second droop
   * - tt
     - 38.5 mV
     - -128 nA
     - 15.53 ns, 15.54 ns
   * - ss_cold
     - 41.5 mV
     - -95 nA
     - 15.62 ns, 13.93 ns
   * - ss_hot
     - 41.2 mV
     - -99 nA
     - 15.68 ns, 15.26 ns
   * - ff_hot
     - 33.6 mV
     - -117 nA
     - 16.05 ns, 16.08 ns

The negative currents are the charging of the device's own capacitances,
so xdc is off. With 25 ns between the end of the rebound and the second
droop the stage has recovered by then (stage_down back at 0.97 V at ss_hot),
so the second droop's delay does not show the blind half, and the case is
read from the move of sense_down and the current of xdc.

Sink woken by the load branch
=============================

A sink was added beside the stage. A copy of the load diode xdr1 (gate on
load_down) pulls a node wake_down against two fingers of xdl from
stage_ref. When stage_down falls, the load branch carries less, wake_down
rises and an nfet from sense_down, in series with a 10 um nfet on nfet_ref
(11 uA, 2.2 uA in the low range), sinks from the sense node. At rest the
load carries 26 % to 30 % of the stage current at every corner (4.23 uA
and 1.11 uA at ss_hot), so the copy's ratio sets the margin that keeps the
sink off. Scratch figures come from a copy of the boost run folder with the
changed cell, schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - Copy x2 of xdr1 (scratch, ss_hot and ff_hot)
     - sense_down's move 24.7 mV and 13.8 mV, xdc's lowest 103 nA and
       1234 nA; wake_down at rest 0.31 V and 0.52 V, xdc at rest 5.00 uA
       against 4.76 uA at ff_hot
     - the copy's current barely exceeds the two fingers, and the sink idles
       at ff_hot
   * - Copy x3 (scratch, ss_hot)
     - sense_down's move 38.9 mV, xdc's lowest -199 nA
     - load_down moves only 70 mV while stage_down falls 0.5 V, so the copy
       wakes the sink after xdc is off
   * - Copy x2.5 (``signoff sim signoff/chevlo_comp.toml boost --corner C
       --schematic``)
     - sense_down's move 28.2 mV, 35.6 mV, 32.8 mV and 23.1 mV (tt,
       ss_cold, ss_hot, ff_hot); lag_down 7.75 ns, 7.93 ns, 9.30 ns and
       7.43 ns against 7.34 ns, 7.55 ns, 8.87 ns and 7.03 ns;
       sense_ring_down 8.47 %, 7.33 %, 6.99 % and 9.13 % against 5.28 %,
       4.58 %, 4.41 % and 5.83 %; boost_idle unchanged
     - the sink holds sense_down closer, and the copy's gate on load_down
       slows and rings the stage's load
   * - The same, gate current in the case (scratch, ss_hot and ff_hot)
     - the half sinks 64.7 uA and 51.4 uA from the held gate line after the
       rebound, with VSNS flat
     - the sink outlasts the rebound's current, so xdc carries its 11 uA on
       top of xd0's 4 uA and the copy passes the 12 uA dead zone
   * - The same, whole circuit, rising and falling step at 1.6 V
       (``signoff sim signoff/chevlo.toml step --corner C --schematic``)
     - step_second_min_v 1.0667 V, 1.1030 V and 1.0801 V (tt, ss_hot,
       ff_hot); release_overshoot 179.2 mV, 213.0 mV and 211.5 mV against
       84.7 mV, 92.5 mV and 115.7 mV; step_peak 1.4806 V at ss_hot, where
       VOUT rang between the halves with a growing swing; settle_error
       73.3 mV, 144.5 mV and 101.8 mV
     - the false firing after each rise of VOUT starts a cycle between the
       halves, so the sink was taken out

nfet from sense_down to stage_down
==================================

The device sinks from sense_down into the stage's output once the stage has
swung, and the stage's input device xds must then carry that current. By
hand, with single-device runs of an nfet_01v8_lvt of 6 um by 0.5 um at
0.9 V across, xds needs its gate raised by 79 mV (tt), 69 mV (ss_cold),
93 mV (ss_hot) and 92 mV (ff_hot) to go from its rest of 3.1 uA to 14.2 uA
(the stage's 4.2 uA and 10 uA of sink), and 9 mV more at 0.3 V across. A
sink through the stage therefore holds sense_down no closer than today's
34 mV to 42 mV, which the rebound's length sets, and xdc stays off.

The run shows a second limit. At rest stage_down (0.97 V to 1.24 V) sits
above sense_down (0.44 V to 0.55 V), so sense_down is the device's source.
Its gate must stay below sense_down plus a threshold to keep it off, and
it can sink only after stage_down has fallen below that gate less a
threshold, which is below sense_down itself. It is a clamp on stage_down
that acts long after xdc has cut off. Scratch figures come from a copy of
the boost run folder (``signoff sim signoff/chevlo_comp.toml boost --corner
C --schematic --at rebound=1``) with the changed cell, schematic, and an
ideal gate bias for a device of 2 um by 0.5 um (nfet_01v8_lvt).

The gate current once VSNS is flat is the largest current on the held gate
line from the rebound's end to the second droop (55 ns to 80 ns after the
first droop starts), read from the saved waveform.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Gate bias, corner
     - sense_down's move
     - xdc's lowest current
     - stage_down's lowest level
   * - committed circuit, ss_hot
     - 41.2 mV
     - -99 nA
     - 0.317 V
   * - 0.80 V, ss_hot
     - 41.3 mV
     - -94 nA
     - 0.364 V
   * - 0.90 V, ss_hot
     - 41.5 mV
     - -86 nA
     - 0.406 V
   * - 0.80 V, ff_hot
     - 33.9 mV
     - -110 nA
     - not saved

The gate line carried 0.01 uA at most once VSNS was flat in the ss_hot
runs. The ff_hot run saved no waveform, so its gate current was not read.

Unit of the pull-up copy
========================

A pfet unit on copy_up (2 um by 0.25 um, as xhu1) fed an nfet mirror of
3 to 1 onto sense_down, which would sink about 0.3 of the pull-up half's
unit current, near C_s dVSNS/dt. In the case the pull-up half never fires.
The first droop pulls its sense node down (sense_up from 0.524 V to 0.435 V
at ss_hot), and the rebound only brings it back to 0.511 V, below its rest,
so xu1 carries less than its 4 uA throughout and copy_up stays within 75 mV
of VIN. The unit carried nothing, and the figures are those of the
committed circuit to the printed digits (41.2 mV and -99 nA at ss_hot,
33.6 mV and -117 nA at ff_hot, scratch runs as above). A second copy of the
sense node against a dead zone reads the same node, so the waveform rules it
out as well. It was not simulated.

Replica of the common-gate device
=================================

The stage's own output is given a complement that sinks. A replica xdw of
half the size of xdc shares its gate (stage_down) and source (sense_down),
and its drain is fed by a source I_w of 1.5 uA from pfet_ref. At rest the
replica could carry 2.2 uA, so it takes all of I_w in its linear region,
and an nfet of 1.5 um on nfet_ref returns that current from sense_down.
Once xdc falls below about two thirds of its rest, the replica's
shortfall flows into an nfet diode, and the diode's mirror sinks from
sense_down. The sink cannot act while xdc carries its rest current or more,
so it never takes sense_down below its rest by itself. Every figure is a
scratch run as above, and the idle figures are those the bench prints.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Change, corner
     - sense_down's move, up and down
     - xdc's lowest current
     - gate current once VSNS is flat, and the rest
   * - diode on the replica's drain, x8 of 1 um by 0.15 um, 2 um returning
       I_w, ss_hot
     - 18.8 mV, 6.0 mV
     - 559 nA
     - 0.08 uA; the diode cannot fall below sense_down and idles, and xdc
       rests at 5.92 uA against 4.42 uA
   * - pfet from the replica's drain to the diode, gate on VSS, 1 um by
       0.15 um, tt
     - 19.7 mV, 9.3 mV
     - 129 nA
     - 0.17 uA; sink idles at 20 nA
   * - the same, ss_cold
     - 29.0 mV, 17.1 mV
     - -121 nA
     - 17.65 uA, fires
   * - the same, ss_hot
     - 21.3 mV, 9.9 mV
     - 216 nA
     - 0.31 uA; sink idles at 157 nA, boost_idle 0.106 nA
   * - the same, ff_hot
     - 13.8 mV, 2.8 mV
     - 1346 nA
     - 0.04 uA; sink idles at 649 nA, xdc rests at 5.60 uA against
       4.79 uA and copy_down at 0.113 V against 0.080 V, so the idle eats
       the dead zone
   * - the same, I_w 1.1 uA and x11, ss_hot
     - 24.0 mV, 13.5 mV
     - 70 nA
     - 8.67 uA, fires
   * - full-size replica, I_w 2 uA, 0.2 uA pulling the diode down, 0.42 um
       fingers, ss_hot
     - 29.5 mV, 15.2 mV
     - -16 nA
     - 10.58 uA, fires
   * - pfet of L = 0.5 um, ff_hot
     - 17.3 mV, 4.4 mV
     - 532 nA
     - 0.03 uA; sink idles at 14 nA, but I_w exceeds the replica's share
       and its drain rests at 0.70 V, at the threshold
   * - the same, I_w 1 uA and x12, ss_hot
     - 34.3 mV, 23.9 mV
     - -127 nA
     - 46.9 uA, fires; sink idles at 0.45 nA
   * - the same, ff_hot
     - 23.1 mV, 18.7 mV
     - 22 nA
     - 41.1 uA, fires; sink idles at 0.9 nA

With the level shift at L = 0.15 um the sink came on about 7 ns after the
rebound started and stopped about 8 ns after it ended (ss_hot). With the
diode held off at rest it came on 13 ns after the start, when xdc was
already at 0.14 uA, and stopped 11 ns to 13 ns after the end. The surplus
then pulled sense_down 19 mV to 24 mV below its rest, xdc overshot to
13 uA to 14.5 uA and the half fired. No variant met the case at all four
corners without idling, so none went on to the lag, mismatch or step runs.

Cause
=====

A sink switched on by the stage's swing keeps sinking once the rebound's
current stops, because its wake node discharges only as the stage comes
back. The surplus then flows through xdc and the diode and fires the half,
which is the very answer the sink was meant to prevent. Every form tried
reads the stage, whose level lags sense_down by the local loop's own time
(lag_down 7.0 ns to 8.9 ns), and the wake node adds its own charging time
to that. A wake node held near its threshold at rest answers within about
7 ns but idles at the hot corners, where the idle eats the pull-down dead
zone. One held off at rest answers too late on both edges. The pull-up
half's sense is no better source, because the first droop leaves it below
its rest through the rebound. An nfet from sense_down into the stage's
output can only load the stage, which needs 69 mV to 93 mV more on its input
to carry the sink's current.

Status
======

The committed circuit has no sink, and the boost bench keeps the droop,
rebound and droop case (``rebound = 1``). No row was added. A sink that
serves must take its current from the rate of VSNS through a path that the
first droop does not leave blind, for example a small capacitor of its own
on VSNS against a diode, and must stop within a nanosecond or two of the
rebound's end. That was not tried. Whatever its form, the case above must
show no current into the held gate line between the rebound and the second
droop, the sink's idle must stay near zero at ff_hot, and the whole
circuit's release_overshoot must stay where it is.
