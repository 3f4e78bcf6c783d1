Chevlo sizing load step, 50 uA to 10 mA and back in 100 ns, 1.6 V input
* ============================================================================
* step.sp : short load-step deck for the sizing run
* ============================================================================
* The sign-off step deck cut to its figures: the input is fixed at 1.6 V,
* as the undershoot rows set it, and the run ends 1 us after the falling
* edge, where the release peak has passed. The second minimum of the rising
* step is read as the sign-off step deck reads it (benches/step.sp).

.param trise = 1.5u
.param tfall = 4.5u
.param tend  = 5.5u

vsup   vsup   0      1.6
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      1.6
rrng   rng0   range  1k

cload  vout   0      200p
iload  vout   0      pwl(0 50u {trise} 50u {trise+100n} 10m {tfall} 10m {tfall+100n} 50u)

* breakpoints every nanosecond while the edges act
vtickr tickr  0      pulse(0 1 {trise-10n} 1n 1n 1n 3n 104)
rtickr tickr  0      1k
vtickf tickf  0      pulse(0 1 {tfall-10n} 1n 1n 1n 3n 104)
rtickf tickf  0      1k

.include ../../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include ../../benches/trim_code16.sp

* as the loop decks, so that no trial falls back to a transient operating point
.nodeset v(xdut.gate)=0.95 v(xdut.snst)=1.2 v(xdut.tailhi)=1.6
.options itl1=1000

.csparam trise = {trise}
.csparam tfall = {tfall}
.csparam tend  = {tend}

.control
set num_threads=1
save v(vout)
tran 1n $&tend 0 10n

let vpre = -1
let prelow = -1
let prehigh = -1
let vlow = -1
let vpeak = -1
let vhigh = -1
let vrelease = -1
meas tran vpre     avg v(vout) from=0.5u to=$&trise
meas tran prelow   min v(vout) from=0.5u to=$&trise
meas tran prehigh  max v(vout) from=0.5u to=$&trise
meas tran vlow     min v(vout) from=$&trise to=$&tfall
meas tran vpeak    max v(vout) from=$&trise to=$&tfall
let tsettled = tfall - 0.5u
meas tran vhigh    avg v(vout) from=$&tsettled to=$&tfall
meas tran vrelease max v(vout) from=$&tfall to=$&tend

* second minimum: the lowest VOUT after the highest point between the
* undershoot and 1 us after the edge ends (masks as in benches/step.sp)
let tsettlerise = trise + 1.1u
let trebound = -1
let vsecond = -1
let risewindow = (time ge trise) * (time le tfall)
let lowest = vecmin(v(vout) + 10 * (1 - risewindow))
let tlow = vecmin(time + 1 - (v(vout) le lowest) * risewindow)
if tlow lt tsettlerise
  let afterlow = (time ge tlow - 1p) * (time le tsettlerise)
  let rebound = vecmax(v(vout) * afterlow)
  let trebound = vecmin(time + 1 - (v(vout) ge rebound) * afterlow)
end
if trebound gt 0
  let afterrebound = (time ge trebound - 1p) * (time le tsettlerise)
  let vsecond = vecmin(v(vout) + 10 * (1 - afterrebound))
end

let finished = time[length(time) - 1] ge tend - 1n
let flat = finished and abs(vpre - 1.2) lt 0.036 and prehigh - prelow lt 1m
let measured = flat and vlow gt 0 and vpeak gt 0 and vhigh gt 0 and vrelease gt 0 and vsecond gt 0
if measured
  let under = 1000 * (vpre - vlow)
  let overshoot = 1000 * (vrelease - vhigh)
  echo "undershoot_mv = $&under"
  echo "step_peak_v = $&vpeak"
  echo "release_overshoot_mv = $&overshoot"
  echo "step_second_min_v = $&vsecond"
else
  echo "step: not regulating and flat before the edge, or a measure failed"
end
.endc
.end
