Chevlo model block run, pass array I-V, sense ratio and gate charge
* ============================================================================
* pass.sp : pass array current and capacitance for the model fit
* ============================================================================
* Both sense nodes are held near the amplifier's tail voltage. The
* sequencer starts from its operating point, so every gate switch is closed
* in the high range and open in the low range.

* --- Supply, RANGE and held terminals ------------------------------------------------
vsup   vin    0      {vdd}
vrng   range  0      {vdd}
vsg    vin    gate   dc 0.8 ac 0
vsd    vin    vout   dc 0.6 ac 0
vst    snst   0      1.0
vsf    snsf   0      1.0

xbias  vin 0 iea ibst iseq ready                     chevlo_bias
xpass  vin 0 gate vout range iseq snst snsf tailhi   chevlo_pass

.csparam vhigh = {vdd}

.options klu

.control
set num_threads=1
save v(vin) v(gate) v(vout) i(vsd) i(vsg) i(vst) i(vsf) i(vsup)

* --- Staircase in place of a dc sweep -------------------------------------------------------
* As in ea.sp, each row runs as a transient staircase of 100 us steps from the
* operating point of its first value, because the sign-off's HSPICE mode
* solves every point of a dc sweep from the start.
let hold = 100u
let ramp = 10u
let sg_values = 0.45 + 0.05 * vector(18)
let sg_stairs = vector(4 * length(sg_values) - 2)
let sg_stairs[1] = sg_values[0]
let k = 1
while k lt length(sg_values)
  let sg_stairs[4 * k - 2] = k * hold - ramp
  let sg_stairs[4 * k - 1] = sg_values[k - 1]
  let sg_stairs[4 * k] = k * hold
  let sg_stairs[4 * k + 1] = sg_values[k]
  let k = k + 1
end
let sg_stop = length(sg_values) * hold
let sg_first = sg_values[0]
let step = hold / 50
let limit = hold / 10

* part high
* --- Current, high range -------------------------------------------------------------
unset appendwrite
foreach vsd_now 0.2 0.4 0.6 0.8 1.0
  alter vsd dc = $vsd_now
  alter vsg dc = $&const.sg_first
  alter @vsg[pwl] = const.sg_stairs
  tran $&const.step $&const.sg_stop 0 $&const.limit
  wrdata pass_dc_high.txt v(vin)-v(gate) v(vin)-v(vout) i(vsd) i(vst) i(vsf)
  set appendwrite
end

* part low
* --- Current, low range --------------------------------------------------------------
alter vrng dc = 0
unset appendwrite
foreach vsd_now 0.2 0.4 0.6 0.8 1.0
  alter vsd dc = $vsd_now
  alter vsg dc = $&const.sg_first
  alter @vsg[pwl] = const.sg_stairs
  tran $&const.step $&const.sg_stop 0 $&const.limit
  wrdata pass_dc_low.txt v(vin)-v(gate) v(vin)-v(vout) i(vsd) i(vst) i(vsf)
  set appendwrite
end

* part cap
* --- Gate and drain capacitance at 1 MHz, both ranges --------------------------------
* Cgd is read from the gate current while VOUT moves, because the drain
* current holds the transconductance of the segments behind their gate
* switches, whose gates lag GATE.
alter vsd dc = 0.6
foreach level $&vhigh 0
  alter vrng dc = $level
  foreach vsg_now 0.5 0.7 0.8 0.9 1.0 1.1 1.3
    alter vsg dc = $vsg_now
    alter vsg ac = 1
    alter vsd ac = 0
    ac lin 1 1meg 1meg
    let cgg = -imag(i(vsg)) / (2 * pi * 1meg)
    echo "pass_cap range = $level vsg = $vsg_now cgg = $&cgg"
    alter vsg ac = 0
    alter vsd ac = 1
    ac lin 1 1meg 1meg
    let cgd = imag(i(vsg)) / (2 * pi * 1meg)
    let cdd = -imag(i(vsd)) / (2 * pi * 1meg)
    echo "pass_drain range = $level vsg = $vsg_now cgd = $&cgd cdd = $&cdd"
  end
end
.endc
.end
