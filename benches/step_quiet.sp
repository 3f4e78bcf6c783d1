Chevlo load step with the booster quiet, 50 uA to 10 mA in 100 ns
* ============================================================================
* step_quiet.sp : load-step undershoot without the booster
* ============================================================================
* The five blocks are wired as the top cell wires them, except that the
* booster senses ground, so it never acts and the Miller path is unchanged.
* The stimulus is that of the step bench.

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
vtickr tickr  0      pulse(0 1 {trise-10n} 1n 1n 1n 3n 104)
rtickr tickr  0      1k
vtickf tickf  0      pulse(0 1 {tfall-10n} 1n 1n 1n 3n 104)
rtickf tickf  0      1k

* --- Blocks, booster sensing ground ---------------------------------------------------------
xbias  vin 0 iea ibst iseq ready                    chevlo_bias
xea    vin 0 vref fb gate iea tailhi snst snsf      chevlo_ea
xcomp  vin 0 vout 0 gate ibst tailhi                chevlo_comp
xpass  vin 0 gate vout range iseq snst snsf tailhi  chevlo_pass
xdiv   vin 0 vout fb trim4 trim3 trim2 trim1 trim0  chevlo_div
.include trim_code16.sp

* --- Routing of the top cell, from its extraction ------------------------------------------------
cwgate gate   0      78f
cwfb   fb     0      53f
cwout  vout   0      96f

.csparam trise = {trise}
.csparam tfall = {tfall}
.csparam tend  = {tend}

* The KLU solver: this run at tt took 46 s against 61 s with the default
* sparse solver, with the same undershoot to the printed digits.
.options klu

.control
set num_threads=1
save v(vout)
tran 1n $&tend 0 10n

* A failed meas keeps the value held before it, so each starts from -1
let vpre = -1
let prelow = -1
let prehigh = -1
let vlow = -1
meas tran vpre    avg v(vout) from=1u to=$&trise
meas tran prelow  min v(vout) from=1u to=$&trise
meas tran prehigh max v(vout) from=1u to=$&trise
meas tran vlow    min v(vout) from=$&trise to=$&tfall

let finished = time[length(time) - 1] ge tend - 1n
let measured = finished and vpre gt 0 and prelow gt 0 and prehigh gt 0 and vlow gt 0
let flat = measured and abs(vpre - 1.2) lt 0.036 and prehigh - prelow lt 1m
if flat
  let under = 1000 * (vpre - vlow)
  echo "undershoot_noboost_mv = $&under"
else
  echo "step_quiet: measured $&measured, regulating and flat before the edge $&flat, no figure"
end
.endc
.end
