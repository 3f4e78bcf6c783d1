Chevlo start-up from an input ramp, low range, 5 uA
* ============================================================================
* start.sp : start-up time and regulation threshold
* ============================================================================
* The load ramps with the input because a real load draws nothing at 0 V.
* settle_us counts from the end of the ramp to the last time VOUT was outside
* 1.2 V +- 3 %. v_reg_v is the input at that moment, the lowest input from
* which the output stays in the band.

* --- Supply ramp and reference ----------------------------------------------------------
vsup   vsup   0      pwl(0 0 {tramp} {vdd})
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   range  0      0

* --- Load ----------------------------------------------------------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 0 {tramp} 5u)

.include ../ip/chevlo.sp
xdut   vin 0 vref range vout chevlo

.csparam tr = {tramp}

.control
set num_threads=1
save v(vout) v(vin)
let tstop = tr + 150u
let tmax = tr / 200
if tmax > 50n
  let tmax = 50n
end
tran $&tmax $&tstop 0 $&tmax uic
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
.endc
.end
