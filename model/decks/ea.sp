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
* the dc sweeps fell back to gmin stepping, and the two together took the
* high-range sweep at tt from 156 s to 79 s and the output sweep from 65 s to
* 44 s, with the same currents to 1e-12 A.
.options klu noopiter

.control
set num_threads=1
save i(vgh) i(vout) i(vfb) i(vsup)

* part dc_high
* --- Output current against input, six loads, high range --------------------------------
dc vfb 0.51 0.69 0.015 vsgp 0.6 1.1 0.1
wrdata ea_dc_high.txt i(vgh) i(vout) i(vsup)

* part out_high
* --- Output current against the held gate line, three loads, high range ------------------
dc vgh 0.5 1.4 0.1 vsgp 0.6 1.1 0.25
wrdata ea_out_high.txt i(vgh) i(vout) i(vsup)

* part dc_low
* --- Output current against input, six loads, low range ---------------------------------
alter vrng dc = 0
dc vfb 0.51 0.69 0.015 vsgp 0.5 1.0 0.1
wrdata ea_dc_low.txt i(vgh) i(vout) i(vsup)

* part out_low
* --- Output current against the held gate line, three loads, low range -------------------
alter vrng dc = 0
dc vgh 0.5 1.4 0.1 vsgp 0.5 1.0 0.25
wrdata ea_out_low.txt i(vgh) i(vout) i(vsup)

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
