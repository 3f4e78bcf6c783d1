Chevlo line step, 1.6 V to 1.95 V and back in 1 us, both ranges
* ============================================================================
* line_step.sp : input step at full load in either range
* ============================================================================
* The input always runs from 1.6 V to 1.95 V and back, the whole input range,
* so this bench does not take the corner's supply. The run is repeated in the
* high range at 10 mA and the low range at 1 mA. A third run in the high
* range starts at 50 uA and steps the load to 10 mA in 100 ns, 200 ns after
* the input's rising edge ends, so that the booster's answer meets the gate
* line while the input's slope has just stopped. Its lowest output after the
* load step and its highest while the input rises at 50 uA are printed.

.param trise  = 3u
.param tedge  = 1u
.param tfall  = 8u
.param tend   = 13u
.param hirange = 1
.param loadstep = 0
.param iload  = {hirange ? 10m : 1m}
.param ilight = 50u
.param tload  = {trise + tedge + 200n}
.param tledge = 100n

* --- Input: 1.6 V, up to 1.95 V and back with 1 us edges --------------------------
vsup   vsup   0      pwl(0 1.6 {trise} 1.6 {trise+tedge} 1.95 {tfall} 1.95 {tfall+tedge} 1.6)
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k

* --- RANGE from the start ------------------------------------------------------------
vrng   rng0   0      {hirange * 1.6}
rrng   rng0   range  1k

* --- Load: 200 pF and the range's full load ---------------------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 {loadstep ? ilight : iload} {tload} {loadstep ? ilight : iload} {tload+tledge} {iload})

* --- Breakpoints every nanosecond over the load step ---------------------------------
* They sit in every run, so the first two take 312 ns of fine steps they do
* not need, which is cheaper than a deck of its own.
.include ticks.sp
xtick  ticks start={tload - 10n} span=312n spacing=1n

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

.csparam trise = {trise}
.csparam tedge = {tedge}
.csparam tfall = {tfall}
.csparam tend  = {tend}
.csparam tload = {tload}

.options klu

.control
set num_threads=1
save v(vout) v(vin) v(xdut.xcomp.copy_down) v(xdut.xcomp.copy_up)

* A failed meas keeps the value held before it, so every measure starts
* from a sentinel and is checked.
let lows = vector(2)
let highs = vector(2)
let downs = vector(2)
let ups = vector(2)
let hirun = 1
while hirun >= 0
  alterparam hirange = $&hirun
  reset
  tran 2n $&tend 0 10n
  let tquiet = trise - 1u
  let vpre = -1
  let vlow = -1
  let vhigh = -1
  let down = -1
  let up = -1
  let downrest = -1
  let uprest = -1
  let headroom = v(vin) - v(xdut.xcomp.copy_up)
  meas tran vpre avg v(vout) from=$&tquiet to=$&trise
  meas tran vlow min v(vout) from=$&trise to=$&tend
  meas tran vhigh max v(vout) from=$&trise to=$&tend
  meas tran downrest avg v(xdut.xcomp.copy_down) from=$&tquiet to=$&trise
  meas tran down max v(xdut.xcomp.copy_down) from=$&trise to=$&tend
  meas tran uprest avg headroom from=$&tquiet to=$&trise
  meas tran up max headroom from=$&trise to=$&tend
  let finished = time[length(time) - 1] ge tend - 1n
  let regulating = finished and abs(vpre - 1.2) lt 0.036
  if regulating and vlow gt 0 and vhigh gt 0 and down gt -1 and up gt -1 and downrest gt -1 and uprest gt -1
    let lows[hirun] = vlow
    let highs[hirun] = vhigh
    let downs[hirun] = 1000 * (down - downrest)
    let ups[hirun] = 1000 * (up - uprest)
  else
    let lows[hirun] = -1
    echo "line_step: high range $&hirun regulating before the edge $&regulating, excursions measured $&vlow $&vhigh"
  end
  let hirun = hirun - 1
end

* --- Load step after the rising edge, high range ---------------------------------------
alterparam hirange = 1
alterparam loadstep = 1
reset
tran 2n $&tend 0 10n
let tquiet = trise - 1u
let vpre = -1
let vstep = -1
let vlight = -1
meas tran vpre avg v(vout) from=$&tquiet to=$&trise
meas tran vstep min v(vout) from=$&tload to=$&tfall
meas tran vlight max v(vout) from=$&trise to=$&tload
let finished = time[length(time) - 1] ge tend - 1n
let regulating = finished and abs(vpre - 1.2) lt 0.036
let stepmin = -1
let lightmax = -1
if regulating and vstep gt 0 and vlight gt 0
  let stepmin = vstep
  let lightmax = vlight
else
  echo "line_step: load step run regulating before the edge $&regulating, measured $&vstep $&vlight"
end

* --- Figures: band over both ranges, and how far each booster half's copy node moved --
if lows[0] gt 0 and lows[1] gt 0
  let vmin = vecmin(lows)
  let vmax = vecmax(highs)
  let low_min = lows[0]
  let low_max = highs[0]
  let high_min = lows[1]
  let high_max = highs[1]
  let down_low = downs[0]
  let down_high = downs[1]
  let up_low = ups[0]
  let up_high = ups[1]
  echo "line_vout_min_v = $&vmin"
  echo "line_vout_max_v = $&vmax"
  echo "line_low_range_min_v = $&low_min"
  echo "line_low_range_max_v = $&low_max"
  echo "line_high_range_min_v = $&high_min"
  echo "line_high_range_max_v = $&high_max"
  echo "line_copy_down_low_mv = $&down_low"
  echo "line_copy_down_high_mv = $&down_high"
  echo "line_copy_up_low_mv = $&up_low"
  echo "line_copy_up_high_mv = $&up_high"
  if stepmin gt 0
    echo "line_load_step_min_v = $&stepmin"
    echo "line_light_max_v = $&lightmax"
  end
else
  echo "line_step: not measured in one of the ranges"
end
.endc
.end
