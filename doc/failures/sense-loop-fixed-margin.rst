=====================================================
Sense loop: a fixed sink margin collapses the mirror
=====================================================

Symptom
=======

The return ratio of the loop bench has the phase of positive feedback at
10 mHz at 10 mA (tt, ss_hot and ff_hot) and at 1 mA in the low range (tt,
ss_cold and ff_hot), row loop_sign (``signoff sim signoff/chevlo.toml loop``
at the four corners, amplifier and compensation extracted). The phase margins
themselves are met, so the regulator is only conditionally stable.

Cause
=====

The sensed sinks are meant to carry 0.6 of finger F each against 0.5 of finger
T in each input device, which leaves a margin that grows with the load. In the
kit's models a mirror ratio holds only between equal fingers: the sinks have
4.8 um fingers and their diode 8 um fingers, and at ss_cold and 10 mA they carry
0.54 of F, not 0.6 (device currents read from the operating point of the loop
deck). So each fold branch gains a common-mode current of about 0.04 of the
load's sensed current. The mirror and cascodes pass a small part of a
common-mode change to the gate line, and behind the gain of the output node
that part closes a loop of the gate line onto itself, with a sign that
differs between corners. The low range adds 0.2 of F to each sink and has the
larger excess.

Attempt
=======

One attempt was made on the schematic. The sinks were cut to exactly half of
their diode (equal 8 um fingers, 0.50 of the diode's current when the fold
node sits at the diode's voltage), the low-range additions were removed, and a
fixed 4 uA (low range) or 10 uA (high range) went into the sense diode, so each
fold branch carried a fixed 2 uA or 5 uA margin. Results, loop and dc benches
at the four corners, schematic:

- at tt the loop stayed stable (61 to 87 degrees), but at ss_cold in the high
  range at 50 uA the output settled at 1.2415 V. The mirror's pfets (W/L of 1)
  need 1.48 V of V_SG at 3.75 uA at ss -40 C, so with a 1.6 V input the mirror
  dropped into triode and the gate line could not rise to its light-load
  level;
- the sink ratio fell to 0.46 where the fold node sits at 0.18 V against the
  diode's 0.70 V, so the common-mode change was not removed but reversed;
- the margin flows in the wide sensed sinks, which are in weak inversion; at
  light load their transconductance is several times that of the input pair,
  so their offset would dominate the mismatch run.

The inner loop's gain is the transconductance that the sense path adds from
the gate line back onto it, times the amplifier's output resistance at the
gate line with the main loop broken. By hand estimate, not simulated, that
resistance is of the order of 100 MOhm at 10 mA and finger F has about 0.4 mS,
so a 1 % difference between the two sensed sinks already makes the gain
several hundred, of either sign; the kit's mismatch slope gives about 2.5 %
for one such sink in weak inversion. Exact
ratios and margins cannot hold it under 0.5 at 3 sigma while the sensed
current reaches the fold branches at DC.

Status
======

Superseded by the note "Sense loop: a sign from one sink finger", which
fixes the sign with one sink finger and records the window of its size. The
hand estimate above does not hold. Measured with the array's gate held and
free, the inner gain at 10 mA was +0.29 to +2.90 over the corners on the
schematic, not several hundred, because the input pair answers a
proportional sink excess with a proportional split of the tail.
