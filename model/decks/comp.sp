Chevlo model block run, Miller capacitor and booster response
* ============================================================================
* comp.sp : booster current into a held gate line under VSNS droops
* ============================================================================
* VSNS follows 1.2 V - k S t^2 / (2 C) for the droops and 1.2 V + k S t^2 / (2 C)
* for the rises, with C = 200.5 pF, as a load step with no pass response would
* move VOUT. S is 100 uA/ns with EN high and 1 uA/ns with EN low, the load
* steps of the two ranges. VOUT is held, so the gate current is the booster's
* own. A high-range run stops 50 ns after its edge and a low-range run 500 ns
* after it, because the fit reads the first 45 ns or 450 ns.

.param tedge = 1u
.param k     = -1
.param slope = 100u
.param a     = {slope / 1n / 200.5p}
.param en    = 1
.param tick  = 0.2n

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
vgate  gate   0      dc {k < 0 ? 0.9 : vdd - 1.1} ac 0
vout   vout   0      dc 1.2 ac 0
bsns   vsnsd  0      v = time > tedge ? 1.2 + k * 0.5 * a * (time - tedge) * (time - tedge) : 1.2
vsns   vsnsd  vsns   dc 0 ac 0

* --- Breakpoints every tick over the edge ----------------------------------------------------
vtick  tick   0      pulse(0 1 {tedge - 10 * tick} {tick} {tick} {tick} {3 * tick} 310)
rtick  tick   0      1k

xbias  vin 0 iea ibst iseq                        chevlo_bias
xdut   vinb 0 vout vsns gate ibstc en             chevlo_comp

.csparam tedge     = {tedge}
.csparam accel     = {a}
.csparam tstophigh = {tedge + 50n}
.csparam tsavehigh = {tedge - 4n}
.csparam tstoplow  = {tedge + 500n}
.csparam tsavelow  = {tedge - 40n}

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
reset
op
let isupply = -i(vsup) - i(vboost)
let icomp = -i(vboost)
let ibias = i(vibst)
echo "comp_supply isupply = $&isupply icomp = $&icomp ibst = $&ibias"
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
unset appendwrite

* part low
* --- Pin capacitance, EN low --------------------------------------------------------------------
alterparam en = 0
alterparam slope = 1u
alterparam tick = 2n
alterparam k = -1
reset
op
let isupply = -i(vsup) - i(vboost)
let icomp = -i(vboost)
let ibias = i(vibst)
echo "comp_supply isupply = $&isupply icomp = $&icomp ibst = $&ibias"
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
unset appendwrite
.endc
.end
