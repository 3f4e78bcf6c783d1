Chevlo booster turn-on delay and idle current into a held gate line
* ============================================================================
* boost.sp : booster delay after a load-step droop, and its idle current
* ============================================================================
* VSNS follows the droop that the load step would cause with no response
* from the pass array, 1.2 V - S t^2 / (2 C) with S = 100 uA/ns and
* C = 200.5 pF. VOUT stays at 1.2 V, so the Miller capacitor carries no
* current and the current into the held gate line is the booster's own.
* boost_delay_ns is the time from the start of the droop until that current
* reaches 100 uA. The undershoot budget allows 20 ns, where the droop
* reaches 100 mV.

.param tdroop = 30u
.param slope  = {100u / 1n / 200.5p}

* --- Supply and enable ---------------------------------------------------------------
vsup   vsup   0      pwl(0 0 10u {vdd})
rsup   vsup   vin    0.5
ven    en0    0      pwl(0 0 10u {vdd})
ren    en0    en     1k

* --- Held gate line and output, droop on the sense pin ---------------------------------
vgate  ghold  0      0.9
rgate  ghold  gate   10
vout   vout   0      1.2
bdroop vdroop 0      v = time > tdroop ? 1.2 - 0.5 * slope * (time - tdroop) * (time - tdroop) : 1.2
rsns   vdroop vsns   1

* --- Breakpoints every 0.2 ns over the droop -------------------------------------------
vtick  tick   0      pulse(0 1 {tdroop-2n} 0.2n 0.2n 0.2n 0.6n 80)
rtick  tick   0      1k

.include ../ip/chevlo_bias.sp
.include ../ip/chevlo_comp.sp
xbias  vin 0 iea ibst iseq                        chevlo_bias
xdut   vin 0 vout vsns gate ibst en               chevlo_comp

.csparam tdroop = {tdroop}

.control
set num_threads=1
save i(vgate)
tran 0.2n 30.04u 0 20n

* A failed meas keeps the value held before it, so both measures start
* from a sentinel and are checked.
let tsink = -1
let idle = 1
let tidle = tdroop - 5u
meas tran idle  avg i(vgate) from=$&tidle to=$&tdroop
meas tran tsink when i(vgate)=-100u fall=1 td=$&tdroop
let finished = time[length(time) - 1] ge tdroop + 39n
if finished and idle lt 1
  let idle_na = 1e9 * abs(idle)
  echo "boost_idle_na = $&idle_na"
else
  echo "boost: idle current not measured"
end
if finished and tsink gt tdroop
  let delay = 1e9 * (tsink - tdroop)
  echo "boost_delay_ns = $&delay"
else
  echo "boost: the booster never sank 100 uA within 40 ns of the droop"
end
.endc
.end
