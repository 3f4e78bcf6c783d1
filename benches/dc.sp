Chevlo whole-circuit settled output, load and range sequence
* ============================================================================
* dc.sp : settled output, quiescent current, range glitch and range time
* ============================================================================

* --- Timing ------------------------------------------------------------------------
* trange is the range sequence time of the slowest corner (ss_cold) rounded
* up, and tsettle the slowest settling of the step bench into 1 % after
* either of its edges (ss_hot, falling), rounded up. The low range has no
* booster and settles slower, so the window after its 50 uA to 5 uA change
* opens tsettlelow after it (4.9 to 9.2 us into 1 % over the corners,
* rounded up). All three are measured values and must be renewed when the
* sequencer, the booster or the light-load loop changes.
* The 100 ns step limit holds for the whole run: 500 ns read the range glitch
* 0.93 mV low at tt and the range's fall 0.34 us late at ff_hot.
.param tcap       = 100n
.param trange     = 20u
.param tsettle    = 4u
.param tsettlelow = 10u
.param tedge    = 1u
.param tfast    = 100n
.param twindow  = 5u
.param thold    = {tedge + tsettle + twindow}

* Load changes and RANGE edges. Start-up settles to 0.5 mV within 30 us of
* the end of the input ramp at every corner, so the first window opens 40 us
* after it.
.param tfirst   = 50u
.param tlow1m   = {tfirst + twindow}
.param tup      = {tlow1m + thold}
.param thigh10m = {tup + trange}
.param thigh1m  = {thigh10m + thold}
.param thigh50u = {thigh1m + thold}
.param tstep    = {thigh50u + thold}
.param trelease = {tstep + thold}
.param tdown    = {trelease + thold}
.param tlow5u   = {tdown + trange}
.param tend     = {tlow5u + tedge + tsettlelow + twindow}

* --- Supply and reference ---------------------------------------------------------
vsup   vsup   0      pwl(0 0 10u {vdd})
vimeas vsup   vsrc   0
rsup   vsrc   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k

* --- RANGE, CMOS at input level ----------------------------------------------------
vrng   rng0   0      pwl(0 0 {tup} 0 {tup+10n} {vdd} {tdown} {vdd} {tdown+10n} 0)
rrng   rng0   range  1k

* --- Load: 200 pF and a current source ----------------------------------------------
* The load stays inside the overlap of the ranges (50 uA to 1 mA) from each
* RANGE edge until trange later, and leaves it exactly then.
cload  vout   0      200p
iload  vout   0      pwl(0 0 10u 5u
+                        {tlow1m}   5u  {tlow1m+tedge}   1m
+                        {thigh10m} 1m  {thigh10m+tedge} 10m
+                        {thigh1m}  10m {thigh1m+tedge}  1m
+                        {thigh50u} 1m  {thigh50u+tedge} 50u
+                        {tstep}    50u {tstep+tfast}    10m
+                        {trelease} 10m {trelease+tedge} 50u
+                        {tlow5u}   50u {tlow5u+tedge}   5u)

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

.csparam tsettle  = {tsettle}
.csparam tsettlelow = {tsettlelow}
.csparam tedge    = {tedge}
.csparam tfast    = {tfast}
.csparam tfirst   = {tfirst}
.csparam tlow1m   = {tlow1m}
.csparam tup      = {tup}
.csparam thigh10m = {thigh10m}
.csparam thigh1m  = {thigh1m}
.csparam thigh50u = {thigh50u}
.csparam tstep    = {tstep}
.csparam trelease = {trelease}
.csparam tdown    = {tdown}
.csparam tlow5u   = {tlow5u}
.csparam tend     = {tend}
.csparam tcap     = {tcap}
.csparam vhalf    = {vdd / 2}

* The KLU solver: this run at tt took 41 s against 64 s with the default
* sparse solver, with the same settled levels, load regulation and currents;
* its step sequence differs, so the range glitch read 35.82 mV against
* 36.26 mV and the range times moved by 0.04 us.
.options klu

.control
set num_threads=1

* Sequence ends: the last segment's gate switch closing after the rise, and
* the amplifier's high-range tail released after the fall. These two lines
* are the only probes of inner nodes.
set lastclose = xdut.xpass.close7
set tailhigh  = xdut.tailhi

save v(vout) i(vimeas) v(range) v($lastclose) v($tailhigh)
tran 20n $&tend 0 $&tcap
wrdata dc_wave.txt v(vout) v(range)

* --- Windows ------------------------------------------------------------------------
* Each window opens one settling time after the end of the load edge before it.
*
*   window  range  load    use
*   1       low    5 uA    after start-up, iq_low
*   2       low    1 mA    glitch reference for the switch up
*   3       high   10 mA   load change trange after the switch up
*   4       high   1 mA
*   5       high   50 uA   load_reg reference, iq_high
*   6       high   10 mA   after the fast step, load_reg
*   7       high   50 uA   glitch reference for the switch down
*   8       low    5 uA    load change trange after the switch down
let after = tedge + tsettle
let from1 = tfirst
let to1   = tlow1m
let from2 = tlow1m + after
let to2   = tup
let from3 = thigh10m + after
let to3   = thigh1m
let from4 = thigh1m + after
let to4   = thigh50u
let from5 = thigh50u + after
let to5   = tstep
let from6 = tstep + tfast + tsettle
let to6   = trelease
let from7 = trelease + after
let to7   = tdown
let from8 = tlow5u + tedge + tsettlelow
let to8   = tend

* A failed meas keeps the value held before it, and an average past the
* end of the run reads 0, so every measure starts from -1 and the end of
* the run is checked as well.
foreach name v1 v2 v3 v4 v5 v6 v7 v8 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8
  let $name = -1
end
foreach name isup1 isup5 upmin upmax dnmin dnmax tuprange tclosed tdnrange treleased
  let $name = -1
end

meas tran v1  avg v(vout) from=$&from1 to=$&to1
meas tran v2  avg v(vout) from=$&from2 to=$&to2
meas tran v3  avg v(vout) from=$&from3 to=$&to3
meas tran v4  avg v(vout) from=$&from4 to=$&to4
meas tran v5  avg v(vout) from=$&from5 to=$&to5
meas tran v6  avg v(vout) from=$&from6 to=$&to6
meas tran v7  avg v(vout) from=$&from7 to=$&to7
meas tran v8  avg v(vout) from=$&from8 to=$&to8
meas tran lo1 min v(vout) from=$&from1 to=$&to1
meas tran lo2 min v(vout) from=$&from2 to=$&to2
meas tran lo3 min v(vout) from=$&from3 to=$&to3
meas tran lo4 min v(vout) from=$&from4 to=$&to4
meas tran lo5 min v(vout) from=$&from5 to=$&to5
meas tran lo6 min v(vout) from=$&from6 to=$&to6
meas tran lo7 min v(vout) from=$&from7 to=$&to7
meas tran lo8 min v(vout) from=$&from8 to=$&to8
meas tran hi1 max v(vout) from=$&from1 to=$&to1
meas tran hi2 max v(vout) from=$&from2 to=$&to2
meas tran hi3 max v(vout) from=$&from3 to=$&to3
meas tran hi4 max v(vout) from=$&from4 to=$&to4
meas tran hi5 max v(vout) from=$&from5 to=$&to5
meas tran hi6 max v(vout) from=$&from6 to=$&to6
meas tran hi7 max v(vout) from=$&from7 to=$&to7
meas tran hi8 max v(vout) from=$&from8 to=$&to8

* --- Input current, less the load ----------------------------------------------------
meas tran isup1 avg i(vimeas) from=$&from1 to=$&to1
meas tran isup5 avg i(vimeas) from=$&from5 to=$&to5

* --- Range switches, from each edge until trange later ------------------------------------
meas tran upmin min v(vout) from=$&tup to=$&thigh10m
meas tran upmax max v(vout) from=$&tup to=$&thigh10m
meas tran dnmin min v(vout) from=$&tdown to=$&tlow5u
meas tran dnmax max v(vout) from=$&tdown to=$&tlow5u

* --- Range sequence time -------------------------------------------------------------------
meas tran tuprange  when v(range)=$&vhalf       rise=1 td=$&tlow1m
meas tran tclosed   when v($lastclose)=$&vhalf  rise=1 td=$&tlow1m
meas tran tdnrange  when v(range)=$&vhalf       fall=1 td=$&trelease
meas tran treleased when v($tailhigh)=$&vhalf   fall=1 td=$&trelease

* --- Figures ---------------------------------------------------------------------------------
let finished = time[length(time) - 1] ge tend - 1n
let settled = finished
foreach name v1 v2 v3 v4 v5 v6 v7 v8 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 isup1 isup5
  let settled = settled and $name gt 0
end
let switched = finished and upmin gt 0 and upmax gt 0 and dnmin gt 0 and dnmax gt 0
let timed = finished and tuprange gt 0 and tclosed gt 0 and tdnrange gt 0 and treleased gt 0

if settled
  let vmin = min(min(min(lo1, lo2), min(lo3, lo4)), min(min(lo5, lo6), min(lo7, lo8)))
  let vmax = max(max(max(hi1, hi2), max(hi3, hi4)), max(max(hi5, hi6), max(hi7, hi8)))
  let err = 1000 * max(abs(vmax - 1.2), abs(1.2 - vmin))
  let loadreg = 1000 * abs(v6 - v5)
  let iqlow = 1e6 * (isup1 - 5u)
  let iqhigh = 1e6 * (isup5 - 50u)
  echo "vout_min_v = $&vmin"
  echo "vout_max_v = $&vmax"
  echo "vout_err_mv = $&err"
  echo "load_reg_mv = $&loadreg"
  echo "iq_low_ua = $&iqlow"
  echo "iq_high_ua = $&iqhigh"
else
  echo "dc: a settled window was not measured, no output or current figure"
end

if settled and switched
  let gup = max(abs(upmax - v2), abs(v2 - upmin))
  let gdn = max(abs(dnmax - v7), abs(v7 - dnmin))
  let glitch = 1000 * max(gup, gdn)
  echo "glitch_mv = $&glitch"
else
  echo "dc: a range switch was not measured, no glitch figure"
end

if timed
  let rangeup = 1e6 * (tclosed - tuprange)
  let rangedown = 1e6 * (treleased - tdnrange)
  echo "range_up_us = $&rangeup"
  echo "range_down_us = $&rangedown"
else
  echo "dc: the range sequence did not complete, no range time figure"
end

.endc
.end
