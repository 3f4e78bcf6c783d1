Chevlo power-on reset of the trim register, bias and register cells alone
* ============================================================================
* brownout.sp : trim code after a slow ramp or an input dip
* ============================================================================
* The bias drives its outputs into their next stages' diodes and READY into
* the trim register's cells, whose outputs each carry the divider's input
* inverter and tree switches. The input ramps to {vdd} in tramp. With
* vdip = 0 the code at the end of the run is the power-on code. With
* vdip > 0 the host shifts code 5 in and latches it, and the input then falls
* to vdip in 1 us, stays there 10 us and returns in 1 us. After the dip the
* code must be 5, held, or 16, reset by READY, and never another.
* The post script benches/trim_code.py reads the code, and READY's time
* below half the input after the latch.

.param tramp = 10u
.param vdip  = 0

* --- Timing ---------------------------------------------------------------------------
.param dipping = {vdip > 0}
.param tshift  = {tramp + 20u}
.param tclock  = 400n
.param tlatch  = {tshift + 5 * tclock}
.param tdip    = {tlatch + 8u}
.param tback   = {tdip + 12u}
.param tend    = {dipping ? tback + 30u : tramp + 50u}

* --- Supply ramp and dip ---------------------------------------------------------------
vsup   vsup   0      pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 1u} {dipping ? vdip : vdd}
+                        {tback - 1u} {dipping ? vdip : vdd} {tback} {vdd})
rsup   vsup   vin    0.5

* --- Bias outputs and READY --------------------------------------------------------------
.include bias_loads.sp
xloads vin    iea    ibst   iseq   bias_loads
cready ready  0      5f

.include ../ip/chevlo_bias.sp
xdut   vin 0 iea ibst iseq ready chevlo_bias

* --- Trim register, host driving code 5 in when dipping -------------------------------------
* The host's pins run from the bench supply through 1 kOhm. TRIM_DATA shows
* code 5 most significant bit first, each bit changing half a period before
* the clock's rising edge and a quarter period after its falling edge, and
* TRIM_LATCH is high for the sixth edge.
.include ../build/trim/chevlo_trim_cells.sp
xtrim  tclk tdata tlatch treset ready trim4 trim3 trim2 trim1 trim0 vin 0 chevlo_trim
vclk   hclk   0      pulse(0 {dipping * vdd} {tshift + tclock / 2} 5n 5n {tclock / 4} {tclock} 6)
vdata  hdata  0      pwl(0 0 {tshift + 2 * tclock} 0 {tshift + 2 * tclock + 5n} {dipping * vdd}
+                        {tshift + 3 * tclock} {dipping * vdd} {tshift + 3 * tclock + 5n} 0
+                        {tshift + 4 * tclock} 0 {tshift + 4 * tclock + 5n} {dipping * vdd}
+                        {tlatch} {dipping * vdd} {tlatch + 5n} 0)
vlatch hlatch 0      pwl(0 0 {tlatch} 0 {tlatch + 5n} {dipping * vdd} {tlatch + tclock} {dipping * vdd}
+                        {tlatch + tclock + 5n} 0)
rtclk   hclk   tclk   1k
rtdata  hdata  tdata  1k
rtlatch hlatch tlatch 1k
rtreset vsup   treset 1k

* Divider gates on each TRIM pin, estimated: the input inverter (1 um and
* 0.5 um at 0.25 um) and one tree switch per tap pair on that bit
ctrim4  trim4  0      5f
ctrim3  trim3  0      6f
ctrim2  trim2  0      9f
ctrim1  trim1  0      14f
ctrim0  trim0  0      25f

* --- Time steps --------------------------------------------------------------------------
.include ready_steps.sp
xsteps vin ready xdut.rdy_sense ready_steps

.csparam tlatch  = {tlatch + tclock}
.csparam tend    = {tend}
.csparam dipping = {dipping}

* The kit's cell netlists carry no junction or wiring capacitance, and the
* flops' inner nodes then hold only gate charge: the register alone on an
* ideal supply shifted code 5 in wrongly at ss_cold, ss_hot or ff_hot with
* steps of 200 ns, 5 ns and 1 ns, with either integration method. Every node
* of the deck gets 1 fF to ground (cshunt), an estimate of a node's wiring,
* and the code was then right at every corner with 200 ns and 5 ns steps.
.options klu xtrtol=7 cshunt=1e-15

.control
set num_threads=1
save v(vin) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 10n $&tend 0 200n uic

* --- Code at the end ----------------------------------------------------------------------
* benches/trim_code.py reads the code from the outputs at the last point, and
* after a dip READY's low time from the latch edge on.
let last = length(time) - 1
if time[last] ge tend * 0.999
  wrdata brownout_trim.txt v(vin) v(ready) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
  if dipping
    echo "trim code from brownout_trim.txt, latched at $&tlatch s"
  else
    echo "trim code from brownout_trim.txt"
  end
else
  echo "brownout: run not finished, no code"
end
.endc
.end
