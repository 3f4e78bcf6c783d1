=================================================
Booster: output sink held by the amplifier
=================================================

Symptom
=======

After the load falls from 10 mA to 50 uA the booster's pull-up half stops
with the pass array still above the load, and the output sink stops with it.
VOUT then stays high until the light-load amplifier has lifted the gate line.
On the schematic at tt the output was 33.4 mV off its level 1 us after the
edge at a 1.8 V input and 28.9 mV at 1.6 V (row step_settle, 12 mV).

Attempts
========

Every row is one change on top of the row before it, unless it says
otherwise. Figures are ``signoff sim --schematic`` runs of the ``step``
bench, of a scratch deck that holds the gate line at its rest level and
raises VOUT from its own level in 0.25 mV steps (threshold, the error at
which the held sink reaches 1 uA, 50 uA high range), and of a scratch
deck that reads the reading's rest at 5 uA and 50 uA over 30 mismatch
samples at tt.

From the row on the merged regulated sense halves on, the threshold comes
from the sink threshold bench, which holds the gate line and ramps VOUT
40 mV in 400 us, and the scratch rest deck also reads the reading with the
amplifier's IHOLD held at 0.95 V, so that a rest below zero keeps its sign,
and the booster's offset with its IHOLD held at 0.15 V.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Result
     - Reading
   * - A fifth of fold_b through xn4r (2 um beside 8 um of xn4) against a
       fifth of the mirror (xp2r, 3.2 um beside 12.8 um of xp2), the excess
       passed by xhr to a x410 sink on VOUT
     - reading 60 nA at rest at 50 uA, tt; sink 8.8 uA at rest;
       step_settle 18.5 mV at tt
     - xp2r carried 0.29 of xp1 and xn4r 0.157 of fold_b, because the
       fingers were of different widths; not kept
   * - The same split in fingers of one width (xp1, xp2 and xp2r at
       3.2 um, xn4 and xn4r at 2 um), 37 nA of offset (kept)
     - reading 2.85 nA at rest, 1.33 nA per mV of VOUT; threshold 27 mV;
       step_settle 32.5 mV at tt
     - the reading now rests near zero, and the offset leaves the sink out
       of the release tail
   * - Sink x980 (x20 into a pfet diode on VOUT, x48 onto VSS), offset
       about 20 nA (kept)
     - threshold 13.5 mV; step_settle 22.7 mV at tt
     - 1.3 mS with the gate line held, the phase bound of the plan
   * - Rest of the reading over 30 samples, tt, with the offset shorted
     - 5 uA: largest 13.6 nA, 25 of 30 above zero; 50 uA: largest
       20.5 nA
     - the narrow xn4r sets most of the spread; 20 nA at 50 uA would put the
       threshold above 12 mV
   * - Offset 15 nA in both ranges and another 10 nA in the low range
       (kept)
     - threshold 10.5 mV at tt, 7.7 mV at ss_hot; step_settle 21.5 mV at
       tt, 25.2 mV at ss_hot, 7.8 mV at ss_cold, 38.9 mV at ff_hot;
       release_low at least 1.1884 V, release_overshoot at most 126.0 mV
     - the low range keeps its margin over the 5 uA rest, and the high
       range meets the threshold
   * - The same, low-range step and rest rows
     - low_step 121.0 mV, 138.6 mV, 106.2 mV and 154.5 mV at tt, ss_hot,
       ss_cold and ff_hot, low_step_settle at most 4.93 us; iq_low
       15.98 uA at tt and 18.95 uA at ff_hot; sink_idle_mc at most
       1.74 nA over 30 samples
     - the sink is off at rest, and the low-range release still overshoots
       at ff_hot
   * - Sink path broken at IHOLD (sink loop bench), 120 nA pulled from the
       gate line at 50 uA and 160 nA at 5 uA so that the sink is on
     - 50 uA: margin 79.5 degrees at 1.07 MHz, gain margin 9.8 dB at
       2.49 MHz, tt; 5 uA: peak of the return ratio -4.1 dB
     - the gain margin, not the phase margin, bounds the sink near its
       present gain at 50 uA
   * - The same at ss_hot
     - 50 uA: margin 86.3 degrees at 0.99 MHz, gain margin 9.7 dB; 5 uA:
       margin 36.2 degrees at 1.54 MHz, gain margin 2.2 dB
     - the low range's sink loop misses the 45 degrees of the plan
   * - A second diode beside xsh1 in the low range (committed)
     - ss_hot, 5 uA: peak of the return ratio -6.4 dB, gain margin
       21.8 dB; 50 uA unchanged; step_settle 21.4 mV at tt and 25.4 mV at
       ss_hot; low_step 121.2 mV, 139.0 mV, 106.2 mV and 154.9 mV at tt,
       ss_hot, ss_cold and ff_hot, low_step_settle at most 4.73 us;
       sink_idle_mc at most 2.29 nA over 30 samples
     - the low range's sink gain is half the high range's, and its release
       barely moves
   * - The merged design with both regulated sense halves, offsets
       unchanged, rest over 30 samples at tt
     - signed rest at 50 uA 5.4 nA mean and 9.2 nA sigma, at 5 uA 6.0 nA
       and 8.4 nA in the high range; 2.7 nA and 7.8 nA at 50 uA, 2.9 nA and
       5.5 nA at 5 uA in the low range; sink at rest up to 13.1 uA in the
       high range, 2.0 nA in the low range
     - mean and 3 sigma come to 32.9 nA and 31.1 nA in the high range, and
       26.0 nA and 19.4 nA in the low range, so 15 nA and 25 nA leave
       samples on
   * - Offset from 3 sigma, xsho at L = 7.5 um, and xshl with a second
       device xshm in series at 0.42 um by 20 um in the high range
     - no operating point at ss_cold, every node not a number, in three
       decks of the whole regulator; the same decks solve with 0.5 um
       devices
     - the kit's nfet at 0.42 um by 20 um fails at ss -40 C; not kept
   * - The same at 0.5 um by 20 um each (kept): 27.7 nA in both ranges and
       5.8 nA more in the high range, 33.5 nA in all at tt
     - threshold 24.9 mV, 23.3 mV, 23.0 mV and 28.7 mV at tt, ss_cold,
       ss_hot and ff_hot (27.6 mV at tt with a 40 us ramp); over 30
       samples the sink at rest at most 1.75 nA, the offset 34.6 nA mean
       and 5.2 nA sigma in the high range, 28.5 nA and 4.4 nA in the low
       range, and the offset less the rest at least 9.0 nA and 5.7 nA
     - the offset that the rest needs costs 11 mV to 17 mV over the 12 mV
       aim; every sample is off at rest, but the offset's own spread leaves
       the offset less the rest about 3 nA below zero at 3 sigma
   * - The first cut's offsets (15 nA, 25 nA in the low range) on the
       merged netlist, for comparison
     - threshold 11.1 mV, 13.1 mV, 8.5 mV and 10.7 mV; step_settle 5.7 mV
       at tt, 25.2 mV at ss_cold and 39.2 mV at ff_hot; the other step
       rows within 0.6 mV of the row below at those corners
     - the 3 sigma offset adds 4.4 mV at ss_cold and 8.8 mV at ff_hot to
       step_settle
   * - Step and low-range step at the four corners with the 3 sigma offset
     - step_settle 5.3 mV, 29.6 mV, 8.6 mV and 48.0 mV at tt, ss_cold,
       ss_hot and ff_hot; release_overshoot 150.7 mV, 98.0 mV, 176.6 mV and
       150.8 mV; release_low at least 1.1726 V (ff_hot); step_peak
       1.3383 V at ff_hot with a 1.95 V input, at most 1.1976 V elsewhere;
       undershoot at most 115.8 mV at 1.6 V; low_step 123.3 mV, 113.2 mV,
       136.7 mV and 119.2 mV, low_step_settle at most 4.76 us; ea_gain
       63.5 dB at ss_cold
     - release_overshoot and the ff_hot peak are the same with the first
       cut's offsets at tt, ss_cold and ff_hot, so the sink does not set
       them
   * - Sink loop bench at the four corners, 200 nA pulled from the gate line
       at 50 uA and 180 nA at 5 uA
     - 50 uA: margin 86.9, 84.1, 96.5 and 80.4 degrees at 1.03 MHz,
       1.15 MHz, 0.96 MHz and 0.90 MHz, gain margin 10.6 dB to 11.1 dB;
       5 uA: peak of the return ratio -3.9, -9.6, -10.9 and -2.9 dB, gain
       margin 19.6 dB to 22.5 dB (tt, ss_cold, ss_hot, ff_hot)
     - the sink loop keeps the plan's 45 degrees at both loads

Causes
======

The reading's offset must sit above its rest over mismatch, and that rest
scales with the branch current, while the reading's slope scales with the
input pair's transconductance. At 5 uA the branch carries 0.25 uA against
5.9 uS and at 50 uA 0.43 uA against 15.7 uS. On the merged design the rest
spreads by 8 nA to 9 nA sigma at 50 uA in either range, most of it from the
single 2 um finger of xn4r against xn4, and the reading moves about 1.1 nA
per mV of VOUT with the gate line held. An offset of mean and 3 sigma
therefore sits 23 mV to 29 mV of VOUT above the rest, so the 12 mV
threshold and an offset from 3 sigma cannot both hold with this reading. A
wider xn4r lowers the spread only with xn4 and the fold branch resized
beside it. The offset's own spread, 5.2 nA sigma in the high range from
the offset mirror against fixed_ref, comes on top of the rest's.

The sink's gain is bounded by the resonance near 2.5 MHz at 50 uA, which
leaves about 11 dB of gain margin with the present x980. The larger error
at ff_hot with a 1.95 V input was not traced further.

Fix
===

None kept. The sink held on by the amplifier's reading was built and run on
the schematic: a fifth of each of the amplifier's output branches met on a
node whose sourcing excess passed on a port IHOLD to the booster, which took
an offset from it and mirrored the rest x980 onto VOUT (x490 in the low
range), shorted above the gate line's bound and emptied while the pull-down
half fired. Its loop through the amplifier kept 80 degrees to 97 degrees at
50 uA and stayed below unity at 5 uA. With an offset from the mean and
3 sigma of the rest its threshold was 23.0 mV to 28.7 mV at 50 uA against
12 mV, and with the first offsets (15 nA and 25 nA) samples idled the sink
on at up to 13.1 uA. Neither meets plan 11.2, so the committed booster keeps
the output sink fed from the pull-up half, and step_settle stays on the
pending list with its figure. A reading with its spread cut far enough
needs the amplifier's output branch resized beside it.
