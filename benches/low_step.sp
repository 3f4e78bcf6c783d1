Chevlo load step, 5 uA to 1 mA and back in 1 us, low range
* ============================================================================
* low_step.sp : low-range load step, excursions and settling
* ============================================================================
* The run starts from its operating point, which ngspice keeps even when it
* did not converge, so oplog.py reads the log after the run.

.param trise = 5u
.param tedge = 1u
.param thold = 20u
.param tfall = {trise + tedge + thold}
.param tend  = {tfall + tedge + thold}

* --- Supply and reference ----------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k

* --- RANGE low from the start ---------------------------------------------------------
vrng   rng0   0      0
rrng   rng0   range  1k

* --- Load: 200 pF, 5 uA to 1 mA and back, 1 us edges ------------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 5u {trise} 5u {trise+tedge} 1m {tfall} 1m {tfall+tedge} 5u)

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

.csparam trise = {trise}
.csparam tedge = {tedge}
.csparam tfall = {tfall}
.csparam tend  = {tend}

* The KLU solver: this run at tt took 50 s against 77 s with the default
* sparse solver, with the same figures to the printed digits.
.options klu

.control
set num_threads=1
save v(vout)
tran 1n $&tend 0 10n
wrdata low_step_wave.txt v(vout)

* --- Before the edge ------------------------------------------------------------------
* A failed meas keeps the value held before it, so every measure starts
* from a sentinel of -1 and is checked before any figure is printed.
let vpre = -1
let prelow = -1
let prehigh = -1
meas tran vpre    avg v(vout) from=1u to=$&trise
meas tran prelow  min v(vout) from=1u to=$&trise
meas tran prehigh max v(vout) from=1u to=$&trise

* --- Rising step ---------------------------------------------------------------------------
let vlow = -1
let vhigh = -1
meas tran vlow min v(vout) from=$&trise to=$&tfall
let tsettled = tfall - 1u
meas tran vhigh avg v(vout) from=$&tsettled to=$&tfall

* --- Falling step --------------------------------------------------------------------------
let vtop = -1
let vfinal = -1
meas tran vtop max v(vout) from=$&tfall to=$&tend
let tquiet = tend - 1u
meas tran vfinal avg v(vout) from=$&tquiet to=$&tend

* --- Last instant outside the band, from the end of each edge -------------------------------
let outband = (v(vout) lt 1.164) + (v(vout) gt 1.236)
let trisedone = trise + tedge
let tfalldone = tfall + tedge
let tlastrise = max(vecmax(time * outband * (time ge trisedone) * (time lt tfall)), trisedone)
let tlastfall = max(vecmax(time * outband * (time ge tfalldone)), tfalldone)

* --- Figures ----------------------------------------------------------------------------------
let finished = time[length(time) - 1] ge tend - 1n
let before = finished and vpre gt 0 and prelow gt 0 and prehigh gt 0
let flat = before and abs(vpre - 1.2) lt 0.036 and prehigh - prelow lt 1m
let rising = flat and vlow gt 0
let held = rising and vhigh gt 0 and abs(vhigh - 1.2) lt 0.036 and tlastrise lt tsettled
let falling = held and vtop gt 0 and vfinal gt 0 and abs(vfinal - 1.2) lt 0.036 and tlastfall lt tquiet

if rising
  let under = 1000 * (vpre - vlow)
  echo "low_undershoot_mv = $&under"
else
  echo "low_step: regulating and flat before the rising edge $&flat, rising step measured $&rising"
end

if falling
  let over = 1000 * (vtop - vhigh)
  let larger = max(under, over)
  let settle = 1e6 * max(tlastrise - trisedone, tlastfall - tfalldone)
  echo "low_overshoot_mv = $&over"
  echo "low_step_mv = $&larger"
  echo "low_settle_us = $&settle"
else
  if rising
    echo "low_step: not settled inside 1.164 V to 1.236 V in the last 1 us before the falling edge $&held, before the end of the run $&falling"
  end
end
.endc
.end
