Chevlo load step, 50 uA to 10 mA and back in 100 ns, high range
* ============================================================================
* step.sp : load-step undershoot, peak, release and settling
* ============================================================================
* The run starts from its operating point, which ngspice keeps even when it
* did not converge, so oplog.py reads the log after the run.

.param trise = 3u
.param tfall = 8u
.param tend  = 14u

* --- Supply and reference ----------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k

* --- RANGE high from the start -------------------------------------------------------
vrng   rng0   0      {vdd}
rrng   rng0   range  1k

* --- Load: 200 pF, 50 uA to 10 mA and back, 100 ns edges ------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 50u {trise} 50u {trise+100n} 10m {tfall} 10m {tfall+100n} 50u)

* --- Time step under 1 ns while the edges act -------------------------------------------
* The undershoot is a dip about 10 ns wide, and 5 ns steps read it 15 mV
* low. These sources only place a breakpoint every nanosecond from 10 ns
* before each edge to 300 ns after it, and the rest of the run keeps a
* 10 ns step.
vtickr tickr  0      pulse(0 1 {trise-10n} 1n 1n 1n 3n 104)
rtickr tickr  0      1k
vtickf tickf  0      pulse(0 1 {tfall-10n} 1n 1n 1n 3n 104)
rtickf tickf  0      1k

.include ../ip/chevlo.sp
xdut   vin 0 vref range vout chevlo

.csparam trise = {trise}
.csparam tfall = {tfall}
.csparam tend  = {tend}

* The KLU solver: this run at tt took 50 s against 61 s with the default
* sparse solver, with the same figures to the printed digits.
.options klu

.control
set num_threads=1
save v(vout)
tran 1n $&tend 0 10n
wrdata step_wave.txt v(vout)

* --- Before the edge ------------------------------------------------------------------
* A failed meas keeps the value held before it, so every measure starts
* from a sentinel of -1 and is checked before any figure is printed.
let vpre = -1
let prelow = -1
let prehigh = -1
meas tran vpre    avg v(vout) from=1u to=$&trise
meas tran prelow  min v(vout) from=1u to=$&trise
meas tran prehigh max v(vout) from=1u to=$&trise

* --- Rising step and its settling --------------------------------------------------------
let vlow = -1
let vpeak = -1
let vhigh = -1
meas tran vlow  min v(vout) from=$&trise to=$&tfall
meas tran vpeak max v(vout) from=$&trise to=$&tfall
let tsettled = tfall - 1u
meas tran vhigh avg v(vout) from=$&tsettled to=$&tfall
let outside = (abs(v(vout) - vhigh) gt 0.01 * vhigh) * (time ge trise) * (time lt tfall)
let tlast = max(vecmax(time * outside), trise)

* --- Falling step ----------------------------------------------------------------------------
let vrelease = -1
let vdip = -1
let vfinal = -1
meas tran vrelease max v(vout) from=$&tfall to=$&tend
meas tran vdip     min v(vout) from=$&tfall to=$&tend
let tquiet = tend - 1u
meas tran vfinal avg v(vout) from=$&tquiet to=$&tend
let outside = (abs(v(vout) - vfinal) gt 0.01 * vfinal) * (time ge tfall)
let tlastfall = max(vecmax(time * outside), tfall)

* --- Settling error, from 1 us after each edge ends -------------------------------------------
let tsettlerise = trise + 1.1u
let tsettlefall = tfall + 1.1u
let risemax = -1
let risemin = -1
let fallmax = -1
let fallmin = -1
meas tran risemax max v(vout) from=$&tsettlerise to=$&tfall
meas tran risemin min v(vout) from=$&tsettlerise to=$&tfall
meas tran fallmax max v(vout) from=$&tsettlefall to=$&tend
meas tran fallmin min v(vout) from=$&tsettlefall to=$&tend

* --- Second minimum of the rising step ----------------------------------------------------
* It is read after the highest VOUT between the undershoot and 1 us after the
* edge ends, so a ringing rebound gives the dip that follows it and a recovery
* with no rebound gives VOUT at the end of that window. meas gives no time of
* an extreme, so the times come from vector masks, where a sample is masked
* off by adding 10 V to it or 1 s to its time. The minimum is taken again on
* the samples because meas's value differs from them by rounding, and a time
* read back through the 1 s offset is compared with 1 ps to spare, because
* the offset rounds it by up to 1e-16 s.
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

* --- Figures ----------------------------------------------------------------------------------
let finished = time[length(time) - 1] ge tend - 1n
let before = finished and vpre gt 0 and prelow gt 0 and prehigh gt 0
let flat = before and abs(vpre - 1.2) lt 0.036 and prehigh - prelow lt 1m
let rising = flat and vlow gt 0 and vpeak gt 0 and vhigh gt 0 and tlast lt tsettled
let falling = rising and vrelease gt 0 and vdip gt 0 and vfinal gt 0 and tlastfall lt tquiet
let settling = falling and risemax gt 0 and risemin gt 0 and fallmax gt 0 and fallmin gt 0

if rising
  let under = 1000 * (vpre - vlow)
  let settle = 1e6 * (tlast - trise)
  echo "undershoot_mv = $&under"
  echo "step_peak_v = $&vpeak"
  echo "settle_us = $&settle"
  if vsecond gt 0
    echo "step_second_min_v = $&vsecond"
  else
    echo "step: no second minimum, the undershoot comes later than 1 us after the edge ends"
  end
else
  echo "step: regulating and flat before the edge $&flat, rising step measured and settled $&rising"
end

if falling
  let overshoot = 1000 * (vrelease - vhigh)
  let settlefall = 1e6 * (tlastfall - tfall)
  echo "release_overshoot_mv = $&overshoot"
  echo "release_low_v = $&vdip"
  echo "release_settle_us = $&settlefall"
else
  echo "step: falling step not measured or not settled by the end of the run"
end

if settling
  let errorrise = max(risemax - vhigh, vhigh - risemin)
  let errorfall = max(fallmax - vfinal, vfinal - fallmin)
  let settleerror = 1000 * max(errorrise, errorfall)
  echo "settle_error_mv = $&settleerror"
else
  echo "step: settling error not measured, both steps must settle first"
end
.endc
.end
