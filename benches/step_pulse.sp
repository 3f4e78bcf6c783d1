Chevlo load pulses, 100 ns edges in both orders with 0 ns to 300 ns between them, high range
* ============================================================================
* step_pulse.sp : load pulses that reverse soon after an edge
* ============================================================================
* The run starts from its operating point, which ngspice keeps even when it
* did not converge, so oplog.py reads the log after the run.

* --- Pulse times -----------------------------------------------------------------------
* Up pulse k (50 uA to 10 mA and back) starts at up0 + k upslot and down
* pulse k (10 mA to 50 uA and back) at down0 + k downslot, with k times
* 100 ns between the end of the first edge and the start of the second. The
* up pulses end with a release, whose slow tail needs the longer slot.
.param tedge    = 100n
.param up0      = 3u
.param upslot   = 5u
.param up100    = {up0 + upslot}
.param up200    = {up0 + 2 * upslot}
.param up300    = {up0 + 3 * upslot}
.param tstep    = {up0 + 4 * upslot}
.param down0    = {tstep + 4u}
.param downslot = 4u
.param down100  = {down0 + downslot}
.param down200  = {down0 + 2 * downslot}
.param down300  = {down0 + 3 * downslot}
.param tend     = {down0 + 4 * downslot}

* --- Supply and reference ----------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k

* --- RANGE high from the start -------------------------------------------------------
vrng   rng0   0      {vdd}
rrng   rng0   range  1k

* --- Load: 200 pF, four up pulses, a step to 10 mA, four down pulses ------------------
cload  vout   0      200p
iload  vout   0      pwl(0 50u
+ {up0}     50u  {up0+tedge}     10m                            {up0+2*tedge}          50u
+ {up100}   50u  {up100+tedge}   10m  {up100+tedge+100n}   10m  {up100+2*tedge+100n}   50u
+ {up200}   50u  {up200+tedge}   10m  {up200+tedge+200n}   10m  {up200+2*tedge+200n}   50u
+ {up300}   50u  {up300+tedge}   10m  {up300+tedge+300n}   10m  {up300+2*tedge+300n}   50u
+ {tstep}   50u  {tstep+tedge}   10m
+ {down0}   10m  {down0+tedge}   50u                            {down0+2*tedge}        10m
+ {down100} 10m  {down100+tedge} 50u  {down100+tedge+100n} 50u  {down100+2*tedge+100n} 10m
+ {down200} 10m  {down200+tedge} 50u  {down200+tedge+200n} 50u  {down200+2*tedge+200n} 10m
+ {down300} 10m  {down300+tedge} 50u  {down300+tedge+300n} 50u  {down300+2*tedge+300n} 10m)

* --- Time step near 1 ns while the edges act -------------------------------------------
* Each source places a breakpoint every 2.5 ns, which holds the step to about
* 1 ns, from 10 ns before a pulse's first edge to 300 ns after its second edge
* starts, and the rest of the run keeps a 50 ns step. Against breakpoints
* every nanosecond and a 10 ns step, the worst undershoot moved by 0.1 mV at
* tt and 0.02 mV at ff_hot and the worst overshoot by 0.31 mV and 0.59 mV.
* The step to 10 mA between the groups gives no figure.
.param ttick = 2.5n
.param tcap  = 50n
.include ticks.sp
xtu0     ticks  start={up0 - 10n}     span={310n + tedge} spacing={ttick}
xtu100   ticks  start={up100 - 10n}   span={410n + tedge} spacing={ttick}
xtu200   ticks  start={up200 - 10n}   span={510n + tedge} spacing={ttick}
xtu300   ticks  start={up300 - 10n}   span={610n + tedge} spacing={ttick}
xtd0     ticks  start={down0 - 10n}   span={310n + tedge} spacing={ttick}
xtd100   ticks  start={down100 - 10n} span={410n + tedge} spacing={ttick}
xtd200   ticks  start={down200 - 10n} span={510n + tedge} spacing={ttick}
xtd300   ticks  start={down300 - 10n} span={610n + tedge} spacing={ttick}

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

.csparam tedge    = {tedge}
.csparam up0      = {up0}
.csparam upslot   = {upslot}
.csparam tstep    = {tstep}
.csparam down0    = {down0}
.csparam downslot = {downslot}
.csparam tend     = {tend}
.csparam tcap  = {tcap}

* The KLU solver: this run at tt took 239 s against 292 s with the default
* sparse solver, with the same figures to the printed digits.
.options klu

.control
set num_threads=1
save v(vout)
tran 1n $&tend 0 $&tcap
wrdata step_pulse_wave.txt v(vout)

* --- Before the first pulse ----------------------------------------------------------
* A failed meas keeps the value held before it, so every measure starts
* from a sentinel of -1 and is checked before any figure is printed.
let vpre = -1
let prelow = -1
let prehigh = -1
meas tran vpre    avg v(vout) from=1u to=$&up0
meas tran prelow  min v(vout) from=1u to=$&up0
meas tran prehigh max v(vout) from=1u to=$&up0

* --- Settled levels of the other load ------------------------------------------------
* An up pulse's release is referred to the 10 mA level before the first down
* pulse, and a down pulse's rising edge to the 50 uA level before the step
* to 10 mA, as the step bench refers each edge to a settled level. Every
* level is the average over the 1 us before its edge, and it counts as
* settled when VOUT moves less than 2 mV in that time. The 2 mV allows for
* the release's slow tail, which still moves VOUT about 1 mV a microsecond
* 4 us after the edge.
let tlight = tstep - 1u
let light = -1
let lightlow = -1
let lighthigh = -1
meas tran light     avg v(vout) from=$&tlight to=$&tstep
meas tran lightlow  min v(vout) from=$&tlight to=$&tstep
meas tran lighthigh max v(vout) from=$&tlight to=$&tstep
let theavy = down0 - 1u
let heavy = -1
let heavylow = -1
let heavyhigh = -1
meas tran heavy     avg v(vout) from=$&theavy to=$&down0
meas tran heavylow  min v(vout) from=$&theavy to=$&down0
meas tran heavyhigh max v(vout) from=$&theavy to=$&down0

* --- Pulses ----------------------------------------------------------------------------
* Index 0 to 3 holds the up pulses and 4 to 7 the down pulses, in order of
* gap. Each excursion is read from the start of its edge to 1 us before the
* next pulse, so it holds whatever the pulse's other edge adds to it.
let undershoots = vector(8) * 0 - 1
let overshoots = vector(8) * 0 - 1
let measured = vector(8) * 0
let k = 0
while k lt 8
  if k lt 4
    let tfirst = up0 + k * upslot
    let tnext = tfirst + upslot
  else
    let tfirst = down0 + (k - 4) * downslot
    let tnext = tfirst + downslot
  end
  let tsecond = tfirst + tedge + (k - 4 * (k ge 4)) * 100n
  let tbefore = tfirst - 1u
  let tlast = tnext - 1u
  let level = -1
  let levellow = -1
  let levelhigh = -1
  let lowest = -1
  let highest = -1
  meas tran level     avg v(vout) from=$&tbefore to=$&tfirst
  meas tran levellow  min v(vout) from=$&tbefore to=$&tfirst
  meas tran levelhigh max v(vout) from=$&tbefore to=$&tfirst
  if k lt 4
    meas tran lowest  min v(vout) from=$&tfirst  to=$&tlast
    meas tran highest max v(vout) from=$&tsecond to=$&tlast
  else
    meas tran lowest  min v(vout) from=$&tsecond to=$&tlast
    meas tran highest max v(vout) from=$&tfirst  to=$&tlast
  end
  let levelled = level gt 0 and levellow gt 0 and levelhigh - levellow lt 2m
  if levelled and lowest gt 0 and highest gt 0
    let measured[k] = 1
    if k lt 4
      let undershoots[k] = 1000 * (level - lowest)
      let overshoots[k] = 1000 * (highest - heavy)
    else
      let undershoots[k] = 1000 * (light - lowest)
      let overshoots[k] = 1000 * (highest - level)
    end
  end
  let k = k + 1
end

* --- Figures ----------------------------------------------------------------------------------
let finished = time[length(time) - 1] ge tend - 1n
let before = finished and vpre gt 0 and prelow gt 0 and prehigh gt 0
let flat = before and abs(vpre - 1.2) lt 0.036 and prehigh - prelow lt 1m
let lightset = light gt 0 and lightlow gt 0 and lighthigh - lightlow lt 2m
let heavyset = heavy gt 0 and heavylow gt 0 and heavyhigh - heavylow lt 2m
let levels = flat and lightset and heavyset

if levels
  let k = 0
  foreach gap 0 100 200 300
    if measured[k]
      let under = undershoots[k]
      let over = overshoots[k]
      echo pulse_up_{$gap}_under_mv = $&under
      echo pulse_up_{$gap}_over_mv = $&over
    else
      echo "step_pulse: up pulse with a $gap ns gap not measured or not settled before its first edge"
    end
    if measured[k + 4]
      let under = undershoots[k + 4]
      let over = overshoots[k + 4]
      echo pulse_down_{$gap}_under_mv = $&under
      echo pulse_down_{$gap}_over_mv = $&over
    else
      echo "step_pulse: down pulse with a $gap ns gap not measured or not settled before its first edge"
    end
    let k = k + 1
  end
  if vecmin(measured) gt 0
    let worstunder = vecmax(undershoots)
    let worstover = vecmax(overshoots)
    echo "pulse_undershoot_mv = $&worstunder"
    echo "pulse_overshoot_mv = $&worstover"
  else
    echo "step_pulse: worst excursions not printed, every pulse must be measured"
  end
else
  echo "step_pulse: regulating and flat before the first pulse $&flat, 50 uA level settled $&lightset, 10 mA level settled $&heavyset"
end
.endc
.end
