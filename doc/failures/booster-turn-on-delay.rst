=========================================
Booster turns on late in a 100 ns step
=========================================

Symptom
=======

On the step bench at ss_cold the output falls up to 192 mV below its 50 uA
level (limit 150 mV), and the booster's output mirror starts to conduct only
20 to 25 ns after the load starts to rise. Without any response the output would
fall 100 mV in the first 20 ns of the ramp.

Cause
=====

The sense node follows VOUT almost one for one until its diode carries the
sensed current, about 45 uA at the steepest part of the fall, which takes more
than 100 mV from an idle of 0.1 uA to 0.2 uA. The gate of the output mirror
then has to charge from near 0 V to the nfet threshold before any current
reaches the gate line. Both delays come before the booster acts.

Attempts
========

Each attempt below is a run of the step bench at ss_cold on the schematic.

.. list-table::
   :header-rows: 1

   * - Booster
     - Undershoot
   * - 1 pF sense, copy x2, output x10 (ideal bias currents)
     - 210 mV
   * - 4 pF sense, copy x8, output x10 at L = 0.25 um (ideal bias currents)
     - 158 mV
   * - the same with the bias block and 300 um pass segments
     - 192 mV
   * - four times the idle current in the sense diode
     - 204 mV
   * - sense diodes 20 um wide, idle 0.2 uA, copy x4, output x20
     - 176 mV
   * - booster sensing a quiet node (diagnostic copy)
     - 456 mV

The last row but one is the committed design. Raising the idle current alone
made the undershoot worse, because the narrow sense diode then left weak
inversion and needed more voltage for the same current. A waveform of the
committed design shows the gate line following VOUT through the Miller
capacitor at about 0.6 of its fall for the first 20 ns, then the booster
sinking up to 274 uA for 10 ns.

Next step
=========

The output mirror's gate node idles near 0 V and must charge to the nfet
threshold before any current reaches the gate line. A dead zone set by a
current offset at a node that idles just below threshold, or a sense node
held at low impedance by local feedback, are the two changes to try next. The
row stays on the pending list with its figure until then.
