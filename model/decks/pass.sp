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
save i(vsd) i(vsg) i(vst) i(vsf) i(vsup)

* part high
* --- Current, high range -------------------------------------------------------------
dc vsg 0.45 1.3 0.05 vsd 0.2 1.0 0.2
wrdata pass_dc_high.txt i(vsd) i(vst) i(vsf)

* part low
* --- Current, low range --------------------------------------------------------------
alter vrng dc = 0
dc vsg 0.45 1.3 0.05 vsd 0.2 1.0 0.2
wrdata pass_dc_low.txt i(vsd) i(vst) i(vsf)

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
