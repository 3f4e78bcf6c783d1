Chevlo model block run, Miller capacitor and booster response
* ============================================================================
* comp.sp : booster current into a held gate line under VSNS droops
* ============================================================================
* VSNS follows 1.2 V - k S t^2 / (2 C) for the droops and 1.2 V + k S t^2 / (2 C)
* for the rises, with S = 100 uA/ns and C = 200.5 pF, as a load step with
* no pass response would move VOUT. VOUT is held, so the gate current is the
* booster's own. Each run stops 50 ns after its edge, because the fit reads
* the first 45 ns.

.param tedge = 1u
.param k     = 1
.param a     = {100u / 1n / 200.5p}

* --- Supply and enable ------------------------------------------------------------------------
* The transient starts from the operating point, whose supply current
* shows that the bias has started.
vsup   vin    0      {vdd}
ven    en     0      {vdd}

* --- Held gate line and output, droop or rise on the sense pin -------------------------------
vgate  gate   0      dc 0.9 ac 0
vout   vout   0      dc 1.2 ac 0
bsns   vsnsd  0      v = time > tedge ? 1.2 + k * 0.5 * a * (time - tedge) * (time - tedge) : 1.2
vsns   vsnsd  vsns   dc 0 ac 0

* --- Breakpoints every 0.2 ns over the edge -------------------------------------------------
vtick  tick   0      pulse(0 1 {tedge-2n} 0.2n 0.2n 0.2n 0.6n 310)
rtick  tick   0      1k

xbias  vin 0 iea ibst iseq                        chevlo_bias
xdut   vin 0 vout vsns gate ibst en               chevlo_comp

.csparam vhigh = {vdd}
.csparam tedge = {tedge}
.csparam tstop = {tedge + 50n}
.csparam tsave = {tedge - 4n}

.control
set num_threads=1
save i(vgate) i(vsns) i(vout) i(vsup)

* --- Miller and pin capacitance at 1 MHz ------------------------------------------------------
* Each figure is printed in the plot that holds it, because the next
* analysis makes a new plot.
op
let isupply = -i(vsup)
echo "comp_supply isupply = $&isupply"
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
alter ven dc = 0
op
let ioff = -i(vsup)
echo "comp_supply ioff = $&ioff"
alter ven dc = $&vhigh

* --- Droops and rises ----------------------------------------------------------------------------
* Every run is appended to one file, in the order of the list
set appendwrite
foreach k_now -0.5 -1 -2 0.5 1 2
  alterparam k = $k_now
  reset
  tran 0.2n $&tstop $&tsave 20n
  linearize
  wrdata comp_tran.txt i(vgate) i(vsns)
  echo "comp_run k = $k_now tedge = $&tedge"
end
.endc
.end
