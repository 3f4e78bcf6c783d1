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
* reaches 100 mV. The run is repeated in the low range, where the booster
* runs at a fifth of its bias, and the idle current is the worse of both.
* The output sink's idle current is what the held VOUT source delivers.

.param tdroop = 30u
.param slope  = {100u / 1n / 200.5p}
.param hirange = 1

* --- Supply and enable ---------------------------------------------------------------
vsup   vsup   0      pwl(0 0 10u {vdd})
rsup   vsup   vin    0.5
ven    en0    0      pwl(0 0 10u {hirange * vdd})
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
xbias  vin 0 iea ibst iseq ready                  chevlo_bias
xdut   vin 0 vout vsns gate ibst en               chevlo_comp

.csparam tdroop = {tdroop}

* The KLU solver: this run at tt took 16 s against 18 s with the default
* sparse solver, with the same figures to the printed digits.
.options klu

.control
set num_threads=1
save i(vgate) i(vout)

* A failed meas keeps the value held before it, so every measure starts
* from a sentinel and is checked.
let tidle = tdroop - 5u
let idles = vector(2)
let sinks = vector(2)
let tsink = -1
let range = 1
while range >= 0
  alterparam hirange = $&range
  reset
  tran 0.2n 30.04u 0 20n
  let idle = 1
  let sink = 1
  meas tran idle avg i(vgate) from=$&tidle to=$&tdroop
  meas tran sink avg i(vout) from=$&tidle to=$&tdroop
  let finished = time[length(time) - 1] ge tdroop + 39n
  if finished and idle lt 1
    let idles[range] = abs(idle)
  else
    let idles[range] = -1
  end
  if finished and sink lt 1
    let sinks[range] = abs(sink)
  else
    let sinks[range] = -1
  end
  if range eq 1
    let tsink = -1
    meas tran tsink when i(vgate)=-100u fall=1 td=$&tdroop
    if not finished
      let tsink = -1
    end
  end
  let range = range - 1
end

if idles[0] ge 0 and idles[1] ge 0
  let idle_na = 1e9 * vecmax(idles)
  let idle_low_na = 1e9 * idles[0]
  let idle_high_na = 1e9 * idles[1]
  echo "boost_idle_na = $&idle_na"
  echo "boost_idle_low_na = $&idle_low_na"
  echo "boost_idle_high_na = $&idle_high_na"
else
  echo "boost: idle current not measured in one of the ranges"
end
if sinks[0] ge 0 and sinks[1] ge 0
  let sink_na = 1e9 * vecmax(sinks)
  echo "sink_idle_na = $&sink_na"
else
  echo "boost: output sink idle current not measured in one of the ranges"
end
if tsink gt tdroop
  let delay = 1e9 * (tsink - tdroop)
  echo "boost_delay_ns = $&delay"
else
  echo "boost: the booster never sank 100 uA within 40 ns of the droop"
end
.endc
.end
