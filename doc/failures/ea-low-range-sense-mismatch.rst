==========================================================
Amplifier dead at 1 mA in the low range on sense mismatch
==========================================================

Symptom
=======

In the CI run of the drawn core (``signoff run signoff/chevlo.toml``, the dc
bench at tt over 30 mismatch samples, amplifier and booster extracted), row
vout_low_mc failed at 0.789 V against 1.164 V. A rerun of the same 30 samples
(``signoff sim signoff/chevlo.toml dc --corner tt --samples 30``) showed four
samples (10, 13, 16 and 24) whose output sat at 0.82 V to 0.93 V in the low
range at 1 mA, and at 1.19 V to 1.20 V in every other window.

Cause
=====

Device currents read from sample 10 at 1 mA in the low range: sense finger T
of the first segment carried 6.54 uA and finger F 4.96 uA, a ratio of 1.32.
With the 0.43 uA of fixed tail, each input device had 3.49 uA to deliver at
balance, while each folding sink, 0.6 of F plus its fixed 0.44 uA, could take
3.42 uA. Both cascodes were cut off (0.2 fA and 5 fA), both folding nodes rose
to the tail voltage (1.04 V and 0.75 V against 0.23 V when it works), and
GATE was left with no drive at all, 9 mV above where the pass array would
carry the load at 1.2 V.

In the low range only the first segment's two fingers carry the sensed
current, and each is one narrow device (W = 1.335 um, L = 0.25 um). Over 300
pairs of such fingers at the bias of this case, in one mismatch run of the
kit's models, the ratio of T to F had a standard deviation of 12.8 %; the 20 %
of margin of the 0.6 ratio is 1.6 sigma. A wider or longer finger was no way
out: at 4 times the width, which would also take 4 times the sensed
current, the spread fell only to 7.6 %, and a longer finger
of the same W/L carried 6.7 times less current than a 0.25 um finger, so it
no longer tracks the pass segments. Raising the sink ratio to 0.8 in both
ranges cost 15 dB of amplifier gain at 10 mA (51.3 dB against the 60 dB of
row ea_gain, schematic, ff_hot), where the eight finger pairs of the high
range average the spread to 4.5 % and need no more margin.

Fix
===

The low range alone adds 0.2 of F to each sink: xn1l and xn2l in chevlo_ea,
a third of the width of the sensed sinks, on switches that the range inverter
closes in the low range. The cascodes then keep current up to a finger ratio
of 1.6, 4.7 sigma. In the high range nothing changes. The same 30 samples
then regulate in every window (figures in the README, from the same command).

The sensed sinks were later redrawn as unit fingers with an exact 0.6 ratio,
where they had carried 0.54 of their diode. The low-range addition was then
cut to 0.1 of F, which keeps current up to a finger ratio of about 1.49
(3.8 sigma) and halves its share of the spread of the sense loop's sign
(note "Sense loop: a sign from one sink finger").
