================================================
Floating MIM dummies stalled the operating point
================================================

Symptom
=======

With chevlo_comp drawn and extracted, the whole-circuit step bench at
ss_cold refused its run: ngspice reported a singular matrix at a net of the
compensation cell (``net_56_3_n4_3_m3``), true gmin stepping and source
stepping failed, and the transient operating point took over. The cell's own
configuration had passed DRC, LVS and extraction, because its bench starts
from a supply ramp and never solves a whole operating point.

Cause
=====

Each dummy unit of the MIM ring had its top plate shorted to its bottom plate
and nothing else, so every dummy was a net joined to the rest of the circuit
through wiring capacitance only. Such a net has no DC path, and the ring of
five columns by two rows has 18 of them.

Fix
===

The script joins the dummy plates on met3 across the gaps of the ring and
ties the ring to VSS at its lower left corner. The extracted netlist then
has every dummy unit on VSS, LVS drops them as shorted dummies, and the step
bench at ss_cold runs from a converged operating point: 136.6 mV of
undershoot on the extracted core before the sizing run (``signoff sim`` of
the step bench), against 116.7 mV on the schematic.
