Chevlo start-up from an input ramp, low range at 5 uA or high range at 50 uA
* ============================================================================
* start.sp : start-up time, regulation threshold and power-on code
* ============================================================================
* The load ramps with the input because a real load draws nothing at 0 V.
* settle_us counts from the end of the ramp to the last time VOUT was outside
* 1.2 V +- 3 %. v_reg_v is the input at that moment, the lowest input from
* which the output stays in the band. start_code is the code that the trim
* register's cells hold on TRIM at the end of the run, read against VIN / 2.
* With hirange = 1 RANGE rises with the input and the load ramps to 50 uA, so
* that the booster comes up from a dead supply in the high range too.

.param hirange = 0

* --- Supply ramp and reference ----------------------------------------------------------
vsup   vsup   0      pwl(0 0 {tramp} {vdd})
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   range  0      pwl(0 0 {tramp} {hirange * vdd})

* --- Load ----------------------------------------------------------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 0 {tramp} {hirange ? 50u : 5u})

* --- Breakpoints over the ramp and the bias start -------------------------------------
* The tran step limit holds for the whole run, so it is set for the settled output
* and the finer steps come from breakpoints. After a breakpoint the step restarts
* at a tenth of the spacing and at most doubles, so breakpoints 2.5 tfine apart hold
* every step to about tfine. They go on for thold after the ramp, because the
* output rises with the bias's weak-chain start until 16 us after the end of a 1 us
* ramp (ss_hot), and 50 ns steps there move that time by about 2 %. A ramp slow
* enough for the cap alone gets no breakpoints, since the delay puts them after the
* run.
.param tcap   = 50n
.param thold  = 25u
.param tfine  = {min(tramp / 200, tcap)}
.param tgap   = {2.5 * tfine}
.param ticks  = {ceil((tramp + thold) / (3 * tgap))}
.param toff   = {tfine < tcap ? 0 : 2 * (tramp + thold) + 1m}
vtick  tick   0      pulse(0 1 {toff} {tgap} {tgap} {tgap} {3 * tgap} {ticks})
rtick  tick   0      1k

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo

* --- Trim register, host idle -------------------------------------------------------
* The register's cells run from VIN with TRIM_RESET_N high and the serial inputs
* low, so READY alone must bring TRIM to code 16.
.include ../build/trim/chevlo_trim_cells.sp
xtrim  tclk tdata tlatch treset ready trim4 trim3 trim2 trim1 trim0 vin 0 chevlo_trim
rtreset vsup   treset 1k
rtclk   0      tclk   1k
rtdata  0      tdata  1k
rtlatch 0      tlatch 1k

.csparam tr    = {tramp}
.csparam tstep = {tfine}
.csparam tmax  = {tcap}

* The KLU solver: the two ramps at tt took 152 s against 243 s with the
* default sparse solver; settle_us at the 1 us ramp read 13.4787 us against
* 13.4774 us, the rest the same to the printed digits.
.options klu

.control
set num_threads=1
save v(vout) v(vin) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let tstop = tr + 150u
tran $&tstep $&tstop 0 $&tmax uic
wrdata start_wave.txt v(vout) v(vin)

let outside = abs(v(vout) - 1.2) gt 0.036
let tlast = vecmax(time * outside)
let settle = 1e6 * (tlast - tr)
if settle < 0
  let settle = 0
end
meas tran vreg find v(vin) at=tlast
if tlast < tstop - 1u
  echo "settle_us = $&settle"
else
  echo "start: output never settled, no figure"
end
echo "v_reg_v = $&vreg"

let last = length(time) - 1
let half = v(vin)[last] / 2
let code = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half)
let code = code + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half)
let code = code + (v(trim0)[last] gt half)
echo "start_code = $&code"
.endc
.end
