==========================================
Pull-up held off after the switch opens
==========================================

Symptom
=======

A falling sequence turned back after segment 7's pull-up has returned throws
the segment's gate, held at VIN, onto the gate line when its switch closes
again. To give a quick turn the segment's gate still near the gate line, the
return of the pull-up was delayed. releaseb's rise was starved through a pfet
on ISEQ and loaded with a 5 um by 5 um MIM to VIN, so RELEASE fell 0.54 us
after LATE instead of at once. The switch's edges were those of the step as
committed.

The runs placed the pass array's schematic, with 27 fF added on each slow
ramp and 15 fF on each skew node, among the other four blocks' merged
extractions. A scratch deck of the same form as the range-turn bench turned
falling sequences back 2.0 us to 3.6 us after RANGE fell, in steps of 0.1 us,
at ss_cold and 1 mA (10 ns step limit):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Turn after RANGE fell
     - Step as committed
     - Pull-up held off
   * - 2.1 us to 2.3 us
     - 3.0 mV
     - 3.0 mV
   * - 2.4 us and 2.5 us
     - 45.40 and 45.23 mV
     - 3.03 and 3.07 mV
   * - 2.6 us
     - 44.95 mV
     - 45.73 mV
   * - 2.7 us to 3.6 us
     - 44.83 to 44.90 mV
     - 44.74 to 45.27 mV
   * - range_up_time, dc bench
     - 17.73 us
     - 17.97 us
   * - range_down_time, dc bench
     - 17.28 us
     - 17.78 us
   * - range_glitch, dc bench
     - 31.86 mV
     - 35.00 mV

Cause
=====

The hold-off only moves the window. A turn that comes after the delayed pull-up
has returned still meets a segment's gate at VIN, and the charge reaches the
gate line at once when the switch closes. A host can turn RANGE at any moment,
so the worst turn is no better. The falling sequence also ends 0.5 us later,
and range_glitch rose by 3.1 mV.

Status
======

Not kept. The kept step spreads the charge itself by starving the switch's
closing edges.
