=======================================================
Feedforward sinks took the amplifier's gain below 60 dB
=======================================================

Symptom
=======

With the amplifier drawn again for its new devices (the feedforward MIMs
xff1 to xff4, the sinks xn1f and xn2f, the reference gate's string xrr1 to
xrr4 and its capacitor xcr), ``signoff run signoff/chevlo_ea.toml -j 2``
passed DRC, LVS, extraction and the layout fault, and missed ea_gain at
ss_cold. The schematic misses it by the same amount, so the drawing is not
the cause.

The table below gives the row's figure on each netlist, in dB against a
limit of at least 60 dB. The extracted figures are those of that sign-off
run, and the schematic figures those of ``signoff sim
signoff/chevlo_ea.toml ea_gain --corner ss_cold,tt,ss_hot,ff_hot
--schematic``.

+---------+-----------+-----------+-------------------------------+
| Corner  | Extracted | Schematic | Schematic without xn1f, xn2f  |
+=========+===========+===========+===============================+
| tt      | 61.739    | 61.740    | 64.64                         |
+---------+-----------+-----------+-------------------------------+
| ss_cold | 59.196    | 59.228    | no figure                     |
+---------+-----------+-----------+-------------------------------+
| ss_hot  | 60.119    | 60.148    | 63.17                         |
+---------+-----------+-----------+-------------------------------+
| ff_hot  | 61.256    | 61.225    | not run                       |
+---------+-----------+-----------+-------------------------------+

The last column comes from copies of the schematic run folders with xn1f and
xn2f deleted from ``cells.spice``, run with ``ngspice -b run.sp`` and a
start-up file that sets ``ngbehavior=hsa`` as the sign-off does. At ss_cold
that copy settled with 3.76 mA through the pass array, so the bench printed
no gain. The README's drawn-block table gives 62.471 dB at ss_cold for the
amplifier before the new devices.

Cause
=====

Taking the two 1.8 uA sinks out alone gives back about 3 dB at tt and at
ss_hot. They add their current to each folding branch, so the cascodes and
the mirror carry more and the output resistance at GATE falls while the
input pair's gm stays where it was. That reading of the branch currents was
not run apart.

Status
======

Open. The amplifier's schematic is fixed for the layout work, so the row
stays missed until the sinks' current, or the cascode's output resistance, is
revisited in the circuit.
