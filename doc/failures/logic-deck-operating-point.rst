==================================================
Logic testbench's operating point by gmin stepping
==================================================

Symptom
=======

On another machine the trim register's logic testbench met "singular matrix:
check node vin" at its operating point, gmin stepping recovered it, and the
bench rightly refused the run, so logic_bench gave no value. Here the log held
no such line, but every run of the deck had gone through dynamic gmin stepping
as well, on the card of every run.

Cause
=====

The deck started at the full supply with VOUT set to 1.2 V. From Newton's first
guess the model's mirror gates, hold nodes and gate line, where every current
saturates, took steps of kilovolts (the gate line reached -5030 V and the
pull-up hold node -3311 V) and the currents at VIN became NaN. Once those nodes
were held to their rails, the gate line and VOUT still formed a loop of a
gain near 1e4 whose saturated amplifier sent the gate line from one rail to
the other, and TRIM reads code 0 at the operating point because the bridges
start low, so VOUT's level there is 1.158 V and not the 1.2 V of the nodeset.

Attempts
========

Each was run on the logic deck's operating point with the card of the
sign-off run at tt.

- A nodeset on the model's inner nodes. ngspice resolves nodesets while it
  reads the netlist, before the OSDI device has made its inner nodes, and
  warns "Nodeset on non-existent node" for every one.
- A step limit on the gate line through ``$limit`` with a function of the
  model's own, which did not change the number of iterations, and OpenVAF's
  fetlim on the array's V_SG, which ngspice applies but which did not help.
  pnjlim itself works (a diode deck took 7 iterations against 47).
- A form of the amplifier for the operating point alone by
  ``analysis("static")``, which ngspice's OSDI leaves false during a
  transient's operating point.
- The rails alone, with VOUT set to 1.2 V: gmin stepping as before.
- VOUT set just below its level at code 0. The deck converged directly from
  0 mV and from 2 mV to 18 mV below 1.1583 V, but not from 0.2 mV to 1.5 mV
  below. The model bench's step deck at code 16 converged from 3.5 mV,
  4.9 mV, 11 mV and 16 mV below its level of 1.1959 V, but not from 3.9 mV,
  5.4 mV, 5.9 mV or 26 mV below. Kept for a commit, and dropped because no
  offset holds on every card.

Fix
===

The inner nodes keep their rails (1 mS beyond each, under 1 pA inside). The
deck starts with VIN and the load at zero, where the operating point is the
model at rest, ramps VIN in 1 us and the load to 50 uA by 2 us, and the model
has settled by 8 us, inside the first read window, which ends at 20 us. The
bench refuses a log that holds gmin or source stepping, and the card test
runs the deck's operating point on the cards of both copies of its case. The
sign-off run's logic bench at tt gave no failure in 51 checks and 1.1958 V at
code 16, as before.
