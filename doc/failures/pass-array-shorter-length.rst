====================================================
Pass array at L = 0.18 um with the booster as it is
====================================================

Symptom
=======

The undershoot at ss_hot stays above its row (164.6 mV against 150 mV, sign-off
run, amplifier and booster extracted). The pass array presents about 3.6 pF of
the 7 pF to 10 pF on the gate line, and a shorter array moves less charge in
every load step.

Attempts
========

Every pass segment, every sense finger and the booster's bound finger were moved
from L = 0.25 um to L = 0.18 um together, with the booster unchanged. Step, drop
and leak benches, ``signoff sim`` with the amplifier and booster extracted, step
at a 1.6 V input:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Array
     - Undershoot, ss_hot
     - Peak on the rising load
     - release_low
     - Settling error
     - Dropout, ss_cold
     - Leakage, ff_hot
   * - 8 x 300 um, L = 0.25 um (committed)
     - 164.6 mV
     - 1.2341 V
     - 1.1676 V
     - 42.5 mV
     - 170.8 mV
     - 2.6 nA
   * - 8 x 300 um, L = 0.18 um
     - 165.9 mV
     - 1.2617 V
     - 1.1697 V
     - 48.0 mV
     - 97.3 mV
     - 210.5 nA
   * - 8 x 200 um, L = 0.18 um
     - 160.6 mV
     - 1.2435 V
     - 1.1704 V
     - 30.2 mV
     - 144.4 mV
     - 148.6 nA

Cause
=====

The shorter array is stronger for its gate voltage, so the booster's output
gain, sized for the longer array, now overdrives the gate line on the rising
load and the peak leaves its band. Less gate charge alone takes only 4 mV off
the undershoot at ss_hot. The leakage rises 57 to 80 times, still inside the
500 nA row.

Status
======

Not committed. The re-size needs the booster's output counts and sense widths
re-sized with it, which is the sizing run of the revised plan, not yet repeated.
