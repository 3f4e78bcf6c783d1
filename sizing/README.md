# Chevlo sizing tool

The sizing tool sets device sizes of the Chevlo cells by response-surface optimisation
with ngspice. It is a Python package (numpy and scipy, no other third-party package) run
as `python3 -m sizing`. A problem file names the sizes to vary, the testbenches and
corners to run, and the limits to meet. The tool writes every batch it simulates under
`sizing/runs/<run>/`, and a second command writes the final sizes back into the cells.

## 1. Method

The procedure follows *Optimisation of full-custom logic cells using response surface
methodology* (Scotti, Malik, Cheung, Nelder), section "Optimisation problem". Each batch
runs these steps:

1. A two-level fractional-factorial design is simulated over the current region, with
   its centre point repeated (three times by default). Up to four factors use the full
   factorial. From five to eleven factors a standard fraction of resolution IV or better
   is used (eight factors in 16 runs with E=ABC, F=BCD, G=ACD, H=ABD). A design below
   the resolution asked for is refused.
2. A polynomial is fitted by least squares to every figure at every corner. It holds the
   mean, the main effects and each two-factor interaction whose column is clear. An
   interaction aliased with a main effect or with another interaction is dropped. The
   curvature (factorial mean less centre mean) and the scatter of the repeated centre
   runs are recorded beside the fit but are not part of it, because a two-level design
   cannot place the curvature on a factor.
3. The cost is the sum over limits of softplus(s)^p, where s is the worst normalised
   shortfall over the limit's corners. An optional secondary objective adds
   weight x worst value / scale.
4. Steepest descent on the fitted cost runs in coded units inside the current region.
   The end of the path is simulated. While its cost is not below the best simulated
   point of the batch, the step is halved and simulated again, three times at most.
5. The best simulated point (the centre counts with the mean of its repeats) becomes the
   new centre, and the region is halved.
6. The run stops when every half-width has reached its floor and one batch has run
   there, or when the predicted gain of the descent is below the standard deviation of
   the centre-point costs, or when the descent predicts no gain at all. The best point
   is then simulated once more as verification.

The normalised shortfall of a minimum limit is (limit - y) / |limit|, and of a maximum
limit (y - limit) / |limit|. A limit of zero needs an explicit scale. Every trial size is
snapped to its grid, clipped to its factor range and moved into the kit's model bins
before it is simulated. The fit uses the coded positions after snapping.

The numbers that govern a run are listed below.

| Quantity | Value |
|----------|-------|
| Cost exponent p | 8 |
| Softplus width | 0.01 of the normalised shortfall |
| Centre points | 3 by default (1 in the regulator problem) |
| Half-width floor | 1 % of the size, at least two grid steps |
| Step checks | full path, then 1/2, 1/4 and 1/8 of it |
| Edge rule | a factor accepted at 0.75 of its half-width or more keeps its width |
| Batches at most | 12 |
| Size grid | 0.005 um (one count for m and nf) |

The edge rule is an addition to the plain halving. A factor whose best point lies at the
edge of the region, with room beyond it inside the factor range, keeps its half-width in
the next batch. Without it, a factor with a weak effect had its region shrunk faster than
the descent moved it, and the run stopped short of the optimum.

## 2. Commands

The package has three commands.

| Command | Action |
|---------|--------|
| `python3 -m sizing run PROBLEM.toml` | Run the sizing loop and record it in `sizing/runs/<name>/` |
| `python3 -m sizing run PROBLEM.toml --dry-run` | Check the problem, print the first batch and write its first deck |
| `python3 -m sizing run PROBLEM.toml --resume` | Go on after the last recorded batch of an interrupted run |
| `python3 -m sizing apply sizing/runs/<name>/final.json` | Write the final sizes into the cell files |
| `python3 -m sizing apply FINAL.json --dry-run` | Print the changes only |
| `python3 -m sizing compare PROBLEM.toml` | Size the problem with the sizing loop and with Nelder-Mead, recorded in `sizing/runs/compare/` (section 8) |
| `python3 -m sizing compare PROBLEM.toml --dry-run` | Check the problem and the budget, print the first batch and the first simplex |

`run` also takes `--scratch DIR` for the run folders (default `work/` inside the record
folder, which git ignores), `--records DIR`, `--run NAME` for the record folder and
`--workers N`. A faulty problem, netlist or simulation ends the command with one line on
stderr and exit status 1.
`compare` takes the same `--scratch`, `--records` and `--run` options (record folder
`compare` by default), `--workers N` (3 by default) and `--budget N` (100 simulations a
method by default). A method whose simulation fails is recorded with its failure, the
other method still runs, and the command then exits with status 1.

`--resume` reads the record folder's `summary.json`, keeps its batch tables, and rebuilds
the region of the next batch from each recorded batch's region and accepted point with
the same rule as an unbroken run, so a resumed run visits the same points (unit test
`test_an_interrupted_run_resumes_where_it_stopped`). A run that has ended, or a summary
of other factors, is refused. The resumed process's time alone is counted in
`final.json`; `summary.json` keeps the time of every batch.

The `make size` target is expected to run the regulator problem and then apply it:

```
size:
	$(PYTHON) -m sizing run sizing/chevlo.toml
	$(PYTHON) -m sizing apply sizing/runs/chevlo/final.json
```

## 3. Problem file

A problem is a TOML file. Relative paths in it are taken from `root`, which is itself
relative to the problem file. An unknown key is an error. The top-level keys are these.

| Key | Default | Meaning |
|-----|---------|---------|
| `name` | file name | Name of the record folder |
| `root` | `"."` | Folder the other paths start from |
| `kit` | `$PDK_ROOT/$PDK` | Kit folder, for the corner headers and the model bins |
| `cells` | factor files | Cell files copied into every run, in include order |
| `p` | 8 | Cost exponent |
| `width` | 0.01 | Softplus width |
| `centre_points` | 3 | Repeated centre runs a batch |
| `workers` | 4 | ngspice processes at once |
| `max_batches` | 12 | Batches at most |
| `resolution` | 4 | Least design resolution accepted |
| `generators` | standard | Design generators, for example `["E=ABC", "F=BCD"]` |
| `shrinks` | 3 | Step halvings after the full step |
| `scratch` | record folder `work/` | Folder of the run folders |

Each `[[factor]]` names one size. Its value is written into the named instance and into
every tie. A tie is an instance name in the same subcircuit, or a table with `file`,
`subckt` and `instance`.

| Key | Meaning |
|-----|---------|
| `name` | Factor name, used in the records |
| `file`, `subckt`, `instance` | Instance whose parameter is set |
| `parameter` | `w`, `l`, `m` or `nf` |
| `low`, `high` | Range in um (or a count), snapped to the grid |
| `grid` | Step, 0.005 um by default, 1 for `m` and `nf` |
| `ties` | Further instances that take the same value |

A factor on the amplifier's input pair of a problem kept in `sizing/` reads as follows.

```
root = ".."

[[factor]]
name      = "input_l"
file      = "ip/chevlo_ea.sp"
subckt    = "chevlo_ea"
instance  = "xm1"
parameter = "l"
low       = 1.2
high      = 1.8
ties      = ["xm2"]
```

Each `[[bench]]` is a deck whose figures are printed as `name = number`. Its `.control`
section must hold `set num_threads=1`. Figure names must be unique over all benches.

| Key | Default | Meaning |
|-----|---------|---------|
| `name` | | Bench name |
| `deck` | | Deck path |
| `figures` | | Figures the deck prints |
| `corners` | all | Corners the bench runs at |
| `cpu_limit` | 600 | CPU seconds a run may take |
| `wall_limit` | 3 x cpu_limit + 60 | Wall-clock guard in seconds, for the ngspice run and for the post script |
| `post` | none | Python script run in the run folder after a clean ngspice run, whose printed figures are read instead of the log's |

Each `[[corner]]` has `name`, `process` (tt, ss, ff, sf or fs), `vdd`, `temp`, and `res`
and `cap` (typical, high or low, typical by default), as in the sign-off corners.

`[limits]` gives each figure a minimum, a maximum or both, for example
`idiv_ua = { min = 3.95, max = 4.05 }`, with optional `corners` and `scale`. The optional
`[secondary]` table has `figure`, `weight`, `scale` and optional `corners`. Note that the
power p makes the limit terms flat near zero shortfall, so a secondary weight must be
small (well below 1e-6 for p = 8) or it will trade limits for the secondary figure.

## 4. Simulation

Every run gets a fresh folder `worker_<n>` under the scratch folder, one for each worker.
It holds copies of the cells with the trial sizes written in, the deck and `.spiceinit`.
The deck is the bench's title line, the corner header, one `.include` for each cell copy
and the rest of the bench. A relative include in the bench is made absolute from the
bench's folder, and an include of a sized cell is dropped in favour of its copy. The header is generated from the kit folder in the same form
as the project's corner headers, with `.option seed=1`, `.temp` and `.param vdd`.

`.spiceinit` sets the same options as the sign-off runs, in particular
`ngbehavior=hsa`. In that mode ngspice picks a MOS model bin as min <= size < max on
L and on the finger width W/nf, so the tool reads the bins of `pfet_01v8`, `nfet_01v8`
and `pfet_01v8_lvt` from the kit's `models_fet.spice` and applies the same rule. A
factor range is cut to the covered sizes, and a range that no bin reaches is refused. A
width with nf fingers is snapped so that every finger lies on the grid. When a width or
finger count changes, the instance's ad, as, pd and ps are recomputed from the project's
junction formulas.

ngspice runs as `ngspice -b` with one thread, and the usual threading variables are set
to 1. A run is limited in CPU seconds, counted by the kernel so that a loaded machine
does not trip the limit, and a wall-clock guard catches a hung process. The post script
has the same wall-clock guard. A failed run folder is kept under `failed/`. A run is
refused in these cases:

| Fault | Seen as |
|-------|---------|
| Missing log | no `run.log` |
| Error line | `Error:`, `Error on line`, a failed `meas`, `timestep too small`, no valid model name |
| Unconverged operating point | a line with a message of `sizing/convergence.py` (for example `source stepping failed`), the list that `benches/oplog.py` also reads |
| Time-out | no end of ngspice or of the post script within the wall-clock guard |
| Non-zero exit | exit status, signal or the CPU limit |
| Truncated log | last line is neither the end of the `.control` section nor `ngspice-45 done` |
| Bad value | a figure that is not one finite number (`nan`, `1.2.3`, `--`) |
| Duplicate | a figure printed twice with different values |
| Missing figure | a figure of the bench not printed |

## 5. Records

A run writes its records into `sizing/runs/<run>/` as it goes, so a failed run leaves
what it did.

| File | Contents |
|------|----------|
| `batch_NN.csv` | Every run of a batch: kind, coded levels, sizes, figures at each corner, cost |
| `summary.json` | Design and model terms, then for each batch the region, fit R^2, curvature, scatter, predicted and simulated cost, accepted point and time, and at the end the stop reason or the failure |
| `verify.csv` | The verifying run at the final sizes |
| `final.json` | Final sizes with their instances, figures, cost, batches and time |

## 6. Divider test problem

`tests/cases/sizing/divider.toml` sizes the unit length of a twelve-unit res_high_po
divider (w = 0.69 um) at 1.2 V for a current between 3.95 uA and 4.05 uA at tt, ss_cold
and ff_hot. The window is narrower than the resistor spread over the corners, so the
optimum balances the shortfalls at ss_cold and ff_hot. The run recorded in
`sizing/runs/divider/` gave the results below.

| Quantity | Value |
|----------|-------|
| Unit length | 52.53 um |
| Current at tt | 3.958 uA |
| Current at ss_cold | 3.635 uA (8.0 % below 3.95 uA) |
| Current at ff_hot | 4.366 uA (7.8 % above 4.05 uA) |
| Stop | half-width floor, after 7 batches and 46 points, 35 s with two workers |

A separate sweep of the unit length from 52.0 um to 53.0 um in 0.05 um steps, with the
same deck and cost, had its lowest cost at 52.50 um to 52.55 um.

## 7. Regulator problem

`sizing/chevlo.toml` sizes eight factors on the circuit with the booster's hold-off and
the output sink: the Miller MIM width, both sense MIM widths, both output counts of the
booster, the output sink's mirror count and the amplifier's two tail widths. It runs a
2^(8-4) resolution IV fraction with one centre point, 17 runs a batch plus the checked
steps of the descent, over tt, ss_cold and ff_hot (the step deck also at ss_hot, the
boost deck at ss_hot and ff_hot). Each range is centred on the committed size and is
about 8 % of it each side, so that three halvings reach the 1 % floor. What other rows
set is held fixed: the pass array's length, the sense loop's sign-setting excess and the
copy nodes' rest level. The targets keep margin inside the specification's limits:
100 mV of undershoot and release overshoot, 55 degrees of phase margin, 10 mV of load
regulation, and the peak on the rising load and boost_delay on their schematic figures
less what extraction added at ss_hot (1.205 V against the 1.236 V row, 17.5 ns against
the 20 ns row). The missed rows of the regulator are not targets; the problem file's
header gives the reasons.

| Deck | Figures | Time of one run at the centre |
|------|---------|-------------------------------|
| `sizing/decks/step.sp` | undershoot, peak during the rising load, release overshoot, second minimum, 1.6 V input | 24 s to 27 s |
| `benches/loop_5u.sp`, `loop_50u.sp`, `loop_10m.sp` | one phase margin each | 6 s to 34 s |
| `benches/dc.sp` | output error, load regulation, iq_low | 23 s to 26 s |
| `benches/boost.sp` | boost_delay, boost_idle | 6 s |

The times are wall times of one run each, seven at once on eight cores, at tt, ss_hot
and ff_hot, the loop decks without the plain Newton run that `benches/loop_break.sp`
now skips (with it they took 18 s to 45 s). That is about 320 s of runs a point, so six
batches were budgeted at about two hours on six workers.

The run recorded in `sizing/runs/chevlo/` is the second start of this problem. The
first, with the peak's target at 1.225 V and scale 11 mV as in the earlier problem, was
stopped after its first batch (1441 s): its best point peaked at 1.2276 V on the
schematic at ss_hot, about 1.250 V once extracted, because the target did not allow for
the 22.4 mV that extraction adds. The second started at 10:49 on 2026-12-20 and ran
in the background on six workers. Its dc and boost decks ran with ngspice's default
sparse solver; the two benches have set the KLU solver since, which gives the same
figures that this problem reads to the printed digits at tt (the benches' headers).

| Batch | Runs | Time | Accepted cost | Predicted gain |
|-------|------|------|---------------|----------------|
| 1 | 18 | 922 s | 0.2947 | 1.32 |
| 2 | 18 | 852 s | 0.2609 | 5.01 |
| 3 | 18 | 849 s | 0.2636 | 19.9 |
| 4 | 18 | 1202 s | 0.2658 | 12.9 |
| 5 | 18 | 1339 s | 0.2675 | 11.0 |

It stopped on its own rule (stop reason `region`): every half-width had reached its
floor on the size grid and one batch had run there. That took five batches of the six
budgeted, 90 runs and one verifying run, 91 simulations of every bench at every corner
of the problem, 5226 s (87 min). In each batch the full step of the descent was
accepted at its first check. The cost fell from 0.335 at the committed sizes (the first
batch's centre) to 0.2675. It stays above zero because the undershoot at ss_hot is
142.3 mV against the 100 mV target (the row is 150 mV, and extraction adds about
18 mV), and the phase margin at 5 uA is 50.0 degrees at ff_hot against 55 (the row is
45). The lowest cost that the run simulated, 0.2609 in batch 2, is not its final
point: each batch accepts the best point of its own runs, and the next batches,
centred on it, did not simulate it again, because the pull-down output count was
accepted at 14 while its region, two counts each side inside 13 to 17, keeps its centre
at 15.

| Factor | Sizes of the earlier run | Final sizes |
|--------|--------------------------|-------------|
| Miller MIM width (xcc1 to xcc4) | 20.955 um | 20.215 um |
| Pull-down sense MIM width (xsd1, xsd2) | 27.29 um | 28.12 um |
| Pull-up sense MIM width (xsu1 to xsu4) | 24.675 um | 25.14 um |
| Pull-down output count (xd5) | 15 | 14 |
| Pull-up output count (xu5) | 8 | 8 |
| Output sink mirror count (xsk3) | not a factor (60) | 60 |
| Low-range tail width (xpt0) | 0.88 um | 0.825 um |
| High-range tail width (xpt1) | 1.42 um | 1.33 um |

`make size` then ran `python3 -m sizing apply`, which wrote the sizes into `ip/`, and
nothing was resized by hand after it; `tests/test_sizes_applied.py` applies the run's
`final.json` again as a dry run and fails on any instance that differs.

The earlier run of the regulator (seven factors, three centre points, 22 runs a batch
of about 1900 s) stopped at its batch limit after three batches and 67 simulations with
a cost of 1.472, and the booster changed after it; its records are in the history of
`sizing/runs/chevlo/`.

## 8. Comparison with Nelder-Mead

`make compare` runs `python3 -m sizing compare sizing/booster.toml`. It sizes one small
problem twice from the same start, once with the loop of section 1 and once with
`scipy.optimize.minimize(method="Nelder-Mead")`, and records both in
`sizing/runs/compare/`. The comparison measures the method, and its sizes are never
written into `ip/` (`sizing/runs/compare/response_surface/final.json` must not be
applied).

The problem `sizing/booster.toml` has four factors of the booster: the pull-down sense
MIM width (`xsd1`, tied to `xsd2`), the pull-up sense MIM width (`xsu1`, tied to `xsu2`
to `xsu4`) and the pull-down and pull-up output counts (`xd5` and `xu5`, m). Only the
step deck `sizing/decks/step.sp` runs, at tt and ss_hot, against the undershoot, step
peak and release overshoot targets of `sizing/chevlo.toml` with the same scales, p and
softplus width. Every range is centred on the size in `ip/chevlo_comp.sp` and reaches
5 um (widths) or 3 and 2 counts to either side, so both methods start at the committed
sizes. No factor is a MOS width or length, so the kit's bins do not cut a range.

One simulation is one candidate point run at both corners, that is two ngspice runs of
the step deck. Both methods are counted in these units and stop at 100 simulations at
most. They are set up as follows.

| Setting | Response surface | Nelder-Mead |
|---------|------------------|-------------|
| Code | `optimise` of `sizing/run.py`, as `run` calls it | scipy's Nelder-Mead with bounds on the factor ranges (`sizing/compare.py`) |
| Start | centre of the ranges | the same point |
| First size | a region of the whole range | the start and one first half-width up along each factor (5 um, 5 um, 3, 2) |
| Stop | its own rules, or its limit of four batches (93 simulations at most) | 100 simulations, a cost at or below the response surface's final cost, or scipy's tolerances |
| Workers | 3 | 2, the corners of one point |

Both methods run their points through the same `Ngspice` class, so the deck
composition, grid snapping, bin rule and corner headers are the same. Nelder-Mead
searches in coded units (size = start + half-width x u), so that its simplex treats one
half-width of every factor alike, and each vertex is placed exactly as the tool places
its points. A vertex placed onto a point already simulated gets its recorded cost back,
and counts as an evaluation but not as a simulation. scipy's own stop needs every
vertex within xatol of the best and every cost within fatol = 1e-4 of the best. xatol
is the smallest half-width floor of the tool in coded units, 0.049. The tool repeats
its centre point three times a batch and ngspice is deterministic, so two of the
three add nothing, but they are counted, because the tool runs that way. Neither
method draws random numbers, and ngspice runs with seed 1.

The command writes these records.

| File | Contents |
|------|----------|
| `response_surface/` | the tool's own records of section 5 |
| `response_surface.csv`, `nelder_mead.csv` | every simulated point in order, with its sizes, figures at each corner, cost and the best cost so far |
| `summary.json` | start, first half-widths, and for each method its stop, simulations, cost, sizes, figures and wall time (for Nelder-Mead also its evaluations and target) |

The recorded run started on 2026-12-19 at 14:11 and took 34 min 55 s of wall time, 707 s
for the response surface on three workers and 1388 s for Nelder-Mead on two. Neither
method failed. An earlier run the same day gave the same points, figures and costs to
the last digit in 29 min 43 s. The table gives the start and each method's final point,
all from the schematic.

| Quantity | Start | Response surface | Nelder-Mead |
|----------|-------|------------------|-------------|
| Simulations | | 87 | 100 (112 evaluations) |
| Stop | | batch limit, after 4 batches | scipy's tolerances, at its 100th simulation |
| Cost | 1.4166 | 1.2909 | 1.3237 |
| Pull-down sense width | 27.29 um | 28.485 um | 25.70 um |
| Pull-up sense width | 24.675 um | 24.555 um | 29.675 um (top of range) |
| Pull-down count | 15 | 15 | 16 |
| Pull-up count | 8 | 8 | 8 |
| Undershoot, tt | 130.9 mV | 130.0 mV | 130.7 mV |
| Undershoot, ss_hot | 152.2 mV | 151.4 mV | 151.6 mV |
| Step peak, tt | 1.2007 V | 1.2032 V | 1.2018 V |
| Step peak, ss_hot | 1.2288 V | 1.2324 V | 1.2324 V |
| Release overshoot, tt | 101.7 mV | 101.8 mV | 96.0 mV |
| Release overshoot, ss_hot | 110.9 mV | 111.0 mV | 105.9 mV |

The best cost of each method after a given number of simulations is listed below,
from the two CSV files.

| Simulations | Response surface | Nelder-Mead |
|-------------|------------------|-------------|
| 19 | 1.4166 | 1.4166 |
| 40 | 1.2916 | 1.3250 |
| 60 | 1.2916 | 1.3237 |
| 87 | 1.2909 | 1.3237 |
| 100 | | 1.3237 |

The response surface stopped at its batch limit and not on a rule of its own, because
its fourth batch still predicted a gain of 0.024 against a centre scatter of zero.
Nearly all of its gain came in the first two batches, and the last two added 0.0007.
Nelder-Mead did not reach the response surface's cost. It stopped on scipy's
tolerances, and that the stop fell on its 100th simulation is a coincidence: the same
search replayed from the recorded figures with a budget of 200 simulations ends at the
same point with the same stop.

Both methods end close to the start. The cost is held by the undershoot at ss_hot,
about one scale above its target, which the step peak at ss_hot bounds, and the best
trade moves the undershoot by less than 1 mV. The release overshoot lies at most 0.22 of
its scale above its target, which weighs less than 1e-5 at p = 8, so the pull-up factors
hardly change the cost. Nelder-Mead drifted along them and left the pull-up sense width
at the top of its range. This is one problem from one start, not a ranking of the two
methods in general.

## 9. Limitations

ngspice is deterministic, so repeated centre runs agree exactly and their scatter is
zero. The scatter rule then only stops a run whose predicted gain is zero (reported as
`no gain`), and the half-width floor ends the others. The rule was tested with a noisy
stand-in simulator.

With steepest descent and a shrinking region, a factor whose effect in coded units is far
weaker than the others converges slowly. On three-factor quadratic bowls the optimum was
found to 1 % of each range when the curvatures in coded units differed by 2.4 to 1 (the
unit tests). At 4 to 1, one case in eight missed by 1.5 % of the range, and in a random
set reaching 250 to 1 about half the cases missed by more than 2 %. The edge rule helps,
and a factor range should be chosen so that its effect is of the same order as the
others.
