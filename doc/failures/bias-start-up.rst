=========================================================
Bias starts late after a fast ramp, and READY rises early
=========================================================

Symptom
=======

The bias bench (the bias alone, each output into its next stage's input
diode, 1 us input ramp) missed ``bias_start`` (10 us at most) at ss_hot. The
drawn and extracted block read 9.665 us at tt, 11.651 us at ss_cold,
17.744 us at ss_hot and 9.204 us at ff_hot. The schematic read 8.283, 8.382,
14.248 and 9.380 us, so the circuit itself missed at ss_hot.

On the schematic READY also rose during the ramp, while IEA was only 1 nA to
20 nA, and fell again before its final rise (high from 0.39 us to 2.26 us at
tt, final rise at 7.25 us). READY holds the trim register in reset while it
is low, so it must stay low until the core carries current. The bench's
``ready_early_us`` (the longest time READY stays above half the input before
IEA first reaches half its final value) read 1.87, 5.73, 2.31 and 1.58 us at
the four corners. At ff_hot the figure holds the final rise at 5.5 us, which
comes before IEA is at half its value.

Cause
=====

The start chain is 12 lvt units of 0.5 um by 20 um in series with their
gates on the cascode line. During a fast ramp its channel is inverted and
about 1 pF of gate capacitance couples the input onto the cascode line, and
through xrcas onto ngate, up to about 0.45 V. There xsense conducts, while
the 240 um channel needs about 10 us for its charge to arrive at the far
end. At ss_hot the current out of the chain's last unit was 0.1 nA for the
first 3 us and 20 nA after 10 us, against 40 nA to 90 nA into its first unit
(0 V meters in a scratch copy of the cell). The start node stayed below
50 mV, the injector stayed off, and the core crept up by its own loop gain
at a few nA until about 11 us. Wire capacitance from VIN to the cascode line
(59 fF in Magic's extraction) lifts the line further.

READY compares a pfet copy against an nfet unit of the core, a ratio that
holds at any current, so a core creeping at a few nA already lifts it. The
ramp also couples rdy_sense up through the drain of xrdyp, and xrdyclr,
whose gate is the start node, is off while the start node is held low.

Attempts
========

Each row gives ``bias_start`` and ``ready_early_us`` at tt, ss_cold, ss_hot
and ff_hot from the bias bench. Scratch copies of the cell were run with the
bench's deck. Extracted rows of the first attempts add the new device to the
earlier extraction by hand. The last row is the drawn cell, extracted by
``signoff extract``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Netlist
     - bias_start (us)
     - ready_early_us
     - Kept
   * - first cut
     - schematic
     - 8.28, 8.38, 14.25, 9.38
     - 1.87, 5.73, 2.31, 1.58
     -
   * - first cut
     - extracted
     - 9.67, 11.65, 17.74, 9.20
     - 0.83, 7.90, 0.66, 0.53
     -
   * - 1. xsense of one mirror unit (1 um by 5 um) in place of 13
     - schematic
     - 5.86, 6.48, 7.93, 5.24
     - 1.84, 3.77, 2.26, 0.99
     - no
   * - 2. kick, a 4 um by 4 um pfet from VIN to the start node
     - schematic
     - 4.79, 2.58, 3.16, 6.10
     - 0.006, 0.002, 0.030, 0.080
     - yes
   * - 2. the same
     - extracted
     - 5.28, 2.92, 3.53, 6.40
     - 0, 0, 0, 0
     -
   * - 3. kick, with the chain's gates on READY
     - schematic
     - 2.16, 2.27, 2.31, 2.07
     - 0.43, 0.57, 0.46, 0.35
     - no
   * - 4. kick and a 4 um by 4 um hold-down from rdy_sense to VSS
     - schematic
     - 4.72, 2.58, 2.89, 6.10
     - 0, 0, 0, 0
     - yes
   * - 4. the same, drawn
     - extracted
     - 4.97, 3.08, 3.93, 6.38
     - 0, 0, 0, 0
     - yes

A weaker xsense (attempt 1) lets the chain lift the start node sooner, but
the start still waits for the chain's charge and comes after the ramp, and
READY still rises early. A 1 um by 1.5 um xsense read 6.18, 6.70, 8.44 and
5.33 us. The kick (attempt 2) couples the ramp onto the start node, so the
injector pulls the pfet mirror on during the ramp and IEA is at half its
value by 0.8 us to 1.0 us. A 2 um by 2 um kick was too small at ss_hot
(14.79 us). The kick left READY above half the input for up to 80 ns near
the end of the ramp on the schematic.

With the chain's gates on READY (attempt 3) the chain turns off once READY
rises, no longer couples the cascode line, and idles at no current. Its
1 pF of gate capacitance then couples the ramp onto READY, which follows the
input until about 0.6 V, so it was dropped.

The hold-down (attempt 4) keeps rdy_sense low while the ramp couples it, and
delays READY's rise until IEA is past half its value. Smaller hold-downs of
2 um by 2 um and 1 um by 2 um left pulses of 10 ns and 24 ns at ss_hot.

Fix
===

The block keeps the kick ``xkick`` (pfet_01v8, 4 um by 4 um, about 130 fF)
from VIN to the start node and the hold-down ``xrdycap`` (nfet_01v8,
4 um by 4 um) from rdy_sense to VSS. Neither carries current at rest. The
chain idles at 42.0 nA at ff_hot (0 V meter between VIN and its first unit,
at the end of the bias bench), and the bias draws 3.755 uA from the input,
both the same as before. Drawn and extracted, ``bias_start`` reads 4.97,
3.08, 3.93 and 6.38 us, and ``ready_early_us`` reads 0 at every corner.
The whole circuit's start bench, every drawn block extracted, settles
15.8 us after the 1 us ramp and regulates from 1.388 V on the 100 us ramp at
ss_cold, and settles 11.8 us and 16.0 us after the two ramps at ss_hot. At tt
the dc bench reads 15.985 uA for ``iq_low`` and 38.727 uA for ``iq_high``.

The remaining time at tt and ff_hot is IEA settling into its 3 % band.
The kick lifts the cascode line to 1.2 V to 1.5 V and turns the chain off.
As the line comes back the chain's channels fill again over about 10 us,
their charge flows through the gates into the cascode line, and it holds
the core about 15 % high at 2 us at ff_hot.
