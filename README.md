# Chevlo

Chevlo is a capless 1.2 V low-dropout regulator for the analog supply of a SerDes lane,
built on SKY130 with 1.8 V devices. It runs from 1.6 V to 1.95 V between -40 C and
105 C, with the lane's 200 pF of on-die capacitance as its only output capacitor. The
RANGE pin selects a low range of 5 uA to 1 mA (idle lane) or a high range of 50 uA to
10 mA (running CDR), and the 0.6 V reference comes from outside.

A PMOS-input folded-cascode amplifier drives the gate line of a segmented pfet pass
array, closed through a 1:1 poly divider, with one Miller capacitor from VOUT to the
gate line. The divider is tapped, and a static 5-bit code TRIM[4:0] from the register
`chevlo_trim` trims the output in steps of about 2.4 mV. The loop's compensation is
range-scaled and load-tracking. RANGE switches the enabled pass width and the
amplifier's fixed tail together, and a sense finger in every pass segment feeds a fixed
fraction of the load current into the amplifier's tail and folding sinks, so the
crossover follows the output pole across each range. A class-B current-mode booster
senses the slope of VOUT through MIM capacitors and carries the gate line through the
first tens of nanoseconds of a load step.

```
      VIN ──────────┬──────────────┬──────────────────────────┐
                    │              │                          │
              ┌─────┴─────┐  ┌─────┴──────┐   GATE   ┌────────┴────────┐
              │   bias    │  │ error amp  ├────┬─────┤ pass array      │
              │ const-gm  ├─►│ folded     │    │     │ 8 x 300 um pfet │
              │ + start   │  │ cascode    │◄───┼─────┤ sense fingers   │
              └─────┬─────┘  └──┬───┬─────┘SNST│SNSF │ range sequencer │
                    │           │   │ FB  ┌────┴───┐ └────────┬────────┘
  VREF 0.6 V ───────┼───────────┘   │     │ Cc     ├──────────┤ VOUT
  RANGE ────────────┼── pass array, │     │ booster│          │
  READY ◄───────────┤   amplifier   │     └────┬───┘    ┌─────┴─────┐
                    │               └──────────┼────────┤ divider   │
                    │                          │        │ trim taps ├─── TRIM[4:0]
      VSS ──────────┴──────────────────────────┴────────┴───────────┘
```

## 1. Ports

The top cell `chevlo` (`ip/chevlo.sp`) has these ports.

| Port  | Direction | Level                                | Function                          |
|-------|-----------|--------------------------------------|-----------------------------------|
| VIN   | supply    | 1.6 V to 1.95 V                      | input and analog supply           |
| VSS   | ground    | 0 V                                  | ground and substrate              |
| VREF  | input     | 0.6 V, MOS gate, from at most 1 kOhm | reference                         |
| RANGE | input     | CMOS at VIN levels | 0 low range, 1 high range; switching time t_RANGE = 20 us |
| TRIM4 to TRIM0 | input | CMOS at VIN levels | trim code TRIM[4:0], static; code 16 is the untrimmed output, one code about 2.4 mV |
| VOUT  | output    | 1.2 V                                | regulated output, 200 pF and load |
| READY | output    | CMOS at VIN levels | high once the bias has started; holds the trim register in reset while low |

RANGE switches the pass segments in one at a time after a rising edge, and takes them
out in the reverse order and releases the amplifier's high-range tail after a falling
edge. From each RANGE edge until t_RANGE = 20 us later, the load must stay inside the
overlap of the two ranges, 50 uA to 1 mA. After t_RANGE the load may go anywhere in the
new range. RANGE may be turned back before a sequence ends: the sequence runs back from
where it stands, and the load must then stay inside the overlap until t_RANGE after the
last RANGE edge (rows `range_turn_end` and `range_turn_glitch`); a turned sequence
ended at most 15.6 us after its last edge. The longest sequence over the corners is
17.8 us after the rise and 18.3 us after the fall, both at ss_cold (rows range_up_time
and range_down_time; sign-off run of 724151d, every block's merged extraction). The dc bench moves the load
to 10 mA exactly t_RANGE after the rise and to 5 uA exactly t_RANGE after the fall.

## 2. Blocks

Each block is one hand-written SPICE subcircuit in `ip/`, with the reason for each size
beside the device. A group repeated in a block is one subcircuit in the block's file.

| Block         | Topology                                                                                   |
|---------------|--------------------------------------------------------------------------------------------|
| `chevlo_bias` | constant-gm beta multiplier (1:4 nfet pair, res_high_po source resistor), cascoded, with a weak-chain start-up and a kick capacitor that couples the input ramp onto the start node; the amplifier's reference is PTAT plus CTAT, flat over temperature; READY rises once the core carries current, held low through the ramp by a capacitor on its sense node |
| `chevlo_ea`   | PMOS lvt input pair with its n-well on its sources, nfet folding sinks, wide-swing pfet cascode mirror; range-switched tail and sinks; sensed current into the tail, and 0.6 of a second sensed current into each sink, 0.7 in the low range, with 2.5 % more under the mirror's diode (10 % in the low range) so that the sense loop is negative |
| `chevlo_comp` | 3.6 pF MIM Miller capacitor; class-B current-mode booster, each half behind a MIM on VSNS (2.5 pF pulling down, 4.4 pF pulling up) with its sense node at 4 uA: the pull-down half's node regulated by a common-gate lvt device into an lvt diode, its gate driven by an inverting stage from the node (gain about 4.7), a copy of 2.06 to 2.19 times the diode against a 12 uA dead-zone sink and x5 onto the gate line; the pull-up half an nfet sense diode, a x2 copy against a 10 uA dead-zone source and x8 onto the gate line; a fifth of that bias in the low range; each half holds the other off until about 25 ns after it stops; the pull-up half stopped by a 20 um replica finger of the pass array against 2.2 uA once the array carries less than 264 uA (high range) or 33 uA (low range), and driving a sink on VOUT bounded at 1.2 mA (x60 of a 20 uA unit) |
| `chevlo_pass` | eight pfet_01v8 segments of 300 um at L = 0.25 um in ten 30 um fingers, two sense fingers a segment, transmission gates and pull-ups, a current-starved sequencer of seven identical steps (`chevlo_pass_step`) of about 2 us each; each step's ramp follows the step below it while RANGE is high and the step above it while RANGE is low (an AOI21 in its starved stage), so the segments close 1 to 7, open 7 to 1 and turn round on a RANGE edge in mid-sequence; a switch closes over a few hundred nanoseconds on starved edges that move only while RANGE is high, and opens at once; segment 1's release holds the high-range tail |
| `chevlo_div`  | two strings of six matched 25 kOhm res_high_po units with 32 trim units of 314 Ohm between them, a binary tree of nfet switches that puts tap TRIM[4:0] on FB (`chevlo_div_sel`, placed 31 times), and a 1.2 pF speed-up MIM |
| `chevlo_trim` | trim register in SystemVerilog (`trim/rtl/chevlo_trim.sv`): a 5-bit shift register on TRIM_CLK and TRIM_DATA, moved to TRIM[4:0] by a clock edge with TRIM_LATCH high, reset to code 16 by TRIM_RESET_N or READY low; hardened by the kit's OpenROAD flow on sky130hd |

The booster's MIM widths, its pull-up output count, the output sink's mirror and the
amplifier's two tail widths come from the sizing run recorded in `sizing/runs/chevlo/`.
The pull-down half's x5 and the devices of its regulated sense are set by hand
(section 6).

## 3. Drawn blocks

`make layout` runs the scripts in `layout/`, which draw every block from its netlist into
`build/layout/` as plain shapes (the kit's PCells are not used), then the top cell
`chevlo`, which places the five blocks and wires them, and its LEF abstract
`build/layout/chevlo.lef`. `layout/chevlo_layout.py` holds the device rows, channels,
buses and MIM arrays and draws the amplifier and the compensation. Each other block has
a script of its own with its placement tables, and `layout/chevlo_resistor.py` draws
the res_high_po units of the bias and the divider. Every row of fingers carries dummies
at both ends. `layout/chevlo_png.py` renders the plots in `doc/` from the same GDS.

| Cell          | Drawing |
|---------------|---------|
| `chevlo_ea`   | input pair common centroid over two rows, sensed sinks common centroid over four rows with their diode in the middle of every row, the sign and low-range fingers in a row below them, the other matched pairs interdigitated around a shared source |
| `chevlo_comp` | booster mirrors interdigitated as their unit ratios, the MIM array common centroid with a dummy ring tied to VSS, the two reference capacitors beside the stacks |
| `chevlo_bias` | the 1:4 pair common centroid over three rows, the pfet mirror interdigitated, the output copies beside the core's units in the same orientation, xrdeg, xrcas and the ten-unit CTAT string each in a row with a dummy on either side |
| `chevlo_pass` | one segment (ten fingers of 30 um, its two sense fingers in the middle of the row between dummies of their own width, in its own n-well and ring) drawn once and placed eight times; the gate switch with its pull-up and the sequencer step each drawn once and placed seven times; VIN and VOUT on 4 um met4 straps along the array |
| `chevlo_div`  | the twelve 25 kOhm units interleaved (T B B T T B B T T B B T) in one row and the 32 trim units in another, each with dummies; the tap selector and the input inverter drawn once and placed 31 and 5 times; the speed-up MIM with no metal of another net over or under it |
| `chevlo`      | the five blocks above a channel of met3 tracks; each block pin drops to its track on met4, and the ports leave the lower edge on met4, VIN and VOUT next to the pass array's straps |

Each drawn cell has an analog configuration of its own, with the locked corners of its
name and one row on the cell alone, and the top cell's configuration runs one row on
the whole regulator extracted as one cell. `signoff run` on each checks DRC (KLayout on
one thread and Magic, zero errors), LVS against the netlist (match) and a
capacitance-only extraction, and simulates the row on the extracted netlist; the top
cell's also checks its LEF abstract.

<!-- begin generated drawn (doc/datasheet.py) -->

The table below is generated by `doc/datasheet.py` from the sign-off reports of
`signoff run` on `signoff/chevlo_bias.toml` (SIGNOFF PASS), `signoff/chevlo_ea.toml`
(SIGNOFF PASS), `signoff/chevlo_comp.toml` (SIGNOFF OPEN), `signoff/chevlo_pass.toml`
(SIGNOFF PASS), `signoff/chevlo_div.toml` (SIGNOFF PASS) and `signoff/chevlo_top.toml`
(SIGNOFF PASS), on the circuits of commit 4c25627, 2026-12-22.

| Configuration              | Row                                                                                                                                                 | Limit          | Reason                                                                                                                                                                                                               | Result (extracted)                                                               |
|----------------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------|----------------|----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|----------------------------------------------------------------------------------|
| `signoff/chevlo_bias.toml` | bias_start: start of a 1 us input ramp to IEA within 3 % of its settled value and READY high, each output into its next stage's input diode         | at most 10 us  | the regulator's start-up row allows 100 us from the end of the input ramp to the output settled, and the bias takes a tenth of it, leaving the rest to the amplifier and the output, which start only once IEA flows | 6.3845 us at ff_hot (3.0751 us to 6.3845 us), met; SIGNOFF PASS                  |
| `signoff/chevlo_ea.toml`   | ea_gain: amplifier DC gain, FB to GATE, at the sense bias of a 10 mA load, high range                                                               | at least 60 dB | the supply rejection at 10 mA and 1.6 V rests on the amplifier, because the pass device is near triode there                                                                                                         | 62.472 dB at ss_cold (62.472 dB to 64.642 dB), met; SIGNOFF PASS                 |
| `signoff/chevlo_comp.toml` | boost_delay: droop start to 100 uA sunk from the held gate line, droop of a 100 uA/ns load step into 200.5 pF                                       | at most 20 ns  | with no pass response until a delay t_d the load step drops VOUT by S t_d^2 / 2C, 100 mV at 20 ns, the schematic target of the undershoot budget                                                                     | 16.59 ns at ss_hot (15.91 ns to 16.59 ns), met; SIGNOFF OPEN                     |
| `signoff/chevlo_comp.toml` | lag_down: pull-down half, ramp start to 63.2 % of the diode node's move, slow droop ramp on VSNS, high range                                        | at most 10 ns  | the half answers the droop's slope only once its sensed current reaches the diode, and a behavioural booster with a 3 ns lag kept the undershoot near 90 mV                                                          | 10.67 ns at ss_hot, lag=1 (8.3 ns to 10.67 ns), missed, pending; SIGNOFF OPEN    |
| `signoff/chevlo_comp.toml` | lag_up: pull-up half, ramp start to 63.2 % of the diode node's move, slow rising ramp on VSNS, high range                                           | at most 14 ns  | the pull-up half's larger sense capacitor and diode node leave it more lag than the pull-down half for the same stage current                                                                                        | 84.08 ns at ss_cold, lag=1 (54.26 ns to 84.08 ns), missed, pending; SIGNOFF OPEN |
| `signoff/chevlo_comp.toml` | sense_ring_down: largest overshoot of the pull-down half's diode node past its settled move, slow droop ramp on VSNS, both ranges                   | at most 10 %   | a local loop damped at 0.6 or more overshoots a step by 9.5 % at most, and more would ring the half's output on every droop                                                                                          | 10.012 % at tt, lag=1 (9.0581 % to 10.012 %), missed, pending; SIGNOFF OPEN      |
| `signoff/chevlo_comp.toml` | sense_ring_up: largest overshoot of the pull-up half's sense node, its own diode node, past its settled move, slow rising ramp on VSNS, both ranges | at most 10 %   | a local loop damped at 0.6 or more overshoots a step by 9.5 % at most, and more would ring the half's output on every release                                                                                        | 1.2586 % at ff_hot, lag=1 (0.37753 % to 1.2586 %), met; SIGNOFF OPEN             |
| `signoff/chevlo_pass.toml` | gate_cap: gate-line capacitance of the array, every segment closed, 10 mA into VOUT held at 1.2 V, 1 MHz                                            | at most 6.5 pF | the gate-line budget of 6.5 pF is for the whole line, so the array and its wiring alone must fit inside it: p2 falls with Cc / (Cc + C_gate), and the booster slews that capacitance                                 | 4.4223 pF at ss_cold (4.1873 pF to 4.4223 pF), met; SIGNOFF PASS                 |
| `signoff/chevlo_div.toml`  | div_phase: phase of FB/VOUT up to 10 MHz, codes 0, 16 and 31, FB loaded by 1 pF of amplifier gate                                                   | at most 5 deg  | the divider's lag adds to the loop's at the crossover, 5.5 MHz to 8.1 MHz at 10 mA, and 5 degrees is a tenth of the margin                                                                                           | 3.9391 deg at ff_hot (2.0723 deg to 3.9391 deg), met; SIGNOFF PASS               |
| `signoff/chevlo_top.toml`  | undershoot_top: undershoot, 50 uA to 10 mA in 100 ns into 200 pF, 1.6 V input, the whole regulator extracted as one cell                            | at most 150 mV | the specification sets the load step at the slow cold corner with a 1.6 V input, and the assembled cell is the one an integrator places                                                                              | 125.18 mV at ss_cold, 1.6 V, met; SIGNOFF PASS                                   |

<!-- end generated drawn -->

In `signoff/chevlo.toml` every block has its layout key, so every row of the whole
circuit simulates all five blocks extracted, and the estimated wire loads of the top cell
are gone. The top cell's own wiring is not in those runs. Its extraction adds 78 fF on
the gate line, 53 fF on FB and 96 fF on VOUT to what the blocks' extractions hold
(`signoff extract signoff/chevlo_top.toml chevlo` against each block's, 2026-12-20), and
the row `undershoot_top` runs the load step on the whole regulator extracted as one cell.
The planted layout fault `layout_ea_well` (`tests/faults/layout_ea_well.patch`, applied
by the sign-off to a copy of the layout script) ties the input pair's n-well to VIN
instead of its common source, and LVS catches it.

The pass array was first drawn with 5 um fingers, 60 a segment. Its extraction held 789
devices against 247 in the netlist, because Magic writes each finger and each dummy as a
device of its own, and the whole circuit's dc and step runs at tt took 115.7 s and
125.7 s against 68.5 s and 72.2 s with the array from its netlist. Each segment is
therefore ten fingers of 30 um. Wider fingers cost gate resistance, which the
capacitance-only extraction does not see, so the loop bench was run at tt with the pass
array extracted with resistance (`parasitics = "rc"`) as well, every other block
extracted with capacitance only (`signoff sim` on a copy of `signoff/chevlo.toml`, on the
working tree of 2026-12-20 before the bias's kick capacitor and the smaller sequencer
capacitor, which the loop does not see). The phase margins move by less than 1 degree.

| Loop bench at tt        | Pass array, capacitance | Pass array, resistance and capacitance |
|-------------------------|-------------------------|----------------------------------------|
| pm_low_5u               | 50.92 deg               | 50.90 deg                              |
| pm_low_1m               | 80.00 deg               | 79.17 deg                              |
| pm_high_50u             | 62.29 deg               | 62.26 deg                              |
| pm_high_10m             | 66.20 deg               | 65.28 deg                              |
| loop gain at 10 mA      | 65.17 dB                | 64.96 dB                               |
| crossover at 10 mA      | 6.78 MHz                | 6.85 MHz                               |

Magic writes every unit of the bias's m-multiplied mirrors and every dummy as a device too,
so with every block extracted the whole circuit holds 1136 devices against 840 with only
the amplifier and compensation extracted. The step run at tt took 94.1 s against 64.8 s
(ngspice on the sign-off's run folders, two runs at a time on an otherwise idle machine),
and dropping the 138 shorted dummies of the five blocks, or the 1623 coupling capacitors
of the three new blocks, took about 14 s off it either way. CI's time is given in
section 10.

The figures below moved by more than 10 % from the sign-off run of 7cf4ada (only the
amplifier and compensation extracted, the other blocks from their netlists) to the
sign-off run of 4d6d793 (every block extracted), corner by corner. The mismatch rows
are left out, because the extracted blocks hold more devices and so draw another set of
samples: there the worst of boost_idle_mc went from 33.3 nA to 3.1 nA, of sink_idle_mc
from 0.090 nA to 0.074 nA, of loop_sign_mc from 0.004 deg to 0.006 deg and of
trimmed_error_mc from 10.77 mV to 15.78 mV. The causes given are readings of the two
runs, and no cause was run apart.

| Row             | Corner              | Core extracted | Every block extracted | Reading |
|-----------------|---------------------|----------------|-----------------------|---------|
| div_phase       | tt                  | 1.15 deg       | 2.23 deg              | the divider's drawn wiring, and 53 fF of the top cell's routing on FB in the bench in place of the 20 fF estimate |
| div_phase       | ss_cold             | 2.39 deg       | 2.07 deg              | as above |
| div_phase       | ff_hot              | 2.82 deg       | 3.94 deg              | as above |
| fb_leak         | ss_hot              | 0.0279 nA      | 0.0165 nA             | the drawn switches' junctions |
| fb_leak         | ff_hot              | 0.0279 nA      | 0.0166 nA             | as above |
| startup         | tt, 1 us ramp       | 11.64 us       | 9.78 us               | the bias's kick capacitor starts the core during a fast ramp |
| startup         | ss_hot, 1 us ramp   | 17.49 us       | 11.75 us              | as above |
| startup         | ff_hot, 1 us ramp   | 8.22 us        | 7.28 us               | as above |
| startup         | ss_hot, 100 us ramp | 0.63 us        | 16.04 us              | the kick capacitor's gate on the start node, which the weak chain charges on a slow ramp |
| range_glitch    | ss_cold             | 32.4 mV        | 38.5 mV               | the smaller ramp capacitor switches the segments in faster |
| range_glitch    | ff_hot              | 25.1 mV        | 31.5 mV               | as above |
| step_settle     | ss_hot              | 42.4 mV        | 35.6 mV               | the drawn pass array and bias |
| low_step_settle | ff_hot, 1.6 V       | 8.47 us        | 7.57 us               | as above |
| leakage_hot     | tt                  | 0.021 nA       | 0.064 nA              | the drawn array's junctions, at a level far below the row's 500 nA |
| leakage_hot     | ss_cold             | 0.015 nA       | 0.044 nA              | as above |
| leakage_hot     | ss_hot              | 0.70 nA        | 1.19 nA               | as above |
| boost_idle      | tt                  | 0.016 nA       | 0.057 nA              | leakage into the held gate line, far below the row's 10 nA |
| boost_idle      | ss_cold             | 0.034 nA       | 0.057 nA              | as above |
| boost_idle      | ss_hot              | 0.149 nA       | 0.180 nA              | as above |
| sink_idle       | tt                  | 0.089 nA       | 0.074 nA              | as above, against the row's 100 nA |
| loop_sign       | ss_cold             | 0.003 deg      | 0.002 deg             | the last printed digit |

## 4. Results

The corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C), ss_hot (1.6 V, 105 C) and
ff_hot (1.95 V, 105 C). Each row gives its worst figure and the corner where it
occurs, with the input or the sample where the row names one.

<!-- begin generated results (doc/datasheet.py) -->

The table below is generated by `doc/datasheet.py` from the sign-off report of
`signoff run` on `signoff/chevlo.toml` (SIGNOFF OPEN), on the circuits of commit
4c25627, 2026-12-22. Every row was simulated with every block (bias, amplifier,
compensation, pass array and divider) extracted from its layout.

| Row                  | Figure                                                                                                                                                                                                                                                  | Limit                   | Worst       | Corner                        | Status          |
|----------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|-------------------------|-------------|-------------------------------|-----------------|
| `function_tt`        | whole circuit regulates, worst settled error from 1.2 V, typical                                                                                                                                                                                        | at most 36 mV           | 19.85 mV    | tt                            | met             |
| `vout_low`           | lowest settled output over both load ranges, before trim                                                                                                                                                                                                | at least 1.164 V        | 1.1773 V    | ff_hot                        | met             |
| `vout_high`          | highest settled output over both load ranges, before trim                                                                                                                                                                                               | at most 1.236 V         | 1.1996 V    | ff_hot                        | met             |
| `vout_low_mc`        | lowest settled output, mean - 3 sigma over mismatch                                                                                                                                                                                                     | at least 1.164 V        | 1.1699 V    | tt, 3 sigma of 30 samples     | met             |
| `vout_high_mc`       | highest settled output, mean + 3 sigma over mismatch                                                                                                                                                                                                    | at most 1.236 V         | 1.2122 V    | tt, 3 sigma of 30 samples     | met             |
| `load_reg`           | output change from 50 uA to 10 mA, high range                                                                                                                                                                                                           | at most 20 mV           | 7.947 mV    | ff_hot                        | met             |
| `iq_low`             | quiescent current with bias, amplifier and divider, low range at 5 uA                                                                                                                                                                                   | at most 30 uA           | 17.045 uA   | tt                            | met             |
| `iq_high`            | quiescent current, high range at 50 uA                                                                                                                                                                                                                  | at most 100 uA          | 43.139 uA   | tt                            | met (stretch)   |
| `range_glitch`       | largest output excursion at a range switch, either direction                                                                                                                                                                                            | at most 50 mV           | 40.685 mV   | ss_hot                        | met (stretch)   |
| `dropout`            | input minus output at 10 mA where the output has fallen 1% from its regulated value                                                                                                                                                                     | at most 400 mV          | 135.09 mV   | ss_cold                       | met             |
| `undershoot`         | undershoot, 50 uA to 10 mA in 100 ns into 200 pF, 1.6 V input, amplifier and compensation extracted                                                                                                                                                     | at most 150 mV          | 125.02 mV   | ss_cold, 1.6 V                | met             |
| `pm_low_5u`          | loop phase margin, low range, 5 uA                                                                                                                                                                                                                      | at least 45 deg         | 50.137 deg  | ff_hot                        | met             |
| `pm_low_1m`          | loop phase margin, low range, 1 mA                                                                                                                                                                                                                      | at least 45 deg         | 78.298 deg  | ss_cold                       | met             |
| `pm_high_50u`        | loop phase margin, high range, 50 uA                                                                                                                                                                                                                    | at least 45 deg         | 58.826 deg  | ff_hot                        | met             |
| `pm_high_10m`        | loop phase margin, high range, 10 mA                                                                                                                                                                                                                    | at least 45 deg         | 62.704 deg  | ss_cold                       | met             |
| `psr_10k`            | supply rejection at 10 kHz, 10 mA, 1.6 V input                                                                                                                                                                                                          | at least 40 dB          | 52.757 dB   | ss_cold, 1.6 V                | met             |
| `startup`            | end of the input ramp to output settled within 3%, low range at 5 uA, bias self-started                                                                                                                                                                 | at most 100 us          | 15.743 us   | ss_hot, 100 us ramp           | met             |
| `leakage_hot`        | pass array current with its gates at the input, low range, a tenth of the 5 uA minimum load                                                                                                                                                             | at most 500 nA          | 2.8417 nA   | ff_hot                        | met             |
| `model_undershoot`   | model undershoot against the transistors on the same load step                                                                                                                                                                                          | at most 15 %            | 5.996 %     | tt                            | met             |
| `logic_bench`        | failed checks of the trim register's self-checking bench around the Verilog-A model                                                                                                                                                                     | at most 0               | 0           | tt                            | met             |
| `logic_reset`        | outputs of the trim register that are unknown after reset, in Icarus                                                                                                                                                                                    | at most 0               | 0           | tt                            | met             |
| `flow_violations`    | DRC violations of the trim register after routing in the stock OpenROAD flow                                                                                                                                                                            | at most 0               | 0           | tt                            | met             |
| `flow_setup_slack`   | worst setup slack of the routed trim register, slow and fast corners, 5% derate                                                                                                                                                                         | at least 0 ns           | 76.64 ns    | tt                            | met             |
| `flow_hold_slack`    | worst hold slack of the routed trim register, slow and fast corners, 5% derate                                                                                                                                                                          | at least 0 ns           | 0.30794 ns  | tt                            | met             |
| `trimmed_error`      | output error from 1.2 V at the end loads of both ranges, code found at 27 C and 1.8 V and held at the corner                                                                                                                                            | at most 6 mV            | 13.26 mV    | ff_hot                        | missed, pending |
| `trimmed_error_mc`   | trimmed output error, each mismatch sample trimmed at 27 C and 1.8 V                                                                                                                                                                                    | at most 6 mV            | 11.31 mV    | tt, sample 1                  | missed, pending |
| `trim_step_min`      | smallest step of VOUT between adjacent codes, codes 0 to 31, 10 mA                                                                                                                                                                                      | at least 1.5 mV         | 2.23 mV     | ff_hot                        | met             |
| `trim_step_max`      | largest step of VOUT between adjacent codes, codes 0 to 31, 10 mA                                                                                                                                                                                       | at most 3.5 mV          | 2.61 mV     | ss_cold                       | met             |
| `fb_leak`            | leakage of the tap switches into FB, codes 0, 16 and 31, divider alone                                                                                                                                                                                  | at most 5 nA            | 0.016625 nA | ff_hot                        | met             |
| `div_phase`          | phase of FB/VOUT up to 10 MHz, codes 0, 16 and 31, FB loaded by 1 pF of amplifier gate                                                                                                                                                                  | at most 5 deg           | 3.9391 deg  | ff_hot                        | met             |
| `drive_gain_50u`     | amplifier current into the held gate line per volt of output error, 0 mV to 150 mV of either sign, 50 uA, high range                                                                                                                                    | at most 8.1 uS          | 6.073 uS    | ss_hot                        | met             |
| `pulse_undershoot`   | worst undershoot of eight load pulses, 100 ns edges between 50 uA and 10 mA in both orders, 0 ns to 300 ns apart, into 200 pF, 1.6 V input                                                                                                              | at most 150 mV          | 147.33 mV   | ss_hot, 1.6 V                 | met             |
| `pulse_overshoot`    | worst overshoot of eight load pulses, 100 ns edges between 50 uA and 10 mA in both orders, 0 ns to 300 ns apart, into 200 pF, 1.6 V input                                                                                                               | at most 150 mV          | 112.31 mV   | ff_hot, 1.6 V                 | met             |
| `undershoot_corners` | undershoot, 50 uA to 10 mA in 100 ns into 200 pF, 1.6 V input, the other corners                                                                                                                                                                        | at most 150 mV          | 147.51 mV   | ss_hot, 1.6 V                 | met             |
| `step_peak`          | highest output during the rising load step, 50 uA to 10 mA in 100 ns                                                                                                                                                                                    | at most 1.236 V         | 1.1986 V    | ss_cold                       | met             |
| `step_second_min`    | lowest output after the rebound that follows the undershoot, rising load step 50 uA to 10 mA in 100 ns, 1.6 V input                                                                                                                                     | at least 1.164 V        | 1.053 V     | ff_hot, 1.6 V                 | missed, pending |
| `release_overshoot`  | overshoot, 10 mA to 50 uA in 100 ns into 200 pF, 1.6 V input                                                                                                                                                                                            | at most 150 mV          | 112.84 mV   | ff_hot, 1.6 V                 | met             |
| `release_low`        | lowest output after the falling load step, 10 mA to 50 uA in 100 ns, 1.6 V input                                                                                                                                                                        | at least 1.164 V        | 1.176 V     | ss_cold, 1.6 V                | met             |
| `low_step`           | undershoot and overshoot, 5 uA to 1 mA and back in 1 us into 200 pF, low range, 1.6 V input                                                                                                                                                             | at most 150 mV          | 162.06 mV   | ss_hot, 1.6 V                 | missed, pending |
| `low_step_settle`    | end of each 1 us low-range load step to the output back inside 1.164 V to 1.236 V, 1.6 V input                                                                                                                                                          | at most 5 us            | 7.665 us    | ff_hot, 1.6 V                 | missed, pending |
| `line_low`           | lowest output while the input steps from 1.6 V to 1.95 V and back in 1 us, 1 mA in the low range and 10 mA in the high range                                                                                                                            | at least 1.164 V        | 1.1112 V    | ss_hot                        | missed, pending |
| `line_high`          | highest output while the input steps from 1.6 V to 1.95 V and back in 1 us, 1 mA in the low range and 10 mA in the high range                                                                                                                           | at most 1.236 V         | 1.2385 V    | ss_hot                        | missed, pending |
| `line_light_high`    | highest output while the input rises from 1.6 V to 1.95 V in 1 us at 50 uA, high range                                                                                                                                                                  | at most 1.236 V         | 1.3956 V    | ss_hot                        | missed, pending |
| `range_up_time`      | RANGE rise to the last segment's gate switch closed                                                                                                                                                                                                     | at most 20 us           | 17.794 us   | ss_cold                       | met             |
| `range_down_time`    | RANGE fall to the amplifier's high-range tail released                                                                                                                                                                                                  | at most 20 us           | 18.329 us   | ss_cold                       | met             |
| `range_turn_glitch`  | largest output excursion from the level settled before the first RANGE edge, RANGE turned back at three points of either sequence, at the first switch, inside the fifth switch's break-before-make gap and just after the sixth switch, 50 uA and 1 mA | at most 50 mV           | 44.324 mV   | ff_hot, load=1m               | met             |
| `range_turn_tail`    | time during which any segment's CLOSE is above a tenth of the input while TAILHI is below nine tenths, RANGE turned back in either sequence, 50 uA and 1 mA                                                                                             | at most 0 ns            | 0 ns        | tt, load=50u                  | met             |
| `range_turn_pulses`  | TAILHI rises that do not come within 100 ns of a RANGE rise, RANGE turned back in either sequence, 50 uA and 1 mA                                                                                                                                       | at most 0               | 0           | tt, load=50u                  | met             |
| `range_turn_against` | segment switches that close while RANGE is low or open while it is high, more than 100 ns after its last edge, RANGE turned back in either sequence, 50 uA and 1 mA                                                                                     | at most 0               | 0           | tt, load=50u                  | met             |
| `range_turn_end`     | last RANGE edge of a turned sequence to its end, segment 7 closed after a rise or the tail released after a fall, 50 uA and 1 mA                                                                                                                        | at most 20 us           | 15.625 us   | ss_cold, load=1m              | met             |
| `start_trim_code`    | code on TRIM at the end of the start-up run, from the trim register's power-on reset with its host idle                                                                                                                                                 | at least 16, at most 16 | 16          | tt, 1 us ramp                 | met             |
| `reset_ramp_1ms`     | code on TRIM after a 1 ms input ramp, bias and trim register cells alone, host idle                                                                                                                                                                     | at least 16, at most 16 | 16          | tt, 1 ms ramp                 | met             |
| `brownout_code`      | 1 when the code after an input dip is neither the shifted-in 5 nor the reset 16, dips to 0.3 V to 1.3 V for 10 us, bias and register cells alone                                                                                                        | at most 0               | 0           | tt, vdip=0.3                  | met             |
| `startup_high`       | end of a 1 us input ramp to output settled within 3%, RANGE rising with the input, high range at 50 uA                                                                                                                                                  | at most 100 us          | 12.144 us   | ss_cold, hirange=1, 1 us ramp | met             |
| `pm_high_10m_mc`     | loop phase margin, high range, 10 mA, every mismatch sample                                                                                                                                                                                             | at least 45 deg         | 57.603 deg  | tt, sample 18                 | met             |
| `iq_high_corners`    | quiescent current, high range at 50 uA, every corner                                                                                                                                                                                                    | at most 100 uA          | 54.257 uA   | ff_hot                        | met (stretch)   |
| `boost_idle`         | booster current into a gate line held at 0.9 V, output at rest                                                                                                                                                                                          | at most 10 nA           | 1.6368 nA   | ff_hot                        | met             |
| `boost_idle_mc`      | booster current into the held gate line at rest, every mismatch sample                                                                                                                                                                                  | at most 10 nA           | 0.55348 nA  | tt, sample 3                  | met             |
| `sink_idle`          | output sink current from VOUT at rest, both ranges                                                                                                                                                                                                      | at most 100 nA          | 0.43751 nA  | ff_hot                        | met             |
| `sink_idle_mc`       | output sink current from VOUT at rest, every mismatch sample                                                                                                                                                                                            | at most 100 nA          | 0.073899 nA | tt, sample 13                 | met             |
| `step_settle`        | rising and falling 100 ns steps, high range, back within 12 mV of the final value 1 us after the edge ends                                                                                                                                              | at most 12 mV           | 34.565 mV   | ss_hot                        | missed, pending |
| `loop_sign`          | phase of the return ratio at 10 mHz from negative feedback, worst of the four loads                                                                                                                                                                     | at most 30 deg          | 0.004 deg   | ss_hot                        | met             |
| `loop_sign_mc`       | phase of the return ratio at 10 mHz from negative feedback, 1 mA low and 10 mA high, every mismatch sample                                                                                                                                              | at most 30 deg          | 0.001 deg   | tt, sample 1                  | met             |

<!-- end generated results -->

The undershoot at the other corners is 135.2 mV at tt, 143.3 mV at ss_hot and 145.5 mV
at ff_hot, and the peak during the rising load 1.1986 V at ss_cold. The loop bench also
prints the loop gain at 10 mHz at 10 mA, 62.7 dB at its lowest, the crossover at 10 mA,
5.27 MHz to 7.76 MHz, and the gain of the inner sense loop at 10 mA (the amplifier's
gain with the pass array's gate free against held), -7.8 to -14.7 over the corners,
negative at every one (the same sign-off run).

Without the booster the step bench's diagnostic deck (`make quiet CORNER=ss_cold`,
`benches/step_quiet.sp`, the booster's sense pin tied to a quiet node) undershoots by
462 mV at ss_cold, 579 mV at tt and 701 mV at ff_hot, each at its corner's input
(`signoff sim signoff/chevlo.toml step_quiet`, same core, extracted, 2026-12-19).

Rows not met are listed with their reasons in `signoff/pending`, which CI prints at the
end of every run. The booster's pull-down half senses through a regulated node (section
11.1 of the plan): a common-gate device passes the sensed current into an lvt diode, and
an nfet stage from the sense node drives that device's gate, so the node follows the
droop's slope within 8.3 ns to 10.7 ns extracted, where the diode alone took 31 ns to
41 ns on the schematic. It answers a
100 uA/ns droop after 15.9 ns to 16.6 ns, and the undershoot is 143.3 mV at ss_hot and
145.5 mV at ff_hot, inside its row at every corner. Its output mirror went from x14 to
x5, because more rang between the halves, so after the first recovery it stops while the
load still rises and the output droops a second time, below the first dip at tt, ss_cold
and ff_hot (row `step_second_min`, 1.0529 V to 1.0730 V). Its dead
zone went from 10.2 uA to 12 uA, because with the fast sense it fired on the output's
fall after a release and left VOUT below its band at ff_hot; that slows its low-range
answer (row `low_step`). The pull-up half keeps its diode sense: a regulated pull-up
half cycled against the new pull-down half at ff_hot, and at half the gain cost the
release overshoot (`doc/failures/booster-regulated-sense-up.rst`). The output is still
up to 35.0 mV from its final value 1 us after a release (row `step_settle`), because
the gate line lands where the bound stops the pull-up half, and after the release no
drive on the gate line settles the output faster than the loop's own decay
C_c gm_pass / (2 C_g C_L), 1.09e6 per second at 54 uA and ss_hot, so the excess at the
edge's end, which the step bench prints as `release_excess_mv`, must be under about
27 mV. A sink held on by the amplifier's own net output current was built on the
schematic and not kept, since an offset from 3 sigma of its rest put its threshold at
23 mV to 29 mV against 12 mV (`doc/failures/booster-release-sink.rst`). The slow
return after the rising step comes from the tail's Vsg step on SNST, which both gates
of the input pair take as charge and which FB sheds only through the divider
(`benches/step_small.sp`); a matched RC on the reference gate took it out on the
schematic but worsened the release on the extracted netlist, and was not kept
(`doc/failures/gate-line-return-after-booster.rst`). The first rebound of the rising
step still cuts off the pull-down half's regulated sense, and four forms of sink on
its sense node idled, fired the half or did no better
(`doc/failures/booster-rebound-sink.rst`). The line step leaves the band in the low
range at 1 mA at every corner (1.1113 V to 1.2384 V at ss_hot), because the Miller
capacitor's C_c dVIN/dt, 1.32 uA at 0.35 V/us, comes from an error at FB. A class-AB
copy of a MIM's current onto the gate line and a MIM from VIN onto the folding node
each met the line step on the schematic and broke a met row, boost_idle_mc and
vout_high_mc (`doc/failures/line-step-feedforward.rst`). At 50 uA in the high range the
same input step lifts the output above its band (row `line_light_high`). The trim register comes out of reset at code
16 after every ramp, and a dip leaves it at the code it held or at 16 (section 8). The
sense loop has a
negative sign from one more finger of the sensed sink under the mirror's diode, 2.5 % of
the sensed current (10 % in the low range), inside a window of 1.1 % to 6.5 % measured
in the high range from the inner gain over 30 mismatch samples and from load_reg at
ff_hot (`doc/failures/sense-loop-sign.rst`). The same excess sets the low range's droop
from 5 uA to 1 mA, 16.7 mV at tt, which leaves 15 mV to 23 mV between the four end loads
after trim, so the trimmed error misses its 6 mV at every corner
(`doc/failures/trimmed-error-load-spread.rst`).

## 5. Rows of the project's own

Beyond the locked rows of the specification, `signoff/chevlo.toml` carries these
rows. Each binds once met; an unmet one stands in `signoff/pending`.

| Row | Limit | Reason |
|-----|-------|--------|
| undershoot_corners | at most 150 mV at tt, ss_hot and ff_hot, 1.6 V | the slow cold corner that the specification names is the mildest for the booster, so its limit holds at the other corners too |
| step_peak | at most 1.236 V at every corner | a booster that overdrives the gate line lifts the output above its band while the load rises |
| release_overshoot | at most 150 mV at every corner, 1.6 V | the falling load step gets the same bound as the rising one, because the pull-up half of the booster faces the same 200 pF |
| release_low | at least 1.164 V at every corner, 1.6 V | once the booster has lifted the gate line, the light-load amplifier brings it back slowly, and the output must stay inside its band meanwhile |
| range_up_time, range_down_time | at most 20 us | the load must stay inside the overlap of the ranges for t_RANGE after a RANGE edge, so the sequence must end by then |
| range_turn_glitch | at most 50 mV at every corner, 50 uA and 1 mA | RANGE turned back at three points of the rising and of the falling sequence (`benches/range_turn.sp`); a host may turn RANGE back at any moment, so a turned sequence keeps the 50 mV that range_glitch allows a complete one, and not the 3 % band, which a complete rise at 1 mA already leaves at ss_cold |
| range_turn_tail, range_turn_pulses | 0 ns and 0 at every corner, 50 uA and 1 mA | no segment's switch above a tenth of the input while TAILHI is below nine tenths, and no TAILHI rise but RANGE's own, because a segment released under the low range's tail dips the output by about 30 mV |
| range_turn_against | 0 at every corner, 50 uA and 1 mA | no switch closes while RANGE is low or opens while it is high, later than 100 ns after its edge, because a closing of a fraction of a microsecond kicks the gate line twice |
| range_turn_end | at most 20 us at every corner, 50 uA and 1 mA | the last RANGE edge of a turned sequence to its end, because the load may leave the overlap only t_RANGE after it |
| pm_high_10m_mc | at least 45 deg, 30 samples | at 10 mA the folding sinks and the tail are fed by different sense mirrors, so the cascode branches rest on a matched difference |
| loop_sign_mc | at most 30 deg, 30 samples, 1 mA low and 10 mA high | the sign of the inner sense loop rests on a designed excess in one folding sink against the mismatch of the two sensed sinks; at 5 uA and 50 uA the sensed currents are too small to set it |
| iq_high_corners | at most 100 uA at every corner, stretch | the quiescent current is specified at tt; the other corners are printed for the figure of merit of the datasheet |
| boost_idle | at most 10 nA at every corner | 3 uA into the gate line moves VOUT out of its band at 5 uA, and 10 nA is the budget of the gate line at ff_hot |
| boost_idle_mc | at most 10 nA, 30 samples | the dead zone rests on matched mirror ratios, so its residue is a mismatch figure |
| sink_idle, sink_idle_mc | at most 100 nA at every corner and over 30 samples | the sink's idle current is drawn from the output on top of the load, and 100 nA keeps it a small part of the quiescent current at 5 uA |
| trimmed_error | at most 6 mV at every corner | the output's error from 1.2 V at the end loads of both ranges, with the code found at 27 C and 1.8 V and held at the corner, because a trimmed lane supply is held to 0.5 % |
| trimmed_error_mc | at most 6 mV, 10 samples, each trimmed | the trim takes out each part's own offset, so every sample trimmed as in production must hold the trimmed error |
| trim_step_min, trim_step_max | 1.5 mV to 3.5 mV at every corner, codes 0 to 31 | the code is monotonic by construction, and the steps must spread the 32 codes over the 3 % band while half a step stays a small part of the trimmed error |
| start_trim_code | exactly 16 at every corner and both ramps | the register runs as the kit's cells in the start bench with TRIM_RESET_N idle, and codes 0, 1 and 31 lie outside the 3 % band, so READY alone must bring the code to 16 |
| reset_ramp_1ms | exactly 16 at every corner, 1 ms ramp, bias and register alone | a slow ramp holds the register's supply near READY's threshold longest, and the whole circuit's 1 ms ramp is too long for the sign-off |
| brownout_code | the code after a dip to 0.3 V to 1.3 V is 5 or 16 at every corner, bias and register alone | a dip that corrupts the register without READY resetting it would leave the output at an arbitrary code |
| fb_leak | at most 5 nA at every corner | leakage of the tap switches into FB, which 5 nA moves by 0.4 mV through the divider's 75 kOhm |
| div_phase | at most 5 deg at every corner | the phase of FB/VOUT up to 10 MHz adds to the loop's at its crossover, and 5 degrees is a tenth of the margin |
| pulse_undershoot, pulse_overshoot | at most 150 mV at every corner, 1.6 V | a load that reverses soon after an edge (100 ns edges, 0 ns to 300 ns apart, both orders) must find the booster's other half ready, so each edge keeps the limit of the single step |
| step_second_min | at least 1.164 V at every corner, 1.6 V | once the booster has answered the undershoot, the output must stay inside its band while the load finishes rising |
| step_settle | at most 12 mV at every corner | a step can stay inside its excursion limits and still leave the output off its level for microseconds, so the output must be within 12 mV (1%) of its final value from 1 us after each 100 ns edge ends |
| low_step | at most 150 mV at every corner, 1.6 V | the low range gets the same bound as the high range for its 1 us step of 5 uA to 1 mA, which the booster answers at a fifth of its high-range bias |
| low_step_settle | at most 5 us at every corner, 1.6 V | the light-load loop crosses over near 80 kHz, and the output must be back inside its 3% band 5 us after each edge ends |
| loop_sign | at most 30 deg at every corner | the return ratio at 10 mHz must have the phase of negative feedback at each of the four loads, because a phase near 180 degrees means a positive-feedback loop through the load-tracking path, which leaves the regulator only conditionally stable |
| line_low, line_high | 1.164 V to 1.236 V at every corner | the input steps from 1.6 V to 1.95 V and back in 1 us at 1 mA in the low range and 10 mA in the high range, whatever the corner's supply, and the output keeps its 3% band through them; a booster half that read the input's slope as the output's would drive the gate line |
| line_light_high | at most 1.236 V at every corner | the input's 1 us rise at 50 uA in the high range, the weakest loop with the widest pass array on the gate line, keeps the output inside its band as at full load, whatever the corner's supply |
| drive_gain_50u | at most 8.1 uS at ss_hot | the amplifier's current into a held gate line per volt of output error, 0 mV to 150 mV at 50 uA in the high range, stays below C_c^2 gm_pass / (C_g C_L), the bound above which an error-driven drive limit-cycles on 200 pF whatever its small-signal loop |
| startup_high | at most 100 us at every corner, 1 us ramp | RANGE rises with the input into 50 uA, so the booster's sense stages and references must come up from a dead supply in the high range as in the low range |

The booster's own configuration, `signoff/chevlo_comp.toml`, adds four rows of the
project's own on the boost bench run with `lag = 1` (the slow ramps on VSNS of section
11.3 of the plan): `lag_down` at most 10 ns and `lag_up` at most 14 ns, from the ramp's
start to 63.2 % of the half's diode node move in the high range, and `sense_ring_down`
and `sense_ring_up` at most 10 %, the diode node's overshoot past its settled move in
either range, which a local loop damped at 0.6 or more keeps under 9.5 %. Their figures
are in the drawn-blocks table of section 3.

## 6. Sizing

`make size` runs the response-surface sizing of `sizing/chevlo.toml` over eight factors
(the Miller and both sense MIM widths, both output counts of the booster, the output
sink's mirror count, both tail widths) at tt, ss_cold and ff_hot, the step deck also at
ss_hot and the boost deck at ss_hot and ff_hot, and writes the result into `ip/`. The
recorded run of 2026-12-20 stopped on its own rule (stop reason `region`: every
half-width at its floor on the size grid, one batch run there) after five of the six
budgeted batches: 91 simulations of every bench at every corner of the problem (five
batches of 18 runs and one verifying run), 922 s to 1339 s a batch and 5226 s (87 min)
in all on six workers, with a cost of 0.2675 against 0.335 at the sizes before it. The
cost stays above zero on the undershoot at ss_hot (142.3 mV on the schematic against a
target of 100 mV) and the phase margin at 5 uA (50.0 degrees at ff_hot against 55).
`sizing apply` wrote the sizes, and `tests/test_sizes_applied.py` checks that every
sized instance holds them. `sizing/README.md` describes the method, the problem, the
run and the sizes against the earlier run's; the comments beside the sized devices name
it.

The booster's regulated pull-down sense (section 11.1 of the plan) moved rows that the
recorded run held. Behind it the run's x14 output rang between the two halves in the
rising step at ss_hot (266.3 mV of undershoot, peak 1.490 V on the schematic), so the
output count went to x5 by hand, and the half's dead zone from 10.2 uA to 12 uA for
the release at ff_hot (`doc/failures/booster-regulated-sense-down.rst`). The devices new
with that sense are sized by hand too, with the reason beside each. The sizing run was
not repeated for this circuit: the test that every sized instance holds the run's size
is a listed miss (pytest prints it as XFAIL), and the pending row `sizing_rerun` says
so. The other seven factors keep the run's sizes.

`make compare` measures the sizing method against scipy's Nelder-Mead on a smaller
problem, `sizing/booster.toml`: both sense MIM widths and both output counts of the
booster, the sizing step deck alone at tt and ss_hot, and the step targets, scales and p
of the earlier regulator problem (a peak target of 1.225 V). Both methods start at the sizes committed in `ip/` and may take
100 simulations, one simulation being one candidate point run at both corners. The
comparison's sizes are not applied to `ip/`. The run of 2026-12-19 took 34 min 55 s of
wall time (707 s of response surface on three workers, 1388 s of Nelder-Mead on two),
and no method failed. It gave the figures below, from the schematic. Section 8 of
`sizing/README.md` gives the set-up, and the records are in `sizing/runs/compare/`.

| Quantity | Start | Response surface | Nelder-Mead |
|----------|-------|------------------|-------------|
| Simulations | | 87 | 100 |
| Stop | | batch limit, 4 batches | own tolerances, target not reached |
| Cost | 1.4166 | 1.2909 | 1.3237 |
| Sense widths, pull-down and pull-up | 27.29 um, 24.675 um | 28.485 um, 24.555 um | 25.70 um, 29.675 um |
| Output counts, pull-down and pull-up | 15, 8 | 15, 8 | 16, 8 |
| Undershoot, tt and ss_hot | 130.9 mV, 152.2 mV | 130.0 mV, 151.4 mV | 130.7 mV, 151.6 mV |
| Step peak, tt and ss_hot | 1.2007 V, 1.2288 V | 1.2032 V, 1.2324 V | 1.2018 V, 1.2324 V |

## 7. Model

`model/chevlo.va` is a Verilog-A model of the whole regulator with the ports of the top
cell, for lane-level decks where the transistor circuit is too slow (a load step takes
about 18 s on the transistors and under 0.1 s on the model). `make model` compiles it
with OpenVAF into `build/model/chevlo.osdi`. Its parameters come from block runs at the
corner that it models: the `model` bench of `signoff/chevlo.toml`
(`python3 -m model.bench`) simulates the pass array, the amplifier, the compensation
and the divider through the sign-off's header and netlist, fits the equations of
`model/fit.py` to them, writes the parameter card `chevlo_fit.inc` into its run folder,
and runs the step bench's load step on the transistors and on the model. The block
decks are cut into parts (`* part NAME` in their control sections) that run side by
side with the transistor step, at most six ngspice runs of one thread each, and each
fit starts once its block's runs are done. `jobs.txt` in the run folder gives each
run's start and seconds. RANGE is a static pin that selects a parameter set, and
TRIM4 to TRIM0 are static pins that set the divider's tap. The
datasheet's section 7 gives the equations, the use in a deck and the agreement at each
corner.

Every fit of the card ends on least_squares' own tests of cost, step and gradient at a
tolerance of 1e-12 inside its count of evaluations, and a fit that reaches its count
first is an error. The bench prints one line a fit with its status and count. The
booster, hold and sink responses are integrated by fixed steps of the Rosenbrock method
ROS2, so the card is a smooth function of the block data and does not move with a
machine's rounding. `tests/test_model_card.py` fits the card on the block runs of a
model bench run at tt kept in `tests/cases/model_fit` (written by its `generate.py`)
and on a copy moved by one part in 1e9, and holds every parameter within 1e-3 of the
first; the largest move is 1.2e-4. It also runs the trim register's logic testbench on
both cards, whose operating point must come without gmin or source stepping. The
deck starts with VIN and the load at zero for that reason. The failure notes
`doc/failures/model-fit-reproducibility.rst` and
`doc/failures/logic-deck-operating-point.rst` give the causes and attempts. The bench
prints the release overshoot of the step on the model and on the transistors with its
error, which no row bounds (release_overshoot_err_pct 39.6 % and model_undershoot
6.0 % at tt in the sign-off run of 724151d). `make model-agreement` on 81f5e8b, whose
low-range booster fit works in the logarithm of the pull-up bound and whose hold fit in
the logarithms of its three parameters, converged every fit at all four corners.

Each booster half's sense node carries the local loop's gain A up to the stage's
swing, and a diode node of its own, so the regulated pull-down sense and the pull-up
half's plain diode fit one form, with A held at zero for the pull-up half; the attempts
are in `doc/failures/model-booster-regulated-sense.rst`.

The planted fault `model_sense_pin` (`tests/faults/model_sense_pin.patch`) puts the
booster's sense pin on FB in the top cell. The block fits cannot see it, the transistor
undershoot rises to 430.6 mV against the model's 104.0 mV at tt (model bench on the
schematic in a patched copy of the working tree with the regulated pull-down sense,
before its dead zone went to 12 uA), and the row `model_undershoot` catches it.

`make model-records` fits the model at tt at -40 C, 27 C and 105 C and sweeps the load
step (1 mA to 10 mA from 50 uA, edges of 10 ns, 100 ns and 1 us) and the supply
rejection from 100 Hz to 100 MHz in both ranges on the model alone. Its results are
kept in `model/records/`, failures included, and plotted in `doc/model_*.png`.

## 8. Trim

The output is trimmed by TRIM[4:0], a static code from the register `chevlo_trim`
(`trim/rtl/chevlo_trim.sv`), which the kit's OpenROAD flow hardens on the sky130hd
cells and which is supplied from VIN. The register shifts a code in on TRIM_CLK and
TRIM_DATA, most significant bit first, and a clock edge with TRIM_LATCH high moves it
to TRIM[4:0]. TRIM_RESET_N low or READY low resets it to code 16, so the code is 16
from power-up until the bias has started. The datasheet's section 8 gives the pins,
the interface timing and the trim procedure.

| Pin          | Direction | Function                                              |
|--------------|-----------|-------------------------------------------------------|
| TRIM_CLK     | input     | shift clock, rising edge, 100 ns or more              |
| TRIM_DATA    | input     | serial code, most significant bit first               |
| TRIM_LATCH   | input     | high: the next clock edge moves the code to TRIM[4:0] |
| TRIM_RESET_N | input     | asynchronous reset to code 16, active low             |
| READY        | input     | the regulator's READY; low resets to code 16          |
| TRIM[4:0]    | output    | to the regulator's TRIM4 to TRIM0                     |

Five benches of `signoff/chevlo.toml` check the trim and its logic.

| Bench | What it runs | Rows |
|-------|--------------|------|
| `trim_reset` | `trim/tb/reset.py`: the register in Icarus with every input unknown or idle, reset by READY and by TRIM_RESET_N, every output bit counted that is x or z after reset and after its release | logic_reset |
| `trim_logic` | `python3 -m model.trim_logic`: the model card fitted from block runs of its own, the register in Icarus through d_cosim driving the model's TRIM pins; it shifts in codes 0, 31, 16 and eight codes of a fixed seed and checks each code on TRIM, each settled VOUT against the fitted divider and each step's sign and size | logic_bench |
| `trim_flow` | `trim/flow/flow.py`: the stock flow on sky130hd with slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5 % derate, TRIM_CLK at 100 ns; it prints the routed design's violations, worst setup and hold slack and cell area | flow_violations, flow_setup_slack, flow_hold_slack |
| `trim` | `python3 -m trim.search`: the whole circuit at code 16 at the end loads of both ranges at 27 C and 1.8 V, the code that centres them, then that code held at the corner's own temperature and supply and a sweep of every code at 10 mA | trimmed_error, trimmed_error_mc, trim_step_min, trim_step_max |
| `brownout` | `benches/brownout.sp`: the bias and the register's cells alone, READY into the register and the bias's outputs into their next stages' diodes; a 1 ms input ramp, or code 5 shifted in and latched before the input dips from the corner's supply to 0.3 V to 1.3 V for 10 us and returns in 1 us | reset_ramp_1ms, brownout_code |

`make trim-cells` maps the register onto the kit's cells with Yosys and writes them as
SPICE into `build/trim/`, before any bench runs. The start bench runs those cells with
TRIM_RESET_N idle, so READY alone must bring the code to 16 (row `start_trim_code`).
A flip-flop released from reset inside one long time step can settle wrongly, so the
start and brown-out benches take steps of about 1 ns while READY moves and about
10 ns while the bias's node that sets READY nears its trip point
(`benches/ready_steps.sp`). Their post script `benches/trim_code.py` reads the code at
the end of the run, and prints none when an output ends 10 mV or more off its rail
(failure note "Trim register cells settling wrongly in a run"). After a dip the
code must be 5, held, or 16, reset by READY, and never another. The brown-out deck
gives every node 1 fF to ground, because the kit's cell netlists carry no junction or
wiring capacitance. The whole circuit's own 1 ms ramp runs as `make start-1ms`, outside
the sign-off, in both ranges at every corner, and its results are kept in
`benches/records/start_1ms.csv`: code 16 in every run, and the output settled by the
end of the ramp (the run of 2026-12-21 on the circuits of d6ec641, 4 min 45 s for its
eight runs on 8 cores).
The planted fault `trim_output_reset` (`tests/faults/trim_output_reset.patch`) moves
the output register into a process with no reset, and the reset test catches it. The
`div` bench runs the divider alone for the tap switches' leakage into FB and the
phase of FB/VOUT up to 10 MHz at codes 0, 16 and 31.

## 9. Set-up and use

The project needs ngspice 45, Magic, Netgen and KLayout, OpenVAF, the SKY130 kit under
`$PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off tool. The Python
packages (numpy, scipy, matplotlib, pytest and the klayout module) are pinned in
`requirements.txt`. Every make target that runs Python installs them first into the
interpreter that `PYTHON` names (`python3` by default), and `.ci/run` installs them the
same way. The benches that `signoff` runs call `python3` from the path, so a virtual
environment must be activated, not only named in `PYTHON`. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

On a fresh machine two commands do all the set-up and work:

| Command        | Action                                                                        |
|----------------|-------------------------------------------------------------------------------|
| `make sim`     | main job: installs the Python packages, draws every block and the top cell, then runs the whole circuit at typical through the dc bench, every block extracted, with its table |
| `bash .ci/run` | installs make and the Python packages, checks the tools, runs the tests and `signoff run` on every configuration, prints the pending list |

`.ci/run`'s time and the profile of the sign-off are in section 10.

Other targets:

| Command | Action |
|---------|--------|
| `make sim BENCH=step CORNER=ss_hot` | one bench at one corner |
| `make mc BENCH=dc` | one bench with its 30 mismatch samples |
| `make quiet CORNER=ss_cold` | the step with the booster quiet, the diagnostic of section 4 |
| `make sim BENCH=step_small CORNER=ss_hot` | load steps of 10 mA to 10.5 mA and 50 uA to 100 uA in the high range, with the sensed currents and each drive of the gate line (no row) |
| `make sim BENCH=release_watch CORNER=ss_hot` | 20 us after a release in each range, VOUT's peak-to-peak over the last 10 us, to show that nothing cycles (no row) |
| `signoff sim signoff/chevlo_comp.toml boost --at rebound=1` | the pull-down half through a droop, a rebound and a second droop 40 ns apart: sense_down's move, the common-gate device's lowest current and the second answer (no row) |
| `make layout` | every block, the top cell and its LEF abstract into `build/layout/` |
| `make trim-cells` | the trim register mapped onto the kit's cells by Yosys and written as SPICE into `build/trim/` |
| `make model` | the Verilog-A model compiled into `build/model/chevlo.osdi` |
| `make model-records` | the model fitted at three temperatures, its load-step and supply-rejection sweeps, records and plots |
| `make datasheet` | the transistor runs behind the curves of `doc/datasheet.rst`, then the curves themselves |
| `make curves RUN_COMMIT=...` | the curves of `doc/datasheet.rst` from the folders of a sign-off run in `build/signoff/chevlo/`, naming the commit of the run |
| `make model-agreement` | the model bench at tt, ss_cold, ss_hot and ff_hot, one corner at a time, and the datasheet's table of the model against the transistors |
| `make tables RUN_COMMIT=...` | the results tables of `doc/datasheet.rst` and section 4, and the datasheet's figure of merit, from the reports in `build/signoff/`, naming the commit of the run |
| `make deps` | the Python packages of `requirements.txt` |
| `make test` | the tests, `signoff run` on the whole circuit with every core and on the drawn blocks one after another on two, side by side, without the tool checks of `.ci/run` |
| `make size` | the sizing run (87 minutes on six workers on 2026-12-20, not part of CI) |
| `make compare` | the sizing method against Nelder-Mead (about 30 minutes on three workers, not part of CI) |
| `make start-1ms` | the whole circuit's 1 ms input ramp at every corner in both ranges, recorded in `benches/records/start_1ms.csv` (not part of CI) |
| `make merged` | every block's extraction with its parallel fingers merged, into `build/merged/` |

## 10. Sign-off time

Every row of `signoff/chevlo.toml` simulates the five blocks extracted from their
layouts. `make merged` (`layout/chevlo_merge.py`) writes each block's extraction with
the parallel fingers of each device merged by Magic's own `ext2spice merge
conservative`, and the configuration takes it through the cell's `extracted` key,
which the sign-off matches against the schematic. The names of the nets come from
`signoff extract`, whose finger-by-finger netlist lists Magic's devices in the same
order. Each merged device carries mult equal to its M, because the kit scales a
device's mismatch with 1 / sqrt(l w mult) while ngspice takes M as a plain multiplier,
and its junction areas are its fingers' own. Devices with every terminal on one net
are dropped. The five blocks hold 516 devices in place of 1155, and 432 MOS devices
in place of 1043. The bias start-up fault redraws the bias and merges it again. The
drawn blocks' own configurations and the top cell's simulate the sign-off's own
extraction, and the layout fault reaches its LVS there.

`make test` runs pytest, `signoff run signoff/chevlo.toml` with a job on every core and
the six drawn blocks' configurations one after another on two cores, the booster's
first, side by side. Started together with a job a core, as they were before 1ea437a,
the seven configurations ran about 35 processes on 8 cores for the first ten minutes,
and 24 copies of one deck took 28 % more CPU time at once than eight at a time.
`.ci/run` on a clean clone of d421bd8, which started them together, took 37 min 56 s
on an idle 8-core machine with 287 min of user CPU time, so the run is bound by its
work. On a clean clone of 783a361, with the new schedule and range_turn's first window
at 30 us in place of 50 us, it took 31 min 11 s with 234 min of user CPU time, and on
e349a30, with the same circuits and benches, 35 min 41 s with 259 min. Two cuts of
work followed. The loop decks write the operating point that their first ac run keeps
in place of solving it once more with an op (9 operating points of 13 in the loop
bench, 4 of 6 in a loop_mc sample), and the model bench's amplifier and pass-array
sweeps run as transient staircases, because the sign-off's ngspice start-up file sets
ngbehavior=hsa for the kit, and in that mode a dc sweep starts its operating point
search again at every point. The model bench then takes 345 s of CPU time against
about 600 s, in its row, in the logic bench and in the model_sense_pin fault. On a
clean clone of 4c25627 `.ci/run` took 29 min 2 s with 210 min of user CPU time
(pytest 412 s beside the sign-off, the whole circuit's spec stage 1555 s and its faults
146 s, the drawn blocks done after 16 min), inside the 30-minute aim, but on 0c30fcc,
whose only change to the runs is a refactored reader, it took 32 min 14 s with
235 min (spec stage 1741 s, faults 152 s), over it (pending item `ci_time`). The same
work took 12 % more CPU time in the second run on the same idle machine. Summed over their runs, range_turn (2857 s, 8 runs, 10 ns steps over both
of its runs), dc (2214 s, 34 runs), start (1618 s), loop_mc (1015 s) and trim
(875 s) take most of the spec stage. The attempts that were not kept are in
`doc/failures/sign-off-run-time.rst`.

### 10.1 Profile

Both profiles are of `signoff run signoff/chevlo.toml` alone on 8 cores, the first
with one or two single-thread runs of a small bench beside it for about half of its
spec stage, the second on an idle machine.

<!-- begin generated profile before (doc/datasheet.py) -->

The table below is generated by `doc/datasheet.py` from the run folders of
`signoff run signoff/chevlo.toml` on commit 16e252f, every block's extraction finger by
finger, 2026-12-21. Each figure is the wall time of the bench's runs at that corner in
seconds, summed over the runs of its conditions (their count in parentheses), on 8 cores
shared by every run. A planted fault's figure is the wall time of its whole rerun.

| Bench                     | Runs | tt        | ss_cold   | ss_hot    | ff_hot    | Samples    | Sum (s) |
|---------------------------|------|-----------|-----------|-----------|-----------|------------|---------|
| `start`                   | 12   | 1,407 (3) | 1,342 (3) | 1,433 (3) | 1,527 (3) |            | 5,709   |
| `dc`                      | 34   | 101       | 90        | 89        | 104       | 3,281 (30) | 3,665   |
| `trim`                    | 14   | 406       | 357       | 322       | 305       | 2,055 (10) | 3,446   |
| `step_pulse`              | 4    | 715       | 713       | 706       | 697       |            | 2,831   |
| `loop_mc`                 | 30   |           |           |           |           | 1,837 (30) | 1,837   |
| `boost`                   | 34   | 65        | 70        | 61        | 67        | 1,497 (30) | 1,758   |
| `step`                    | 8    | 290 (2)   | 261 (2)   | 285 (2)   | 285 (2)   |            | 1,120   |
| `trim_logic`              | 1    | 976       |           |           |           |            | 976     |
| `model`                   | 1    | 964       |           |           |           |            | 964     |
| `low_step`                | 4    | 143       | 147       | 143       | 136       |            | 569     |
| `drop`                    | 4    | 140       | 145       | 110       | 108       |            | 503     |
| `loop`                    | 4    | 107       | 126       | 114       | 127       |            | 474     |
| `trim_flow`               | 1    | 332       |           |           |           |            | 332     |
| `line_step`               | 4    | 78        | 89        | 75        | 82        |            | 324     |
| `psr`                     | 4    | 34        | 24        | 36        | 35        |            | 130     |
| `leak`                    | 4    | 7         | 8         | 8         | 7         |            | 29      |
| `div`                     | 4    | 3         | 3         | 3         | 3         |            | 12      |
| `trim_reset`              | 1    | 1         |           |           |           |            | 1       |
| all benches               | 168  |           |           |           |           |            | 24,681  |
| fault `bias_startup`      |      |           |           |           |           |            | 82      |
| fault `model_sense_pin`   |      |           |           |           |           |            | 510     |
| fault `trim_output_reset` |      |           |           |           |           |            | 2       |

<!-- end generated profile before -->

<!-- begin generated profile after (doc/datasheet.py) -->

The table below is generated by `doc/datasheet.py` from the run folders of
`signoff run signoff/chevlo.toml` on the circuits and benches of commit ddd3e1e, every
block's merged extraction, 2026-12-21. Each figure is the wall time of the bench's runs
at that corner in seconds, summed over the runs of its conditions (their count in
parentheses), on 8 cores shared by every run. A planted fault's figure is the wall time
of its whole rerun.

| Bench                     | Runs | tt      | ss_cold | ss_hot  | ff_hot  | Samples    | Sum (s) |
|---------------------------|------|---------|---------|---------|---------|------------|---------|
| `start`                   | 12   | 299 (3) | 417 (3) | 362 (3) | 395 (3) |            | 1,473   |
| `dc`                      | 34   | 42      | 36      | 37      | 41      | 1,085 (30) | 1,240   |
| `loop_mc`                 | 30   |         |         |         |         | 1,062 (30) | 1,062   |
| `trim`                    | 14   | 135     | 115     | 97      | 65      | 538 (10)   | 951     |
| `brownout`                | 28   | 132 (7) | 166 (7) | 98 (7)  | 104 (7) |            | 500     |
| `loop`                    | 4    | 103     | 86      | 70      | 75      |            | 334     |
| `step_pulse`              | 4    | 74      | 74      | 71      | 70      |            | 290     |
| `step`                    | 8    | 67 (2)  | 77 (2)  | 68 (2)  | 67 (2)  |            | 280     |
| `model`                   | 1    | 260     |         |         |         |            | 260     |
| `trim_logic`              | 1    | 245     |         |         |         |            | 245     |
| `boost`                   | 34   | 6       | 7       | 7       | 6       | 208 (30)   | 235     |
| `trim_flow`               | 1    | 196     |         |         |         |            | 196     |
| `drop`                    | 4    | 50      | 53      | 41      | 43      |            | 187     |
| `low_step`                | 4    | 32      | 40      | 36      | 42      |            | 150     |
| `line_step`               | 4    | 19      | 23      | 19      | 22      |            | 83      |
| `psr`                     | 4    | 7       | 15      | 6       | 7       |            | 34      |
| `leak`                    | 4    | 4       | 3       | 3       | 3       |            | 13      |
| `div`                     | 4    | 2       | 2       | 2       | 2       |            | 6       |
| `trim_reset`              | 1    | 1       |         |         |         |            | 1       |
| all benches               | 196  |         |         |         |         |            | 7,540   |
| fault `bias_startup`      |      |         |         |         |         |            | 54      |
| fault `model_sense_pin`   |      |         |         |         |         |            | 220     |
| fault `trim_output_reset` |      |         |         |         |         |            | 2       |

<!-- end generated profile after -->

The spec stage took 3129 s before and 962 s after, and the faults 511 s and 220 s:
60 min 41 s and 19 min 43 s for the whole configuration.

### 10.2 Cuts

Each cut was measured against the run before it, on the figures that its bench prints,
at tt and at the bench's worst corner, with `signoff sim` on the working tree. Point
counts are those of the transient at tt. A cut that moved a figure by more than 1 %,
or 0.5 mV, 0.5 degree or 0.2 ns, was not kept.

| Cut | Benches | Compared at | Largest change of a figure | Kept |
|-----|---------|-------------|----------------------------|------|
| merged extraction | every bench | every row at tt and ss_hot, table below | range glitch -0.25 mV at ss_hot; model_undershoot, whose booster fit lands elsewhere (section 7 and below) | yes |
| KLU solver | loop, loop_mc, psr, leak, div, pass, the model's comp, div and pass decks | tt, ss_cold, ff_hot (every corner for div and pass) | none to the printed digits; loop at tt 64 s to 47 s, psr 16 s to 3 s | yes |
| KLU solver | ea_gain | ss_cold | source stepping failed, no figure | no |
| start: 200 ns steps after the fine steps, which end 15 us after a 1 us ramp (50 ns and 25 us before) | start | tt, ss_hot, both ramps and the high range | settle_us +4.2 ns at ss_hot on the 100 us ramp; 12,767 points to 7,423 on the 1 us ramp | yes |
| start: fine steps ending 3 us after the ramp | start | ss_hot | settle_us 13.00 us against 12.23 us | no |
| step_pulse: breakpoints 2.5 ns apart and 50 ns steps (1 ns and 10 ns before) | step_pulse | tt, ff_hot | worst overshoot -0.31 mV at tt, -0.59 mV (0.5 %) at ff_hot; 23,693 points to 8,870 | yes |
| step: 20 ns or 50 ns steps outside the breakpoints | step | tt, ss_hot | step_settle -0.56 mV and -0.68 mV at ss_hot | no |
| step: breakpoints 2.5 ns apart | step | tt | step_settle -0.63 mV | no |
| dc: 500 ns steps | dc | every corner | range glitch -0.93 mV at tt, the fall's range time +0.34 us at ff_hot | no |
| low_step: 50 ns steps | low_step | tt, ss_hot, ff_hot | low_step -4.8 mV at ss_hot | no |
| booster fit's derivative on Python floats | model, trim_logic | the sign-off run's block data at tt | every fitted parameter the same to the bit | yes |
| steps near 10 ns, not 1 ns, while READY's sense node nears its trip point | start, brownout | tt, 1 ms ramp of the brown-out deck | code 16 both; 27,918 points to 10,331 | yes |

The start and brown-out benches gained their steps around READY with the fix of their
code reading (section 8). The step bench's step_settle moved by 0.28 mV (0.8 %) at
ss_hot between two runs of the same circuits whose netlists differed only in
zero-valued capacitors, so that figure is that sensitive to the solver's path.

### 10.3 Full and merged extraction

<!-- begin generated netlists (doc/datasheet.py) -->

The table below is generated by `doc/datasheet.py` from the values of two sign-off runs
of `signoff/chevlo.toml`: on commit 16e252f (Full), and on the merged extraction with
the benches of that commit but for the KLU solver of section 10.2, the second minimum's
reading (ER-1, a bench fix) and the start bench's steps around READY (Merged), both on
2026-12-21. A row agrees within 1 % or 0.5 mV, 0.5 degree or 0.2 ns. A mismatch row
draws another sample set on the merged netlist: a 3-sigma row agrees within 0.86 sigma,
twice the sampling spread of its figure over 30 samples, and an every-sample row by its
samples' mean, within 0.43 sigma or 1 %. The brown-out rows are new with this work and
have no figure on the full extraction.

| Row                  | Where                     | Full         | Merged       | Change                              | Agrees    |
|----------------------|---------------------------|--------------|--------------|-------------------------------------|-----------|
| `function_tt`        | tt                        | 19.85 mV     | 19.85 mV     | +0                                  | yes       |
| `vout_low`           | tt                        | 1.1802 V     | 1.1802 V     | +0                                  | yes       |
| `vout_low`           | ss_hot                    | 1.1783 V     | 1.1783 V     | +0                                  | yes       |
| `vout_high`          | tt                        | 1.1989 V     | 1.1989 V     | +0                                  | yes       |
| `vout_high`          | ss_hot                    | 1.1985 V     | 1.1985 V     | +0                                  | yes       |
| `vout_low_mc`        | tt, 3 sigma of 30 samples | 1.1667 V     | 1.1665 V     | -0.000184 (-0.04 sigma)             | yes       |
| `vout_high_mc`       | tt, 3 sigma of 30 samples | 1.2105 V     | 1.2125 V     | +0.002 (+0.56 sigma)                | yes       |
| `load_reg`           | tt                        | 6.64 mV      | 6.64 mV      | +0                                  | yes       |
| `load_reg`           | ss_hot                    | 6.973 mV     | 6.973 mV     | +0                                  | yes       |
| `iq_low`             | tt                        | 17.045 uA    | 17.045 uA    | +0                                  | yes       |
| `iq_high`            | tt                        | 43.139 uA    | 43.139 uA    | +0                                  | yes       |
| `range_glitch`       | tt                        | 35.496 mV    | 35.419 mV    | -0.077                              | yes       |
| `range_glitch`       | ss_hot                    | 41.337 mV    | 41.092 mV    | -0.245                              | yes       |
| `dropout`            | tt                        | 86.523 mV    | 86.523 mV    | +0                                  | yes       |
| `dropout`            | ss_hot                    | 77.069 mV    | 77.069 mV    | +0                                  | yes       |
| `pm_low_5u`          | tt                        | 50.923 deg   | 50.923 deg   | +0                                  | yes       |
| `pm_low_5u`          | ss_hot                    | 56.509 deg   | 56.509 deg   | +0                                  | yes       |
| `pm_low_1m`          | tt                        | 79.934 deg   | 79.934 deg   | +0                                  | yes       |
| `pm_low_1m`          | ss_hot                    | 82.797 deg   | 82.797 deg   | +0                                  | yes       |
| `pm_high_50u`        | tt                        | 62.292 deg   | 62.292 deg   | +0                                  | yes       |
| `pm_high_50u`        | ss_hot                    | 68.771 deg   | 68.771 deg   | +0                                  | yes       |
| `pm_high_10m`        | tt                        | 66.25 deg    | 66.25 deg    | +0                                  | yes       |
| `pm_high_10m`        | ss_hot                    | 69.819 deg   | 69.819 deg   | +0                                  | yes       |
| `psr_10k`            | tt vdd=1.6                | 57.156 dB    | 57.156 dB    | +0                                  | yes       |
| `psr_10k`            | ss_hot vdd=1.6            | 54.159 dB    | 54.159 dB    | +0                                  | yes       |
| `startup`            | tt tramp=100u             | 0 us         | 0 us         | +0                                  | yes       |
| `startup`            | tt tramp=1u               | 10.24 us     | 10.245 us    | +0.0043                             | yes       |
| `startup`            | ss_hot tramp=100u         | 15.741 us    | 15.756 us    | +0.0153                             | yes       |
| `startup`            | ss_hot tramp=1u           | 12.221 us    | 12.229 us    | +0.0075                             | yes       |
| `leakage_hot`        | tt                        | 0.063914 nA  | 0.06394 nA   | +2.618e-05                          | yes       |
| `leakage_hot`        | ss_hot                    | 1.1911 nA    | 1.1911 nA    | +2.7e-05                            | yes       |
| `model_undershoot`   | tt                        | 5.946 %      | 5.746 %      | -0.2                                | no        |
| `logic_bench`        | tt                        | 0            | 0            | +0                                  | yes       |
| `logic_reset`        | tt                        | 0            | 0            | +0                                  | yes       |
| `flow_violations`    | tt                        | 0            | 0            | +0                                  | yes       |
| `flow_setup_slack`   | tt                        | 76.64 ns     | 76.64 ns     | +0                                  | yes       |
| `flow_hold_slack`    | tt                        | 0.30794 ns   | 0.30794 ns   | +0                                  | yes       |
| `trimmed_error`      | tt                        | 10.22 mV     | 10.22 mV     | +0                                  | yes       |
| `trimmed_error`      | ss_hot                    | 12.14 mV     | 12.14 mV     | +0                                  | yes       |
| `trimmed_error_mc`   | tt, worst of 10 samples   | 13.07 mV     | 13.44 mV     | +0.25 (+0.17 sigma in the mean)     | yes       |
| `trim_step_min`      | tt                        | 2.26 mV      | 2.26 mV      | +0                                  | yes       |
| `trim_step_min`      | ss_hot                    | 2.25 mV      | 2.25 mV      | +0                                  | yes       |
| `trim_step_max`      | tt                        | 2.56 mV      | 2.56 mV      | +0                                  | yes       |
| `trim_step_max`      | ss_hot                    | 2.53 mV      | 2.53 mV      | +0                                  | yes       |
| `fb_leak`            | tt                        | 0.0049591 nA | 0.0049591 nA | +0                                  | yes       |
| `fb_leak`            | ss_hot                    | 0.01654 nA   | 0.01654 nA   | +0                                  | yes       |
| `div_phase`          | tt                        | 2.2288 deg   | 2.2288 deg   | +0                                  | yes       |
| `div_phase`          | ss_hot                    | 2.0804 deg   | 2.0804 deg   | +0                                  | yes       |
| `pulse_undershoot`   | tt vdd=1.6                | 135.4 mV     | 135.4 mV     | +0                                  | yes       |
| `pulse_undershoot`   | ss_hot vdd=1.6            | 143.4 mV     | 143.4 mV     | +0                                  | yes       |
| `pulse_overshoot`    | tt vdd=1.6                | 94.42 mV     | 94.42 mV     | +0                                  | yes       |
| `pulse_overshoot`    | ss_hot vdd=1.6            | 92.188 mV    | 92.188 mV    | +0                                  | yes       |
| `undershoot_corners` | tt vdd=1.6                | 135.19 mV    | 135.19 mV    | +0                                  | yes       |
| `undershoot_corners` | ss_hot vdd=1.6            | 143.31 mV    | 143.31 mV    | +0                                  | yes       |
| `step_peak`          | tt                        | 1.1985 V     | 1.1985 V     | +0                                  | yes       |
| `step_peak`          | ss_hot                    | 1.1984 V     | 1.1984 V     | +0                                  | yes       |
| `step_second_min`    | tt vdd=1.6                | 1.0703 V     | 1.0633 V     | -0.00693                            | bench fix |
| `step_second_min`    | ss_hot vdd=1.6            | 1.059 V      | 1.059 V      | +0                                  | bench fix |
| `release_overshoot`  | tt vdd=1.6                | 94.436 mV    | 94.436 mV    | +0                                  | yes       |
| `release_overshoot`  | ss_hot vdd=1.6            | 92.182 mV    | 92.182 mV    | +0                                  | yes       |
| `release_low`        | tt vdd=1.6                | 1.1902 V     | 1.1902 V     | +0                                  | yes       |
| `release_low`        | ss_hot vdd=1.6            | 1.1914 V     | 1.1914 V     | +0                                  | yes       |
| `low_step`           | tt vdd=1.6                | 148.48 mV    | 148.48 mV    | +0                                  | yes       |
| `low_step`           | ss_hot vdd=1.6            | 161.81 mV    | 161.81 mV    | +0                                  | yes       |
| `low_step_settle`    | tt vdd=1.6                | 3.2815 us    | 3.2815 us    | +0                                  | yes       |
| `low_step_settle`    | ss_hot vdd=1.6            | 4.3827 us    | 4.3827 us    | +0                                  | yes       |
| `line_low`           | tt                        | 1.1323 V     | 1.1323 V     | +0                                  | yes       |
| `line_low`           | ss_hot                    | 1.1113 V     | 1.1113 V     | +0                                  | yes       |
| `line_high`          | tt                        | 1.2235 V     | 1.2235 V     | +0                                  | yes       |
| `line_high`          | ss_hot                    | 1.2384 V     | 1.2384 V     | +0                                  | yes       |
| `range_up_time`      | tt                        | 13.025 us    | 13.052 us    | +0.0273                             | yes       |
| `range_up_time`      | ss_hot                    | 11.623 us    | 11.652 us    | +0.029                              | yes       |
| `range_down_time`    | tt                        | 13.549 us    | 13.573 us    | +0.0242                             | yes       |
| `range_down_time`    | ss_hot                    | 13.478 us    | 13.471 us    | -0.0072                             | yes       |
| `start_trim_code`    | tt tramp=100u             | 16           | 16           | +0                                  | yes       |
| `start_trim_code`    | tt tramp=1u               | 16           | 16           | +0                                  | yes       |
| `start_trim_code`    | ss_hot tramp=100u         | 16           | 16           | +0                                  | yes       |
| `start_trim_code`    | ss_hot tramp=1u           | 16           | 16           | +0                                  | yes       |
| `reset_ramp_1ms`     | tt tramp=1m               |              | 16           |                                     | new row   |
| `reset_ramp_1ms`     | ss_hot tramp=1m           |              | 16           |                                     | new row   |
| `brownout_code`      | tt vdip=0.3               |              | 0            |                                     | new row   |
| `brownout_code`      | tt vdip=0.5               |              | 0            |                                     | new row   |
| `brownout_code`      | tt vdip=0.7               |              | 0            |                                     | new row   |
| `brownout_code`      | tt vdip=0.9               |              | 0            |                                     | new row   |
| `brownout_code`      | tt vdip=1.1               |              | 0            |                                     | new row   |
| `brownout_code`      | tt vdip=1.3               |              | 0            |                                     | new row   |
| `brownout_code`      | ss_hot vdip=0.3           |              | 0            |                                     | new row   |
| `brownout_code`      | ss_hot vdip=0.5           |              | 0            |                                     | new row   |
| `brownout_code`      | ss_hot vdip=0.7           |              | 0            |                                     | new row   |
| `brownout_code`      | ss_hot vdip=0.9           |              | 0            |                                     | new row   |
| `brownout_code`      | ss_hot vdip=1.1           |              | 0            |                                     | new row   |
| `brownout_code`      | ss_hot vdip=1.3           |              | 0            |                                     | new row   |
| `startup_high`       | tt hirange=1 tramp=1u     | 7.6899 us    | 7.6837 us    | -0.00615                            | yes       |
| `startup_high`       | ss_hot hirange=1 tramp=1u | 7.4674 us    | 7.4961 us    | +0.02875                            | yes       |
| `pm_high_10m_mc`     | tt, worst of 30 samples   | 61.954 deg   | 60.6 deg     | -0.0386 (-0.02 sigma in the mean)   | yes       |
| `iq_high_corners`    | tt                        | 43.139 uA    | 43.139 uA    | +0                                  | yes       |
| `iq_high_corners`    | ss_hot                    | 42.898 uA    | 42.898 uA    | +0                                  | yes       |
| `boost_idle`         | tt                        | 0.069043 nA  | 0.069043 nA  | +0                                  | yes       |
| `boost_idle`         | ss_hot                    | 0.18751 nA   | 0.18751 nA   | +1e-06                              | yes       |
| `boost_idle_mc`      | tt, worst of 30 samples   | 0.20625 nA   | 0.55348 nA   | +0.0163 (+0.22 sigma in the mean)   | yes       |
| `sink_idle`          | tt                        | 0.073664 nA  | 0.073665 nA  | +5e-07                              | yes       |
| `sink_idle`          | ss_hot                    | 0.22719 nA   | 0.22719 nA   | +0                                  | yes       |
| `sink_idle_mc`       | tt, worst of 30 samples   | 0.074177 nA  | 0.073899 nA  | -0.000111 (-1.09 sigma in the mean) | yes       |
| `step_settle`        | tt                        | 16.722 mV    | 16.722 mV    | +0                                  | yes       |
| `step_settle`        | ss_hot                    | 35.244 mV    | 35.244 mV    | +0                                  | yes       |
| `loop_sign`          | tt                        | 0.003 deg    | 0.003 deg    | +0                                  | yes       |
| `loop_sign`          | ss_hot                    | 0.004 deg    | 0.004 deg    | +0                                  | yes       |
| `loop_sign_mc`       | tt, worst of 30 samples   | 0.004 deg    | 0.002 deg    | -0.000133 (-0.20 sigma in the mean) | yes       |

<!-- end generated netlists -->

Every row agrees but model_undershoot. Its transistor step is the same, and the model
bench's booster fit, which the block runs feed, lands on other parameters with the
merged netlists: the model's undershoot moved from 119.5 mV to 119.7 mV, and to
120.6 mV (5.058 %) in the run of the profile after (review record, SR-2).

## 11. Layout of the repository

| Folder      | Contents                                                    |
|-------------|-------------------------------------------------------------|
| `ip/`       | the five blocks and the top cell                            |
| `trim/`     | the trim register's RTL, its reset test and logic bench, its flow script, the Yosys script of its cells, and the trim search |
| `benches/`  | ngspice testbenches, one a figure group, their post scripts and the record of the whole circuit's 1 ms ramp |
| `layout/`   | the klayout.db scripts of the blocks and the top cell, the LEF writer, the plot script and the merge of each block's extraction |
| `model/`    | Verilog-A model, its block decks, fits, bench and recorded sweeps |
| `signoff/`  | sign-off configurations, the locked limits and the pending list |
| `sizing/`   | response-surface sizing tool, the regulator problem, the comparison problem and their recorded runs |
| `tests/`    | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/`      | datasheet and its generator, plan review record, notes on design failures, curves and layout plots |
