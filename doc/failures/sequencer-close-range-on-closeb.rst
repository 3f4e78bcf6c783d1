==============================================
Starved close with RANGE on CLOSEB alone
==============================================

Symptom
=======

A segment turned back after its pull-up had returned throws its gate, held at
VIN, onto the gate line when its switch closes again, and the output fell
45 mV at ss_cold and 1 mA. The first fix starved the switch's closing edges:
CLOSEB's fall through an nfet on NBIAS, with an nfet on RANGE in series, and
CLOSE's rise through a pfet on ISEQ. The opening edges stayed fast. The dip
fell to about 20 mV, but a RANGE fall just after CLOSEB had passed the
inverter's threshold left CLOSE rising, so the switch finished closing after
the turn. In a rising sequence turned back 2.627 us after RANGE rose, CLOSE1
crossed half the input 76 ns after RANGE fell, segment 1's gate reached the
gate line, and the switch opened again 0.66 us after the fall.

The runs placed the pass array's schematic, with 27 fF added on each slow
ramp and 15 fF on each skew node, among the other four blocks' merged
extractions (``signoff sim`` on a scratch configuration, range-turn and dc
benches, 10 ns step limit). Turns were also swept in scratch decks of the
same form as the range-turn bench, 2.0 us to 3.6 us after RANGE fell and
2.2 us to 3.0 us after it rose. The range-turn bench at ss_cold and 1 mA gave
these excursions:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Case
     - Step as committed
     - Starved close, RANGE on CLOSEB
   * - 0, rise turned at 0.99 T
     - 24.30 mV
     - 12.57 mV
   * - 1 to 3, rise turned at 2.5 T, 4.9 T, 6.2 T
     - 31.78 to 32.31 mV
     - 31.81 to 31.83 mV
   * - 4, fall turned at 0.99 T
     - 45.02 mV
     - 20.09 mV
   * - 5 to 7, fall turned at 2.5 T, 4.9 T, 6.2 T
     - 44.83 to 44.85 mV
     - 20.27 to 32.62 mV
   * - Worst falling turn of the sweep
     - 45.51 mV
     - 20.21 mV
   * - range_up_time, dc bench
     - 17.73 us
     - 17.99 us
   * - range_down_time, dc bench
     - 17.28 us
     - 17.38 us
   * - range_glitch, dc bench
     - 31.86 mV
     - 29.97 mV

Cause
=====

Only CLOSEB waited on RANGE. Once CLOSEB is below the inverter's threshold,
CLOSE rises from its starved source whatever RANGE does, and the nfet half
closes. The bench allows 100 ns after a RANGE edge, so it counted no switch
against RANGE. These runs carried no wiring on CLOSE and CLOSEB, where the
drawn array holds about 21 fF and 26 fF. CLOSE's starved rise slows in
proportion, so the drawn array would cross later than 100 ns. That is an
estimate and was not run.

Status
======

Not kept. The kept step also holds CLOSE's rise while RANGE is low, through a
pfet on RANGEB in its starved stack.
