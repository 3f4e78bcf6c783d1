Chevlo model load step, one step size and edge time
* ============================================================================
* model_step.sp : model undershoot for the load-step sweep
* ============================================================================
* The sweep script puts vdd, dstep and tedge before this deck and the fitted
* model card and the code-16 include beside it.

.control
pre_osdi chevlo.osdi
.endc

* --- Supply, reference, RANGE high -----------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      {vdd}
rrng   rng0   range  1k

* --- Load: 200 pF, 50 uA and a step of dstep with an edge of tedge ------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 50u 3u 50u {3u + tedge} {50u + dstep})

.include chevlo_fit.inc
ndut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo_fit
.include trim_code16.sp

* Newton needs a guess for VOUT, or it can land in a false state with the
* pull-up half of the booster on, and some cards take more than the default
* 100 iterations to reach the operating point
.nodeset v(vout)=1.2
.option itl1=500

.csparam tstop = {3u + tedge + 5u}
.csparam tmax  = {tedge / 50}

.control
set num_threads=1
save v(vout)
tran 1n $&tstop 0 $&tmax
let vpre = -1
let vlow = -1
meas tran vpre avg v(vout) from=1u to=3u
meas tran vlow min v(vout) from=3u to=$&tstop
if abs(vpre - 1.2) lt 0.036 and vlow gt 0
  let under = 1000 * (vpre - vlow)
  echo "undershoot_mv = $&under"
end
.endc
.end
