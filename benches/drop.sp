Chevlo dropout at 10 mA, input swept down from 1.95 V
* ============================================================================
* drop.sp : dropout voltage at 10 mA, high range
* ============================================================================
* The input is swept at 1.5 mV/us, slow against the loop. The regulated value
* is read at 1.95 V. Dropout is input minus output where the output has
* fallen 1 % below it.

vsup   vsup   0      pwl(0 0 10u 1.95 60u 1.95 560u 1.2)
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      pwl(0 0 10u 1.95)
rrng   rng0   range  1k

cload  vout   0      200p
iload  vout   0      pwl(0 0 10u 0 30u 10m)

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

* The KLU solver: this run at tt took 53 s against 62 s with the default
* sparse solver, with the same dropout to the printed digits.
.options klu

.control
set num_threads=1
save v(vout) v(vin)
tran 50n 560u 0 200n
meas tran vreg avg v(vout) from=50u to=60u
let vlimit = 0.99 * vreg
meas tran tdrop when v(vout)=vlimit fall=1 td=60u
meas tran vindrop find v(vin) at=tdrop
meas tran voutdrop find v(vout) at=tdrop
let dropout = 1000 * (vindrop - voutdrop)
echo "dropout_mv = $&dropout"
.endc
.end
