====================================================
Gate line after the booster: the tail's charge on FB
====================================================

Symptom
=======

Once the booster stops, only the amplifier moves the gate line, through the
Miller capacitor. After the rising load step of the step bench at ss_hot and
1.6 V on the schematic (``signoff sim signoff/chevlo.toml step --corner
ss_hot --schematic``), VOUT was 25.5 mV under its final level 300 ns after
the edge ended and 2.8 mV under it at 1 us. After the release it stood
77.7 mV over its final level at the end of the edge, 79.9 mV at 200 ns and
46.5 mV at 1 us, and step_settle read 46.07 mV against 12 mV. The
review's extracted run showed the same return, with the amplifier's net
output at 0.47 uA 300 ns after the edge while VOUT was 40 mV low.

Reading
=======

The bench ``step_small`` (``benches/step_small.sp``) steps the load by a
small amount on top of 10 mA and of 50 uA in the high range, with the sensed
tail current, the sensed sink current into the sense mirror's diode and the
amplifier's output into GATE read through 0 V sources. The figures below
are from ``signoff sim signoff/chevlo.toml step_small --corner ss_hot
--schematic`` on the circuit before the fix. The rest figures are VOUT's
distance from its final level after the rising edge ends, and a settling
time is the last instant, counted from the end of the edge, at which the
quantity stands more than 5 % of its move away from its final level.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure, ss_hot, schematic
     - 10 mA to 10.5 mA
     - 50 uA to 100 uA
   * - VOUT rest at 300 ns and at 1 us
     - 0.617 mV, 0.069 mV
     - 42.6 mV, 16.6 mV
   * - Sensed tail current's move, settling
     - 2.37 uA, 0 ns
     - 0.42 uA, 1426 ns
   * - Sensed sink current's move, settling
     - 2.37 uA, 0 ns
     - 0.43 uA, 1416 ns
   * - sense_sink settling
     - 0.1 ns
     - 1356 ns
   * - FB less VOUT / 2 at 300 ns, against its final value
     - +0.273 mV
     - -3.63 mV
   * - Amplifier output at 300 ns
     - -8.8 nA
     - -343 nA

At 10 mA the sensed currents and the sense mirror had settled by the end of
the edge, and the fold nodes within 50 ns, while VOUT still stood 0.6 mV
low at 300 ns. FB stood 0.27 mV above VOUT / 2 over that time, so the
amplifier saw almost no error and gave 8.8 nA (a waveform read at
100 ns: VOUT 1.15 mV low, FB 0.06 mV off its final level, FB less VOUT / 2
+0.51 mV). At 50 uA every sensed quantity follows the gate line, and the
return is the slow light-load loop itself.

Two scratch copies of the run folder were rerun with ngspice at 10 mA
(VOUT at 100 ns, 300 ns and 500 ns after the edge ends):

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Scratch change
     - VOUT rest
   * - none
     - -1.15 mV, -0.62 mV, -0.33 mV
   * - FB driven by an ideal VOUT / 2 in place of the divider
     - -0.08 mV, 0.00 mV, 0.00 mV
   * - the amplifier's tail fed by a fixed 56.5 uA in place of the
       sensed current
     - -0.17 mV, -0.09 mV, -0.05 mV

Cause
=====

The slow return is a pole-zero doublet of the load-tracking bias, but not
through the sensed currents' own settling: they follow the gate line at once
at 10 mA. The sensed tail current moves SNST with the input pair's Vsg (3.9
mV for the 0.5 mA step, and from 0.894 V at 50 uA to 1.145 V at 10 mA in the
operating points of the same runs), and each gate of
the pair takes that move as charge through its Cgs. VREF, driven through
1 kOhm, sheds it at once. FB sheds it only through the divider, a few
hundred nanoseconds, and the loop holds FB at the reference meanwhile, so
VOUT holds the charge's offset until it drains. The tail's fall after a
release gives the same charge with the other sign. The remaining 0.17 mV with the
tail fixed is the divider's own ratio at high frequency against its DC
ratio, and it belongs to the divider.

Fix
===

The reference gate of the pair sits behind a resistor and a MIM like FB's,
so the charge lands on both gates alike. Values were chosen with scratch
copies of the 10 mA run at ss_hot (VOUT at 100 ns, 300 ns, 500 ns):

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - Reference input
     - VOUT rest
   * - three 25 kOhm units and 1.4 kOhm, 1.41 pF
     - -0.37 mV, -0.26 mV, -0.15 mV
   * - three units and 9.4 kOhm, 1.41 pF
     - -0.32 mV, -0.20 mV, -0.11 mV
   * - three units and 9.4 kOhm, 1.81 pF
     - -0.43 mV, -0.19 mV, -0.08 mV
   * - four units, 1.41 pF (drawn and extracted)
     - -0.26 mV, -0.12 mV, -0.05 mV
   * - four units, 1.81 pF
     - -0.38 mV, -0.11 mV, -0.02 mV, +0.01 mV at 1 us

Four units and 1.41 pF bring the rest to the tail-fixed case. With them
``step_small`` at ss_hot reads a rest of 0.115 mV at 300 ns and 0.008 mV at
1 us for the 10 mA case (0.617 mV and 0.069 mV before), and the 50 uA case
is unchanged (42.8 mV and 16.0 mV). In the step bench at ss_hot and 1.6 V
the rising step is 6.3 mV low at 300 ns and 0.4 mV at 1 us (25.5 mV and
2.8 mV before), and the release stands 33.3 mV over its final level at 1 us
(46.5 mV before).

Release
=======

The release is not slew-limited. The drive bench (``benches/ea_drive.sp``,
``signoff sim signoff/chevlo.toml ea_drive --corner ss_hot --schematic``)
holds the gate line at its 50 uA level and sweeps the error at VOUT to
150 mV each way. With the fix the amplifier's current grows with the error
over the whole sweep and compresses a little, 5.45 uS of I(e) / e at 10 mV
and 5.02 uS at 140 mV (0.70 uA), and its largest ratio is 6.05 uS (5.90 uS
before the fix) against the bound of 8.1 uS. That gain already puts the
light-load loop past critical damping, which C_c^2 gm_pass / (4 C_g C_L),
about 2 uS, marks. Its decay is then C_c gm_pass / (2 C_g C_L), 1.09e6 per
second at 54 uA, whatever the drive, so a class-AB output, which the bound
would allow to raise the drive by a factor of 1.3 at most, was not tried.

The release's excess at the end of its edge, now printed by the step bench
as release_excess_mv, is 76.0 mV at ss_hot and 1.6 V, and at that rate at
least 25.5 mV of it is left 1 us later, against the 33.3 mV measured. At
ff_hot and 1.95 V VOUT rises another 47 mV after the edge, because the array
still carries more than the load where the pull-up half stops. The release
watch (``benches/release_watch.sp``) shows no cycling at ss_hot or ff_hot: in
the high range VOUT moves by 0.002 mV at most over the last 10 us of the
20 us after the release, and in the low range its slow ring decays (at
ss_hot, counted from the end of the edge, 17.0 mV low at 9 us, 1.6 mV high at
15.5 us and 0.1 mV at 20 us, so its peak-to-peak over the last 10 us reads
15.1 mV at ss_hot and 6.8 mV at ff_hot).

Extracted
=========

The reference input was drawn (the four units in one row with a dummy at
each end, the MIM in a dummy ring above the amplifier's stack) and the whole
circuit's configuration was run with every block's merged extraction
(``signoff run signoff/chevlo.toml`` on commit 5a55215). The table gives
the step bench's figures against the same run on the circuit before the fix
(commit ddd3e1e).

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Row, extracted
     - before the fix
     - with the reference input
   * - step_settle, tt, ss_cold, ss_hot, ff_hot
     - 16.7 mV, 22.9 mV, 35.0 mV, 9.1 mV
     - 30.6 mV, 37.3 mV, 20.3 mV, 21.1 mV
   * - release_low, worst
     - 1.1754 V at ss_cold
     - 1.1608 V at ss_cold, against 1.164 V
   * - ea_gain at ss_cold (amplifier's configuration)
     - 62.47 dB
     - 62.47 dB

At ss_cold the release now overshoots to 1.263 V and VOUT then falls
through its level to 1.161 V 0.9 us after the edge, where the schematic
gives 1.1923 V and a settling error of 6.45 mV. The resistor and MIM were
matched to FB's decay at ss_hot on the schematic. FB drains through the
divider and its speed-up MIM onto VOUT, and vref_input through its string
to VREF, so the two decays part at the other corners, and in the extraction
vref_input also takes 15.2 fF from SNST, 7.2 fF from FB and 70.8 fF to VSS.
The tail's fall after a release then leaves the reference gate's charge
larger than FB's, and the loop pulls VOUT below its band.

The added devices also drew another set of mismatch samples. In that set
sample 11 of 30 gave loop_sign_mc 179.97 degrees at tt (every other sample
0.001 degrees to 0.003 degrees): the sense loop's sign, which rests on the
2.5 % excess under the mirror's diode, did not hold there. The reference
input has no part in the sign at 10 mHz, so the sample shows how thin that
margin is rather than a fault of the fix.

Status
======

Not kept. The amplifier is back to its circuit before the fix, and the
cause above stands: the 10 mA return is set by the tail's charge on FB.
A cancellation of that charge must hold at every corner on the extracted
netlist, for example by a charge from the tail's own Vsg step injected into
FB through a matched capacitor rather than an RC matched to the divider.
step_settle is still missed. It needs the release's excess at the edge's
end under about 27 mV, which is the pull-up half's landing, or a path on
VOUT. The amplifier has no VOUT pin, so no such path was tried in its file.
