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
* 10 ns step: 20 ns there read step_settle 0.56 mV low at ss_hot, and
* breakpoints 2.5 ns apart read it 0.63 mV low at tt.
.param ttick = 1n
.param tcap  = 10n
.include ticks.sp
xtickr ticks start={trise - 10n} span=312n spacing={ttick}
xtickf ticks start={tfall - 10n} span=312n spacing={ttick}

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

.csparam trise = {trise}
.csparam tfall = {tfall}
.csparam tend  = {tend}
.csparam tcap  = {tcap}

* The KLU solver: this run at tt took 50 s against 61 s with the default
* sparse solver, with the same figures to the printed digits.
.options klu

.control
set num_threads=1
save v(vout)
tran 1n $&tend 0 $&tcap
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

* VOUT at the end of the falling edge. The light-load loop decays no faster
* than its own rate after it, so this excess bounds what is left 1 us later.
let tfallend = tfall + 100n
let vfallend = -1
meas tran vfallend find v(vout) at=$&tfallend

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
* The lowest VOUT after the first rebound is read from step_wave.txt by
* benches/step_measure.py in the post script, once the figures below echo the
* line that asks for it. Finding the first local maximum with a hysteresis
* takes a loop over the samples, kept out of this control language so that
* it can be tested.

* --- Figures ----------------------------------------------------------------------------------
let finished = time[length(time) - 1] ge tend - 1n
let before = finished and vpre gt 0 and prelow gt 0 and prehigh gt 0
let flat = before and abs(vpre - 1.2) lt 0.036 and prehigh - prelow lt 1m
let rising = flat and vlow gt 0 and vpeak gt 0 and vhigh gt 0 and tlast lt tsettled
let falling = rising and vrelease gt 0 and vdip gt 0 and vfinal gt 0 and vfallend gt 0 and tlastfall lt tquiet
let settling = falling and risemax gt 0 and risemin gt 0 and fallmax gt 0 and fallmin gt 0

if rising
  let under = 1000 * (vpre - vlow)
  let settle = 1e6 * (tlast - trise)
  echo "undershoot_mv = $&under"
  echo "step_peak_v = $&vpeak"
  echo "settle_us = $&settle"
  echo "step: second minimum from step_wave.txt, rising edge at $&trise s, window to $&tsettlerise s, falling edge at $&tfall s"
else
  echo "step: regulating and flat before the edge $&flat, rising step measured and settled $&rising"
end

if falling
  let overshoot = 1000 * (vrelease - vhigh)
  let settlefall = 1e6 * (tlastfall - tfall)
  echo "release_overshoot_mv = $&overshoot"
  echo "release_low_v = $&vdip"
  echo "release_settle_us = $&settlefall"
  let excess = 1000 * (vfallend - vfinal)
  echo "release_excess_mv = $&excess"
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
