==============================================
Turning sequencer: pull-up stack on the ramp
==============================================

Symptom
=======

The first form of the turning step slowed the rising sequence. Its ramp gate,
ABOVE or (RANGE and BELOW), had the pfet on ABOVE next to the slow node and the
RANGE and BELOW pfets in parallel next to the starved source. On the schematic
the dc bench read range_up_time 15.28 us at ss_cold against 14.92 us for the
chain it replaced, 11.27 us against 11.05 us at tt, 10.29 us against 10.01 us at
ss_hot and 8.05 us against 7.89 us at ff_hot. The falling sequence kept its time
(14.44 us at ss_cold in both).

Cause
=====

While a step ramps down in the rising sequence, ABOVE is low, so the pfet on it
conducts and ties the node between the stacks to the ramp. The ramp then carries
four pfet junctions where the inverter carried one, and each step took 2.4 %
longer at ss_cold.

Fix
===

The pfet on ABOVE sits next to the starved source and the RANGE and BELOW pfets
next to the ramp, which then carries two pfet drains while it ramps down. The dc
bench reads range_up_time 15.16 us at ss_cold, 11.05 us at tt, 10.13 us at
ss_hot and 7.86 us at ff_hot (schematic). Once the skew ramp took its RANGE
devices (see "Turning sequencer: a switch closed after the turn") it reads
15.24 us, 10.91 us, 10.03 us and 7.76 us. With 26 fF of wiring added on each
ramp and 14 fF on each skew node, as the drawn step holds, and the other four
blocks' merged extractions around the array, it reads 17.71 us up and
17.36 us down at ss_cold, against 17.59 us and 17.27 us for the replaced chain
in the same configuration and 17.47 us and 18.00 us for the replaced chain's
own extraction.
