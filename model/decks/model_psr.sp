Chevlo model supply rejection, one range and load
* ============================================================================
* model_psr.sp : model supply rejection from 100 Hz to 100 MHz
* ============================================================================
* The sweep script puts vdd, vrange and iout before this deck and the fitted
* model card and the code-16 include beside it.

.control
pre_osdi chevlo.osdi
.endc

vsup   vsup   0      dc {vdd} ac 1
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      {vrange}
rrng   rng0   range  1k
cload  vout   0      200p
iload  vout   0      {iout}

.include chevlo_fit.inc
ndut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo_fit
.include trim_code16.sp

* Newton needs a guess for VOUT, or it can land in a false state with the
* pull-up half of the booster on, and some cards take more than the default
* 100 iterations to reach the operating point
.nodeset v(vout)=1.2
.option itl1=500

.control
set num_threads=1
op
let vdc = v(vout)
echo "psr_op_vout_v = $&vdc"
ac dec 10 100 100meg
let rejection = db(v(vin)) - db(v(vout))
wrdata psr.txt rejection
.endc
.end
