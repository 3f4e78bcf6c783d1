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
| `chevlo_comp` | 4 pF MIM Miller capacitor; class-B current-mode booster with a dead zone, x8 then x10 |
| `chevlo_pass` | eight pfet_01v8 segments of 300 um at L = 0.25 um, two sense fingers a segment, transmission gates and pull-ups, current-starved sequencer of about 2 us a step |
| `chevlo_div`  | two strings of six matched res_high_po units, 300 kOhm in all, with a 1 pF speed-up MIM |

## 3. Results

The figures below come from `signoff run signoff/chevlo.toml` on the schematic (no
block is drawn yet), with the worst corner named. The corners are tt (1.8 V, 27 C),
ss_cold (1.6 V, -40 C), ss_hot (1.6 V, 105 C) and ff_hot (1.95 V, 105 C).

RESULTS-TABLE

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
