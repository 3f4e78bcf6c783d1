Chevlo model block run, Miller capacitor and booster response
* ============================================================================
* comp.sp : booster and output sink currents under VSNS moves
* ============================================================================
* VSNS follows 1.2 V - k S t^2 / (2 C) for the droops and 1.2 V + k S t^2 / (2 C)
* for the rises, with C = 200.5 pF, as a load step with no pass response would
* move VOUT. S is 100 uA/ns with EN high and 1 uA/ns with EN low, the load
* steps of the two ranges. VOUT is held, so the gate current is the booster's
* own. A high-range run stops 50 ns after its edge and a low-range run 500 ns
* after it, because the fit reads the first 45 ns or 450 ns.
* The turns, in the high range only, reverse VSNS's acceleration at t = turn,
* so its rate falls back through zero at 2 turn and the other half fires once
* the hold-off ends. They stop 105 ns after the edge. The sink runs are turns
* whose rate stops at zero, and VOUT's current shows the output sink's rise
* and its decay, read over 0.5 us of a 0.6 us run (high) or 1.5 us of 2 us (low).

.param tedge = 1u
.param k     = -1
.param slope = 100u
.param a     = {slope / 1n / 200.5p}
.param en    = 1
.param tick  = 0.2n
.param turn  = 0
.param stop  = 0

* --- Supplies and enable -------------------------------------------------------------------
* The booster has a supply of its own so that its current in each range is
* read apart from the bias, and IBST is read through vibst. The transient
* starts from the operating point, whose supply current shows that the bias
* has started.
vsup   vin    0      {vdd}
vboost vinb   0      {vdd}
ven    en     0      {en * vdd}
vibst  ibstc  ibst   0

* --- Held gate line and output, droop or rise on the sense pin -------------------------------
* The rises hold the gate line 1.1 V below VIN, where the bound's replica
* finger carries ten times its sink or more at every corner, so the pull-up half
* is fitted unbounded. At 0.9 V a 1.6 V input leaves the bound shut.
* The turns and sink runs hold it there too, so that the pull-up half fires
* unbounded once the hold-off ends.
vgate  gate   0      dc {k < 0 && turn == 0 ? 0.9 : vdd - 1.1} ac 0
vout   vout   0      dc 1.2 ac 0
.func travel(x) {turn == 0 || x < turn ? 0.5 * x * x
+              : (stop > 0 && x > 2 * turn ? turn * turn : 2 * turn * x - 0.5 * x * x - turn * turn)}
bsns   vsnsd  0      v = time > tedge ? 1.2 + k * a * travel(time - tedge) : 1.2
vsns   vsnsd  vsns   dc 0 ac 0

* --- Breakpoints every tick over the edge ----------------------------------------------------
vtick  tick   0      pulse(0 1 {tedge - 10 * tick} {tick} {tick} {tick} {3 * tick} 310)
rtick  tick   0      1k

xbias  vin 0 iea ibst iseq ready                  chevlo_bias
xdut   vinb 0 vout vsns gate ibstc en             chevlo_comp

.csparam tedge     = {tedge}
.csparam accel     = {a}
.csparam tstophigh = {tedge + 50n}
.csparam tsavehigh = {tedge - 4n}
.csparam tstoplow  = {tedge + 500n}
.csparam tsavelow  = {tedge - 40n}
.csparam tturnhigh = {tedge + 105n}
.csparam tsinkhigh = {tedge + 0.6u}
.csparam tsinklow  = {tedge + 2u}
.csparam turnnow   = {turn}

.options klu

.control
set num_threads=1
save i(vgate) i(vsns) i(vout) i(vsup) i(vboost) i(vibst)

* part high
* --- Miller and pin capacitance at 1 MHz, EN high -----------------------------------------------
* Each figure is printed in the plot that holds it, because the next
* analysis makes a new plot.
alterparam en = 1
alterparam slope = 100u
alterparam tick = 0.2n
alterparam k = -1
alterparam turn = 0
alterparam stop = 0
reset
op
let isupply = -i(vsup) - i(vboost)
let icomp = -i(vboost)
let ibias = i(vibst)
let vsupply = v(vinb)
echo "comp_supply isupply = $&isupply icomp = $&icomp ibst = $&ibias vin = $&vsupply"
alter vout ac = 1
ac lin 1 1meg 1meg
let cmiller = imag(i(vgate)) / (2 * pi * 1meg)
let cvout = -imag(i(vout)) / (2 * pi * 1meg)
echo "comp_cap cmiller = $&cmiller cvout = $&cvout"
alter vout ac = 0
alter vgate ac = 1
ac lin 1 1meg 1meg
let cgate = -imag(i(vgate)) / (2 * pi * 1meg)
echo "comp_cap cgate = $&cgate"
alter vgate ac = 0
alter vsns ac = 1
ac lin 1 10k 10k
let csense = -imag(i(vsns)) / (2 * pi * 10k)
echo "comp_cap csense = $&csense"
alter vsns ac = 0

* --- Droops and rises, EN high -----------------------------------------------------------------
* Every run is appended to one file, in the order of the list
set appendwrite
foreach k_now -0.5 -1 -2 0.5 1 2
  alterparam k = $k_now
  reset
  tran 0.2n $&tstophigh $&tsavehigh 20n
  linearize
  wrdata comp_tran_high.txt i(vgate) i(vsns)
  echo "comp_run k = $k_now tedge = $&tedge a = $&accel"
end

* --- Turns and sink runs, EN high ------------------------------------------------------------
alterparam turn = 15n
foreach k_now -1 -2 1 2
  alterparam k = $k_now
  reset
  tran 0.2n $&tturnhigh $&tsavehigh 20n
  linearize
  wrdata comp_turn_high.txt i(vgate) i(vsns)
  echo "comp_turn k = $k_now tedge = $&tedge a = $&accel turn = $&turnnow"
end
alterparam turn = 30n
alterparam stop = 1
foreach k_now 0.5 1
  alterparam k = $k_now
  reset
  tran 0.5n $&tsinkhigh $&tsavehigh 20n
  linearize
  wrdata comp_sink_high.txt i(vgate) i(vsns) i(vout)
  echo "comp_sink k = $k_now tedge = $&tedge a = $&accel turn = $&turnnow"
end
unset appendwrite

* part low
* --- Pin capacitance, EN low --------------------------------------------------------------------
alterparam en = 0
alterparam slope = 1u
alterparam tick = 2n
alterparam k = -1
alterparam turn = 0
alterparam stop = 0
reset
op
let isupply = -i(vsup) - i(vboost)
let icomp = -i(vboost)
let ibias = i(vibst)
let vsupply = v(vinb)
echo "comp_supply isupply = $&isupply icomp = $&icomp ibst = $&ibias vin = $&vsupply"
alter vsns ac = 1
ac lin 1 10k 10k
let csense = -imag(i(vsns)) / (2 * pi * 10k)
echo "comp_cap csense = $&csense"
alter vsns ac = 0

* --- Droops and rises, EN low -------------------------------------------------------------------
set appendwrite
foreach k_now -0.5 -1 -2 0.5 1 2
  alterparam k = $k_now
  reset
  tran 2n $&tstoplow $&tsavelow 200n
  linearize
  wrdata comp_tran_low.txt i(vgate) i(vsns)
  echo "comp_run k = $k_now tedge = $&tedge a = $&accel"
end

* --- Sink runs, EN low -----------------------------------------------------------------------
alterparam turn = 300n
alterparam stop = 1
foreach k_now 0.5 1
  alterparam k = $k_now
  reset
  tran 2n $&tsinklow $&tsavelow 200n
  linearize
  wrdata comp_sink_low.txt i(vgate) i(vsns) i(vout)
  echo "comp_sink k = $k_now tedge = $&tedge a = $&accel turn = $&turnnow"
end
unset appendwrite
.endc
.end
