Chevlo model output at every trim code, one range and load
* ============================================================================
* model_trim.sp : model output against the trim code
* ============================================================================
* The sweep script puts vdd, vrange, istart and iout before this deck and the
* fitted model card beside it.

.control
pre_osdi chevlo.osdi
.endc

* --- Supply, reference, RANGE ----------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      {vrange}
rrng   rng0   range  1k

* --- Sweep: the load from istart to iout in ramp steps at code 0, then each code ----------
* One sweep, so that each point starts from the point before it. The operating
* point alone failed at 10 mA and -40 C even with source stepping, and it
* converges at the range's light end.
.param ramp = 20
vsweep sweep  0      0
bcode  code   0      v = max(v(sweep) - {ramp}, 0)
bload  vout   0      i = {istart} + ({iout} - {istart}) * min(v(sweep), {ramp}) / {ramp}
cload  vout   0      200p

* --- TRIM through 1 kOhm, from the code ----------------------------------------------------
* Each bit takes the code plus a half, so that the floors never sit on an
* integer that rounding may leave just below it.
bt4    code4  0      v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3    code3  0      v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2    code2  0      v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1    code1  0      v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0    code0  0      v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
rt4    code4  trim4  1k
rt3    code3  trim3  1k
rt2    code2  trim2  1k
rt1    code1  trim1  1k
rt0    code0  trim0  1k

.include chevlo_fit.inc
ndut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo_fit

* Newton needs a guess for VOUT, or it can land in a false state with the
* pull-up half of the booster on, and some cards take more than the default
* 100 iterations to reach the operating point
.nodeset v(vout)=1.2
.option itl1=500

.csparam last = {ramp + 31}

.control
set num_threads=1

* --- Operating point at every code ------------------------------------------------------
dc vsweep 0 $&last 1
wrdata trim_vout.txt v(code) v(vout)
.endc
.end
