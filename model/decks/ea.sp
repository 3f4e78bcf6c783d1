Chevlo model block run, amplifier transconductance, slew limit and output
* ============================================================================
* ea.sp : amplifier output current against input and load
* ============================================================================
* The pass array sets the load-tracking bias. Its gate is held at a fixed
* source-gate voltage and its output at 1.2 V, so its sense fingers feed
* the tail and the sinks as they do at that load, while the amplifier drives
* a gate line of its own held by vgh.

* --- Supply, reference, RANGE ----------------------------------------------------------
vsup   vin    0      {vdd}
vref   vref   0      0.6
vrng   range  0      {vdd}

* --- Held pass array and amplifier terminals -----------------------------------------------
vout   vout   0      1.2
vsgp   vin    pgate  0.8
vfb    fb     0      dc 0.6 ac 0
vgh    gate   0      dc 1.0 ac 0

xbias  vin 0 iea ibst iseq ready                     chevlo_bias
xea    vin 0 vref fb gate iea tailhi snst snsf       chevlo_ea
xpass  vin 0 pgate vout range iseq snst snsf tailhi  chevlo_pass

.csparam vhigh = {vdd}

* The KLU solver, and no plain Newton run before the stepping: every point of
* the sweeps, run as dc sweeps, fell back to gmin stepping, and the two
* together took the high-range sweep at tt from 156 s to 79 s and the output
* sweep from 65 s to 44 s, with the same currents to 1e-12 A.
.options klu noopiter

.control
set num_threads=1
save v(fb) v(gate) i(vgh) i(vout) i(vfb) i(vsup)

* --- Staircases in place of dc sweeps ------------------------------------------------------
* The sign-off's HSPICE mode solves every point of a dc sweep from the start,
* so each row of a sweep runs as a transient staircase from the operating
* point of its first value, and the bench reads the last point of each step.
* With 100 us steps the low-range input sweep at tt read within 0.9 nA of
* the dc sweep's output currents, and within 0.06 nA at 73 of its 78 points,
* in 22 s against 81 s. Steps of 1 us left 42 nA, and 30 us left 0.34 nA.
let hold = 100u
let ramp = 10u
let fb_values = 0.51 + 0.015 * vector(13)
let gate_values = 0.5 + 0.1 * vector(10)
let fb_stairs = vector(4 * length(fb_values) - 2)
let gate_stairs = vector(4 * length(gate_values) - 2)
let fb_stairs[1] = fb_values[0]
let gate_stairs[1] = gate_values[0]
let k = 1
while k lt length(fb_values)
  let fb_stairs[4 * k - 2] = k * hold - ramp
  let fb_stairs[4 * k - 1] = fb_values[k - 1]
  let fb_stairs[4 * k] = k * hold
  let fb_stairs[4 * k + 1] = fb_values[k]
  if k lt length(gate_values)
    let gate_stairs[4 * k - 2] = k * hold - ramp
    let gate_stairs[4 * k - 1] = gate_values[k - 1]
    let gate_stairs[4 * k] = k * hold
    let gate_stairs[4 * k + 1] = gate_values[k]
  end
  let k = k + 1
end
let fb_stop = length(fb_values) * hold
let gate_stop = length(gate_values) * hold
let fb_first = fb_values[0]
let gate_first = gate_values[0]
let step = hold / 50
let limit = hold / 10

* part dc_high
* --- Output current against input, six loads, high range --------------------------------
unset appendwrite
foreach vsg_now 0.6 0.7 0.8 0.9 1.0 1.1
  alter vsgp dc = $vsg_now
  alter vfb dc = $&const.fb_first
  alter @vfb[pwl] = const.fb_stairs
  tran $&const.step $&const.fb_stop 0 $&const.limit
  wrdata ea_dc_high.txt v(fb) i(vgh) i(vout) i(vsup)
  set appendwrite
end

* part out_high
* --- Output current against the held gate line, three loads, high range ------------------
unset appendwrite
foreach vsg_now 0.6 0.85 1.1
  alter vsgp dc = $vsg_now
  alter vgh dc = $&const.gate_first
  alter @vgh[pwl] = const.gate_stairs
  tran $&const.step $&const.gate_stop 0 $&const.limit
  wrdata ea_out_high.txt v(gate) i(vgh) i(vout) i(vsup)
  set appendwrite
end

* part dc_low
* --- Output current against input, six loads, low range ---------------------------------
alter vrng dc = 0
unset appendwrite
foreach vsg_now 0.5 0.6 0.7 0.8 0.9 1.0
  alter vsgp dc = $vsg_now
  alter vfb dc = $&const.fb_first
  alter @vfb[pwl] = const.fb_stairs
  tran $&const.step $&const.fb_stop 0 $&const.limit
  wrdata ea_dc_low.txt v(fb) i(vgh) i(vout) i(vsup)
  set appendwrite
end

* part out_low
* --- Output current against the held gate line, three loads, low range -------------------
alter vrng dc = 0
unset appendwrite
foreach vsg_now 0.5 0.75 1.0
  alter vsgp dc = $vsg_now
  alter vgh dc = $&const.gate_first
  alter @vgh[pwl] = const.gate_stairs
  tran $&const.step $&const.gate_stop 0 $&const.limit
  wrdata ea_out_low.txt v(gate) i(vgh) i(vout) i(vsup)
  set appendwrite
end

* part cap
* --- Input and output capacitance at 1 MHz, 1 mA -------------------------------------------
* Each figure is printed in the plot that holds it, because the next
* analysis makes a new plot.
alter vrng dc = $&vhigh
alter vsgp dc = 0.85
alter vfb ac = 1
ac lin 1 1meg 1meg
let cin = -imag(i(vfb)) / (2 * pi * 1meg)
echo "ea_cap cin = $&cin"
alter vfb ac = 0
alter vgh ac = 1
ac lin 1 1meg 1meg
let cout = -imag(i(vgh)) / (2 * pi * 1meg)
echo "ea_cap cout = $&cout"
.endc
.end
