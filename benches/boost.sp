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
* The lag of each half's sense is read from a slow ramp on VSNS, below the
* half's slope threshold, so that the sensed current is a small step of
* C_s times the slope. The lag is the time the half's diode node takes to
* move by 63.2 % of its settled move, and the ringing is how far the diode
* node overshoots that move. The pull-down half's regulated sense node is
* the local loop's error, which moves first and is then pulled back to a
* fraction of that move, so its own overshoot is no reading of the ringing.
* The pull-up half's sense node is its own diode node. The lag runs only
* with lag = 1, because the mismatch rows run this deck thirty times and need
* none of it.
* With rebound = 1 VSNS droops, rebounds and droops again, 40 ns apart, as
* VOUT does in the rising load step: the droop above for 20 ns, a rise at
* 4 mV/ns for 15 ns, then the same droop again. The rebound pushes
* C_s dVSNS/dt, 10 uA, into the pull-down half's sense node, more than its
* 4 uA sink. The case prints the common-gate device's lowest current and the
* sense node's largest excursion from rest between the rebound's start and
* the second droop, and the time from the second droop's start until 100 uA
* is sunk from the held gate line.

.param tdroop = 30u
.param slope  = {100u / 1n / 200.5p}
.param hirange = 1
.param ramp    = 0
.param lagslope = 0
.param lag     = 0
.param rebound = 0
.param sequence = 0
.param droopw  = 20n
.param rbrate  = 4m / 1n
.param rbw     = 15n
.param tstart1 = {tdroop + 40n}
.param tstart2 = {tdroop + 80n}
.param tickp   = {hirange ? 1n : 5n}

* --- Supply and enable ---------------------------------------------------------------
vsup   vsup   0      pwl(0 0 10u {vdd})
rsup   vsup   vin    0.5
ven    en0    0      pwl(0 0 10u {hirange * vdd})
ren    en0    en     1k

* --- Held gate line and output, droop on the sense pin ---------------------------------
vgate  ghold  0      0.9
rgate  ghold  gate   10
vout   vout   0      1.2
bdroop vdroop 0      v = time > tdroop ? (ramp ? 1.2 + lagslope * (time - tdroop) : (sequence ? 1.2 - v(vdrop1) + v(vrise) - v(vdrop2) : 1.2 - 0.5 * slope * (time - tdroop) * (time - tdroop))) : 1.2
bdrop1 vdrop1 0      v = time > tdroop ? 0.5 * slope * min(time - tdroop, droopw) * min(time - tdroop, droopw) : 0
brise  vrise  0      v = time > tstart1 ? rbrate * min(time - tstart1, rbw) : 0
bdrop2 vdrop2 0      v = time > tstart2 ? 0.5 * slope * min(time - tstart2, droopw) * min(time - tstart2, droopw) : 0
rsns   vdroop vsns   1

* --- Breakpoints every 0.2 ns over the droop -------------------------------------------
vtick  tick   0      pulse(0 1 {tdroop-2n} 0.2n 0.2n 0.2n 0.6n {sequence ? 230 : 80})
rtick  tick   0      1k
vtickl tickl  0      pulse(0 {ramp} {tdroop-2n} {tickp/4} {tickp/4} {tickp/4} {tickp} 640)
rtickl tickl  0      1k

.include ../ip/chevlo_bias.sp
.include ../ip/chevlo_comp.sp
xbias  vin 0 iea ibst iseq ready                  chevlo_bias
xdut   vin 0 vout vsns gate ibst en               chevlo_comp

* --- Copy of the common-gate device for its current -----------------------------------
* The extracted cell names its devices by number, so the current of xdc is
* read from a device of its size across its three node voltages. Its drain
* current holds the charging of its own capacitances too, which reads up to
* about 0.2 uA either way while the stage swings, so a figure near zero is
* no proof of conduction.
ecgd   cgd1   0      xdut.diode_down 0 1
vcgd   cgd1   cgd    0
ecgg   cgg    0      xdut.stage_down 0 1
ecgs   cgs    0      xdut.sense_down 0 1
xcg    cgd    cgg    cgs    0     sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.csparam tdroop = {tdroop}
.csparam lag    = {lag}
.csparam rebound = {rebound}
.csparam tstart1 = {tstart1}
.csparam tstart2 = {tstart2}

* The KLU solver: this run at tt took 16 s against 18 s with the default
* sparse solver, with the same figures to the printed digits.
.options klu

.control
set num_threads=1
save i(vgate) i(vout) v(xdut.diode_down) v(xdut.sense_up) v(xdut.sense_down) i(vcgd)

* A failed meas keeps the value held before it, so every measure starts
* from a sentinel and is checked. The lag rows run the deck with lag = 1
* beside the runs at lag = 0 that give these figures, so a lag run skips
* the droop of both ranges, 12 % of its time.
let tidle = tdroop - 5u
let idles = vector(2)
let sinks = vector(2)
let tsink = -1
let range = 1
if lag
  let range = -1
end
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

* --- Droop, rebound and droop, high range ------------------------------------------------
if rebound
  setplot const
  alterparam hirange = 1
  alterparam sequence = 1
  reset
  let tstop = tstart2 + 60n
  tran 0.2n $&tstop 0 20n
  let vrest = -9
  let icgmin = 1
  let excursion = -1
  let gate2 = 1
  let tsink1 = -1
  let tsink2 = -1
  meas tran vrest find v(xdut.sense_down) at=$&tdroop
  meas tran icgmin min i(vcgd) from=$&tstart1 to=$&tstart2
  let moved = abs(v(xdut.sense_down) - vrest)
  meas tran excursion max moved from=$&tstart1 to=$&tstart2
  meas tran gate2 find i(vgate) at=$&tstart2
  meas tran tsink1 when i(vgate)=-100u fall=1 td=$&tdroop
  meas tran tsink2 when i(vgate)=-100u fall=1 td=$&tstart2
  let finished = time[length(time) - 1] ge tstop - 1n
  if finished and vrest gt 0 and icgmin lt 1
    let icg_na = 1e9 * icgmin
    echo "rebound_icg_min_na = $&icg_na"
  else
    echo "boost: the common-gate device's current through the rebound not measured"
  end
  if finished and vrest gt 0 and excursion ge 0
    let excursion_mv = 1000 * excursion
    echo "rebound_sense_mv = $&excursion_mv"
  else
    echo "boost: the sense node's excursion through the rebound not measured"
  end
  if finished and tsink1 gt tdroop and tsink1 lt tstart1
    let delay1 = 1e9 * (tsink1 - tdroop)
    echo "rebound_first_delay_ns = $&delay1"
  else
    echo "boost: the booster never sank 100 uA before the rebound"
  end
  if finished and gate2 gt -100u and tsink2 gt tstart2
    let delay2 = 1e9 * (tsink2 - tstart2)
    echo "rebound_delay_ns = $&delay2"
  else
    echo "boost: the booster never sank 100 uA after the second droop"
  end
end

* --- Sense lag, each half in each range ----------------------------------------------
* Slopes of about half the threshold: 0.2 mV/ns pulling down and 0.1 mV/ns
* pulling up in the high range, a fifth of that in the low range. The
* settled move is read 600 ns after the ramp starts, 3 us in the low range.
* Every counter lives in the const plot, which each new run's plot still sees.
if lag
  alterparam ramp = 1
  setplot const
  let lags = vector(4)
  let rings = vector(4)
  let case = 0
  while case < 4
    setplot const
    let half = case - 2 * floor(case / 2)
    let range = 1 - floor(case / 2)
    let window = range * 600n + (1 - range) * 3u
    let step = (half * 1e5 - (1 - half) * 2e5) * (range + (1 - range) * 0.2)
    alterparam hirange = $&range
    alterparam lagslope = $&step
    reset
    let tstop = tdroop + window + 10n
    tran 0.2n $&tstop 0 100n
    if half
      let node = v(xdut.sense_up)
    else
      let node = v(xdut.diode_down)
    end
    let tsettled = tdroop + window
    let v0 = -9
    let v1 = -9
    meas tran v0 find node at=$&tdroop
    meas tran v1 find node at=$&tsettled
    let finished = time[length(time) - 1] ge tsettled
    let lags[case] = -1
    let rings[case] = -1
    if finished and v0 gt -9 and v1 gt -9 and abs(v1 - v0) gt 1u
      let moved = (node - v0) / (v1 - v0)
      let after = time ge tdroop
      let tlag = -1
      meas tran tlag when moved=0.632 cross=1 td=$&tdroop
      if tlag gt tdroop
        let lags[case] = 1e9 * (tlag - tdroop)
        let rings[case] = 100 * max(vecmax(moved * after) - 1, 0)
      end
    end
    let case = case + 1
  end

  if vecmin(lags) ge 0
    let lag_down_high = lags[0]
    let lag_up_high = lags[1]
    let lag_down_low = lags[2]
    let lag_up_low = lags[3]
    echo "lag_down_high_ns = $&lag_down_high"
    echo "lag_up_high_ns = $&lag_up_high"
    echo "lag_down_low_ns = $&lag_down_low"
    echo "lag_up_low_ns = $&lag_up_low"
    let ring_down = max(rings[0], rings[2])
    let ring_up = max(rings[1], rings[3])
    echo "ring_down_pct = $&ring_down"
    echo "ring_up_pct = $&ring_up"
  else
    echo "boost: a sense node's lag not measured"
  end
end

if lag
  echo "boost: the droop, the idle currents and the delay are left to the runs at lag = 0"
else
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
end
.endc
.end
