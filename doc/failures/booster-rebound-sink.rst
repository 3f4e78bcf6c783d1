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

Attempt
=======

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

Cause
=====

A sink switched on by the stage's swing keeps sinking once the rebound's
current stops, because its wake node discharges only as the stage comes
back. The surplus then flows through xdc and the diode and fires the half,
which is the very answer the sink was meant to prevent. The load branch's
current is also a weak signal of the stage's fall (two stacked diodes), so
a margin that keeps the sink off at rest over the corners wakes it only
after xdc has nearly cut off.

Status
======

The committed circuit has no sink, and the boost bench keeps the droop,
rebound and droop case (``rebound = 1``). A sink that serves must follow the
rebound's current rather than switch on a level, for example a current
taken from the rate of VSNS and bounded by it, and must fall to zero within
a nanosecond or two of the rebound's end. Whatever its form, the case above
must show no current into the held gate line between the rebound and the
second droop, and the whole circuit's release_overshoot must stay where it
is.
