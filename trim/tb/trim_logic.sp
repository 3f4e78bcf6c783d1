Chevlo trim register in Icarus on the TRIM pins of the regulator model
* ============================================================================
* trim_logic.sp : trim register shifting codes into the regulator model
* ============================================================================
* model/trim_logic.py puts vdd, tstop and tmax before this deck, and the
* fitted model card, the compiled register and the stimulus beside it.

.control
pre_osdi chevlo.osdi
.endc

* --- Supply, reference, RANGE high -----------------------------------------------------
* VIN and the load start at zero, where the operating point is the model at
* rest; the model has settled 8 us after the ramp, inside the first window.
vsup   vsup   0      pwl(0 0 1u {vdd})
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      {vdd}
rrng   rng0   range  1k

* --- Load: 200 pF and 50 uA, the step bench's before its edge ---------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 0 1u 0 2u 50u)

* --- Register: TRIM_CLK, TRIM_DATA, TRIM_LATCH and TRIM_RESET_N from the stimulus ---------
.include trim_logic_stimulus.sp

* The input bridges switch at half of VIN with no unknown band between their
* levels: an edge that passes through X is two edges to Icarus, and the
* register would shift twice on one clock.
ain    [clk data latch reset_n ready] [dclk ddata dlatch dreset dready] from_vin
.model from_vin adc_bridge in_low = {0.5 * vdd} in_high = {0.5 * vdd}
areg   [dclk ddata dlatch dreset dready] [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] register
.model register d_cosim simulation = "ivlng" sim_args = ["trim_logic.vvp"]
aout   [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] [drive4 drive3 drive2 drive1 drive0] to_vin
.model to_vin dac_bridge out_low = 0 out_high = {vdd} t_rise = 2n t_fall = 2n

* --- TRIM through 1 kOhm, READY loaded as in the other benches ---------------------------
rt4    drive4 trim4  1k
rt3    drive3 trim3  1k
rt2    drive2 trim2  1k
rt1    drive1 trim1  1k
rt0    drive0 trim0  1k
cready ready  0      5f

.include chevlo_fit.inc
ndut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo_fit

.csparam tstop = {tstop}
.csparam tmax  = {tmax}

.control
set num_threads=1
save v(vout) v(vin) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(ready)
tran 1n $&tstop 0 $&tmax
wrdata trim_logic_wave.txt v(vout) v(vin) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(ready)
.endc
.end
