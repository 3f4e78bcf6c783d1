# Chevlo

Chevlo is a capless 1.2 V low-dropout regulator for the analog supply of a SerDes lane,
built on SKY130 with 1.8 V devices. It runs from 1.6 V to 1.95 V between -40 C and
105 C, with the lane's 200 pF of on-die capacitance as its only output capacitor. The
RANGE pin selects a low range of 5 uA to 1 mA (idle lane) or a high range of 50 uA to
10 mA (running CDR), and the 0.6 V reference comes from outside.

A PMOS-input folded-cascode amplifier drives the gate line of a segmented pfet pass
array, closed through a 1:1 poly divider, with one Miller capacitor from VOUT to the
gate line. The loop's compensation is range-scaled and load-tracking. RANGE switches
the enabled pass width and the amplifier's fixed tail together, and a sense finger in
every pass segment feeds a fixed fraction of the load current into the amplifier's tail
and folding sinks, so the crossover follows the output pole across each range. A
class-B current-mode booster carries the gate line through the first nanoseconds of a
load step.

```
      VIN ──────────┬──────────────┬──────────────────────────┐
                    │              │                          │
              ┌─────┴─────┐  ┌─────┴──────┐   GATE   ┌────────┴────────┐
              │   bias    │  │ error amp  ├────┬─────┤ pass array      │
              │ const-gm  ├─►│ folded     │    │     │ 8 x 300 um pfet │
              │ + start   │  │ cascode    │◄───┼─────┤ sense fingers   │
              └─────┬─────┘  └──┬───┬─────┘SNST│SNSF │ range sequencer │
                    │           │   │ FB  ┌────┴───┐ └────────┬────────┘
  VREF 0.6 V ───────┼───────────┘   │     │ Cc 4 pF├──────────┤ VOUT
  RANGE ────────────┼── pass array, │     │ booster│          │
                    │   amplifier   │     └────┬───┘    ┌─────┴─────┐
                    │               └──────────┼────────┤ divider   │
      VSS ──────────┴──────────────────────────┴────────┴───────────┘
```

## 1. Ports

The top cell `chevlo` (`ip/chevlo.sp`) has these ports.

| Port  | Direction | Level              | Function                          |
|-------|-----------|--------------------|-----------------------------------|
| VIN   | supply    | 1.6 V to 1.95 V    | input and analog supply           |
| VSS   | ground    | 0 V                | ground and substrate              |
| VREF  | input     | 0.6 V, MOS gate    | reference                         |
| RANGE | input     | CMOS at VIN levels | 0 low range, 1 high range         |
| VOUT  | output    | 1.2 V              | regulated output, 200 pF and load |

## 2. Blocks

Each block is one hand-written SPICE subcircuit in `ip/`, with the reason for each size
beside the device.

| Block         | Topology                                                                                   |
|---------------|--------------------------------------------------------------------------------------------|
| `chevlo_bias` | constant-gm beta multiplier (1:4 nfet pair, res_high_po source resistor), cascoded, with a weak-chain start-up; the amplifier's reference is PTAT plus CTAT, flat over temperature |
| `chevlo_ea`   | PMOS lvt input pair with its n-well on its sources, nfet folding sinks, wide-swing pfet cascode mirror; range-switched tail and sinks, sensed current into tail and sinks |
| `chevlo_comp` | 4 pF MIM Miller capacitor; class-B current-mode booster with a dead zone, 4 pF sense and x4 then x20 pulling down, 1 pF and x2 then x10 pulling up |
| `chevlo_pass` | eight pfet_01v8 segments of 300 um at L = 0.25 um, two sense fingers a segment, transmission gates and pull-ups, current-starved sequencer of about 2 us a step |
| `chevlo_div`  | two strings of six matched res_high_po units, 300 kOhm in all, with a 1 pF speed-up MIM |

## 3. Results

The figures below come from `signoff run signoff/chevlo.toml` on the schematic (no
block is drawn yet), with the worst corner named. The corners are tt (1.8 V, 27 C),
ss_cold (1.6 V, -40 C), ss_hot (1.6 V, 105 C) and ff_hot (1.95 V, 105 C).

| Row                | Figure                                           | Limit            | Worst     | Corner            | Status          |
|--------------------|--------------------------------------------------|------------------|-----------|-------------------|-----------------|
| `function_tt`      | settled error from 1.2 V, typical                | at most 36 mV    | 0.538 mV  | tt                | met             |
| `vout_low`         | lowest settled output, both ranges               | at least 1.164 V | 1.2000 V  | ss_cold           | met             |
| `vout_high`        | highest settled output, both ranges              | at most 1.236 V  | 1.2008 V  | ff_hot            | met             |
| `vout_low_mc`      | lowest output, mean - 3 sigma, 30 samples        | at least 1.164 V | 1.1868 V  | tt                | met             |
| `vout_high_mc`     | highest output, mean + 3 sigma, 30 samples       | at most 1.236 V  | 1.2139 V  | tt                | met             |
| `load_reg`         | output change, 50 uA to 10 mA, high range        | at most 20 mV    | 0.454 mV  | ss_cold           | met             |
| `iq_low`           | quiescent current, low range at 5 uA             | at most 30 uA    | 11.08 uA  | tt                | met             |
| `iq_high`          | quiescent current, high range at 50 uA (stretch) | at most 100 uA   | 12.97 uA  | tt                | met             |
| `range_glitch`     | range-switch excursion (stretch)                 | at most 50 mV    | 42.8 mV   | ss_cold           | met             |
| `dropout`          | dropout at 10 mA                                 | at most 400 mV   | 161.9 mV  | ss_cold           | met             |
| `undershoot`       | undershoot, 50 uA to 10 mA in 100 ns             | at most 150 mV   | 175.9 mV  | ss_cold, 1.6 V    | missed, pending |
| `pm_low_5u`        | phase margin, low range, 5 uA                    | at least 45 deg  | 51.2 deg  | ff_hot            | met             |
| `pm_low_1m`        | phase margin, low range, 1 mA                    | at least 45 deg  | 83.0 deg  | ff_hot            | met             |
| `pm_high_50u`      | phase margin, high range, 50 uA                  | at least 45 deg  | 60.9 deg  | ff_hot            | met             |
| `pm_high_10m`      | phase margin, high range, 10 mA                  | at least 45 deg  | 60.0 deg  | ss_cold           | met             |
| `psr_10k`          | supply rejection at 10 kHz, 10 mA                | at least 40 dB   | 50.0 dB   | ss_hot, 1.6 V     | met             |
| `startup`          | end of input ramp to settled within 3 %          | at most 100 us   | 16.9 us   | ff_hot, 1 us ramp | met             |
| `leakage_hot`      | pass array leakage, gates at the input           | at most 500 nA   | 2.59 nA   | ff_hot            | met             |
| `model_undershoot` | model undershoot against transistors             | at most 15 %     | not built | tt                | pending         |

The loop bench also prints the DC loop gain at 10 mA, 82.8 dB at its lowest (ss_hot),
and the crossover at 10 mA, 5.2 MHz to 6.8 MHz. At 10 mA the load-tracking path
adds a pole and a zero between 10 Hz and 100 Hz (95 dB of loop gain at 10 Hz, tt),
far below the crossover. Its effect on settling has not been measured yet. Without the booster the step bench's
diagnostic copy undershoots by 456 mV at ss_cold. The start bench's 100 us ramp
settles before its end at every corner but ss_hot (1.4 us after it), and at ss_cold
the output stays in its band from an input of 1.47 V.

Rows not met, and parts of the specification not built yet, are listed with their
reasons in `signoff/pending`, which CI prints at the end of every run.

## 4. Set-up and use

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy
and scipy, and `signoff`, the project's sign-off tool. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

On a fresh machine two commands do all the set-up and work:

| Command        | Action                                                                        |
|----------------|-------------------------------------------------------------------------------|
| `make sim`     | main job: the whole circuit at typical through the dc bench, with its table   |
| `bash .ci/run` | installs the Python packages, runs the tests and `signoff run`, prints the pending list |

`make test` runs the same tests without the installs. `make size` runs the
response-surface sizing of `sizing/chevlo.toml` and writes the result into `ip/`
(about an hour a batch on six workers, so it is not part of CI). `sizing/README.md`
describes the method.

## 5. Layout of the repository

The repository is laid out as follows.

| Folder      | Contents                                                    |
|-------------|-------------------------------------------------------------|
| `ip/`       | the five blocks and the top cell                            |
| `benches/`  | ngspice testbenches, one a figure group, and the loop-gain script |
| `signoff/`  | sign-off configuration, the locked limits and the pending list |
| `sizing/`   | response-surface sizing tool and the regulator problem      |
| `tests/`    | pytest tests, with their inputs in `tests/cases/`           |
| `doc/`      | plan review record and notes on design failures             |
