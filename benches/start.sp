Chevlo start-up from an input ramp, low range at 5 uA or high range at 50 uA
* ============================================================================
* start.sp : start-up time, regulation threshold and power-on code
* ============================================================================
* The load ramps with the input because a real load draws nothing at 0 V.
* settle_us counts from the end of the ramp to the last time VOUT crossed into
* 1.2 V +- 3 %. v_reg_v is the input at that moment, the lowest input from
* which the output stays in the band. start_code is the code that the trim
* register's cells hold on TRIM at the end of the run, which the post script
* benches/trim_code.py reads.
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
* every step to about tfine. They go on for thold after the ramp, which covers the
* output's rise into its band (12.2 us after a 1 us ramp at ss_hot, the latest):
* fine steps for 3 us only read 13.00 us there. Once the output has settled,
* 200 ns steps read settle_us within 5 ns of 50 ns ones at tt and ss_hot. A ramp
* slow enough for the cap alone gets no breakpoints, since the delay puts them after
* the run.
.param tcap   = 200n
.param thold  = 15u
.param tfine  = {min(tramp / 200, tcap)}
.param tgap   = {2.5 * tfine}
.param toff   = {tfine < tcap ? 0 : 2 * (tramp + thold) + 1m}
.include ticks.sp
xtick  ticks  start={toff} span={tramp + thold} spacing={tgap}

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

* --- Steps near 1 ns around READY's edges ------------------------------------------------
.include ready_steps.sp
xsteps vin ready xdut.xbias.rdy_sense ready_steps

.csparam tr    = {tramp}
.csparam tstep = {tfine}
.csparam tmax  = {tcap}
.csparam thold = {thold}

* The KLU solver: the two ramps at tt took 152 s against 243 s with the
* default sparse solver; settle_us at the 1 us ramp read 13.4787 us against
* 13.4774 us, the rest the same to the printed digits.
.options klu xtrtol=7

.control
set num_threads=1
save v(vout) v(vin) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let tstop = tr + 150u
tran $&tstep $&tstop 0 $&tmax uic
echo "start: steps of about $&tstep s up to $&thold s after the ramp, at most $&tmax s after that"
wrdata start_wave.txt v(vout) v(vin)

* The last crossing of either edge of the band, interpolated between the
* points around it. A failed meas keeps its old value, so each starts at -1.
let tlow = -1
let thigh = -1
meas tran tlow when v(vout)=1.164 cross=last
meas tran thigh when v(vout)=1.236 cross=last
let tlast = max(tlow, thigh)
let last = length(time) - 1
let inside = abs(v(vout)[last] - 1.2) lt 0.036
let settle = 1e6 * (tlast - tr)
if settle < 0
  let settle = 0
end
if inside and tlast gt 0 and tlast < tstop - 1u
  meas tran vreg find v(vin) at=tlast
  echo "settle_us = $&settle"
  echo "v_reg_v = $&vreg"
else
  echo "start: output never settled, no figure"
end

* --- Code at the end ----------------------------------------------------------------------
* benches/trim_code.py reads the code from the outputs at the last point.
wrdata start_trim.txt v(vin) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
echo "trim code from start_trim.txt"
.endc
.end
