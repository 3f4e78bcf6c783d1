======================================
Line step: the output in the low range
======================================

Symptom
=======

With the input stepped from 1.6 V to 1.95 V and back in 1 us at 1 mA in the
low range, VOUT rises from its level of 1.1803 V to 1.2221 V on the rising
edge and falls to 1.1351 V on the falling edge at tt (line_step bench,
schematic of the regulator with both booster halves regulated), against the
band of 1.164 V to 1.236 V (row line_low). The high range at 10 mA stays
between 1.1836 V and 1.1993 V. Each excursion builds up while the input
moves and is gone about 0.5 us after the edge ends.

Attempts
========

All figures are from the line_step bench at tt on the schematic, low range.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - booster as before, sense nodes held by diodes
     - 1.1322 V to 1.2359 V
     - the pull-down half's pfet diode hangs from VIN, and its copy node rose
       by 476 mV on the rising edge
   * - both halves with the regulated sense, pull-down output x5
     - 1.1351 V to 1.2221 V
     - the rise shrank with the pull-down half off the input's slope; the
       dip did not move
   * - pull-down output back at x14
     - 1.1350 V
     - the booster's drive does not set the dip
   * - the amplifier's fixed low-range tail tripled (xpt0 from 0.825 um to
       2.475 um)
     - 1.1372 V
     - the amplifier's current is not the limit either
   * - 2 pF from VIN to the gate line; then 1 pF from VIN to each bias
       line (iea, ibst, iseq); then 1 pF from VIN to the amplifier's
       mirror gate and mirror cascode bias
     - 1.1342 V, 1.1353 V, 1.1347 V
     - none of these nodes' lag behind the input sets the excursion

Cause
=====

Not found. Inner nodes saved at tt show the pass array's source-gate voltage
within 10 mV of its rest through each edge and FB about 12 mV above VREF
through the rising edge, so the loop holds an error while the input moves.
The amplifier's mirror gate lags the input by 26 mV on the rising edge and
40 mV on the falling one, but a capacitor that makes it follow the input
leaves the excursion as it was.

Fix
===

None yet. The row line_low stays on the pending list with its figure.
