=========================================
Booster turns on late in a 100 ns step
=========================================

Symptom
=======

In the first cut the step bench at ss_cold fell 176 mV below the 50 uA level
(limit 150 mV), and 212 mV at tt and 226 mV at ff_hot with a 1.6 V input.
The booster conducted about 30 ns into the 100 ns ramp, then overdrove the
gate line, so VOUT rose to 1.31 V while the load was still rising and dipped
again at the end of the ramp. The load falling from 10 mA to 50 uA lifted
VOUT 223 mV to 298 mV.

Cause
=====

The sense node of a current-mode booster follows VOUT until its diode carries
the sensed current Cs dVOUT/dt. The first cut's sense diode idled at 0.2 uA
behind 4 pF, a small-signal time constant of about 700 ns, so the diode had
to fall more than 100 mV before the current flowed. The output mirror's gate
then had to charge from 0 V to the nfet threshold. Both delays come before
the gate line moves.

A higher idle current shortens the sense time constant Cs nVt / I0, but the
dead zone that keeps the idle current off the gate line must exceed the
mismatch of the copied idle current by a fraction delta of I0, so the booster
ignores any rate of fall below delta I0 / Cs. The product of the two is
delta nVt, about 9 mV for delta = 0.25, whatever Cs and I0 are. A threshold
in the rate of fall matters because the load keeps rising for 100 ns: the
booster holds the gate line only while VOUT keeps falling, and the slow fall
at the end of the ramp (1 to 2 mV/ns) is below the threshold of a fast
sense.

Attempts
========

Each attempt below is a scratch run of the whole regulator (schematic) on the
step of the step bench, 1.6 V input, 1 ns time step or less, at tt unless
another corner is named. The last rows are sign-off runs.

.. list-table::
   :header-rows: 1

   * - Booster
     - Undershoot
     - Note
   * - first cut: 0.2 uA diode behind 4 pF, x4 then x20
     - 226 mV
     - peak 1.287 V on the rising load
   * - 2 uA diode behind 1 pF, x2 then x10
     - 269 mV
     - the 4 um sense diode left weak inversion
   * - capacitively coupled common-source pfet, dead zone of 2, x10
     - 213 mV
     - 184 mV at ss_cold, 233 mV at ff_hot
   * - the same with a dead zone of 1.3 and x40
     - oscillates
     - 60 MHz limit cycle of 200 mV between the two halves
   * - 5 uA diode behind 1 pF, 20 um by 0.25 um sense pair, x2 then x20
     - 172 mV
     - 4.9 uA into the gate line at ff_hot, from the copy's drain voltage
   * - the same with a dead zone of 1.15
     - 127 mV
     - VOUT shifted 2 mV at rest by the idle residue
   * - the same with a 20 um by 1 um sense pair
     - 245 mV
     - the pair left weak inversion
   * - cascoded copies
     - 163 mV
     - the copies starved at 1.6 V
   * - behavioural derivative booster, 50 pF of effective gain, 3 ns lag,
       threshold of 1, 0.5 and 0.2 mV/ns
     - 131, 90 and 67 mV
     - the threshold, not the lag, sets the undershoot
   * - pull-down copy x4 against 20 uA, output x8 (same total gain)
     - 141 mV
     - 164 mV at ss_hot, against 135 mV and 156 mV with x2 and x16
   * - pull-down dead zone of 1.125 instead of 1.25
     - 118 mV
     - 137 mV at ss_hot, but 951 nA into the gate line at ff_hot and 9.9 uA
       at worst over 30 mismatch samples at tt
   * - the same with a 40 um by 1 um pfet sense pair
     - 142 mV
     - 164 mV at ss_hot, and still 615 nA over 30 mismatch samples
   * - committed before sizing: 4 uA diodes, 2 pF and 4 pF senses, x2 copies
       against a dead zone of 1.25, x16 and x10 outputs, L = 0.5 um and 1 um
       sense pairs (``signoff sim`` of the step bench)
     - 135 mV
     - 116.7 mV at ss_cold, 153.1 mV at ss_hot, 149.1 mV at ff_hot, peak
       1.223 V, release at most 116 mV
   * - sized by the regulator sizing run (``sizing/runs/chevlo``, 67
       simulations over three batches): 3.7 pF Miller, 2.4 pF and 4.3 pF
       senses, x15 and x8 outputs; amplifier and booster drawn and extracted
       (``signoff sim`` of the step bench at all four corners)
     - 146.5 mV
     - 131.9 mV at ss_cold (its own row, met), 168.8 mV at ss_hot and
       155.4 mV at ff_hot; peak 1.2358 V at tt, 1.2524 V at ss_hot and
       1.2573 V at ff_hot against 1.236 V; release at most 112.6 mV; turn-on
       delay 18.7 ns to 20.9 ns extracted (``boost`` bench)
   * - the sized booster with its sense diodes and dead zones at 8 uA and
       20 uA instead of 4 uA and 10 uA (scratch, ``boost`` bench extracted)
     - not run
     - turn-on delay 21.2 ns at ss_hot against 20.9 ns: the sense node
       followed VOUT as closely as at 4 uA, and the dead-zone sink's wider
       drain slowed ydn
   * - the sized booster with its pull-down output mirror at L = 0.15 um
       (scratch, ``boost`` bench extracted)
     - not run
     - turn-on delay 20.5 ns at ss_hot, 0.4 ns gained; the layout script's
       gate pitch broke the poly spacing rule at this length

The voltage-mode booster has no sense delay, but it turns a fall of VOUT into
current on the gate line, which integrates, and with the pass device that is a
second integrator, so at high gain the two halves drove each other. The
current-mode booster turns a fall into a displacement of the gate line, which
is first order, and it was kept.

Fix
===

The committed booster holds its sense diodes at 4 uA in the high range only
(EN, the high-range tail select, gates its bias), matches every copied current
with fingers of one width in one device, and sets the pfet sense pair at
L = 0.5 um and the nfet pair at L = 1 um, where the copy's higher drain
voltage no longer eats the dead zone (0.13 nA into the gate line at ff_hot and
0.22 nA at worst over 24 mismatch samples at tt, scratch runs of the cell
alone). Its turn-on delay on the droop of the load step is 17.2 ns to 19.2 ns
over the corners (``boost`` bench, schematic), short of the 10 ns that the
plan asked for. The sizing run set its sense capacitors and output ratios
(last row of the table). Drawn and extracted, the inner nodes of the booster
are slower by about 2 ns, and the undershoot at ss_hot and ff_hot and the
peak on the rising load at ss_hot and ff_hot stay above their rows' limits;
they are listed in ``signoff/pending`` with these figures. The trade between
the two is the output gain: more of it lowers the undershoot and raises the
peak, and the sizing run found no point that meets both at every corner on
the schematic (152 mV at ss_hot in its verifying run).
