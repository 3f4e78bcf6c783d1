Chevlo amplifier drive of the gate line against output error, 50 uA, high range
* ============================================================================
* ea_drive.sp : amplifier output current per unit output error, light load
* ============================================================================
* The amplifier drives a gate line held at the level where the pass array
* carries 50 uA, so the sense fingers carry their light-load currents, and FB
* moves slowly enough (75 mV in 20 us each way) for every inner node to
* follow. The error is read at VOUT, e = (FB - FB0) / 0.5 with the divider's
* ratio at code 16, because the stability bound of a drive on the gate line,
* C_c^2 gm_pass / (C_g C_L), is a current per volt of output error. FB0 is
* the level at which the amplifier gives no current.
*
* drive_large_us is the largest |I(e)| / |e| over 5 mV to 150 mV of error of
* either sign, and drive_small_us the least-squares slope of I(e) within
* 5 mV, where a ratio would carry the solver's picoamperes at e near 0. The
* figure drive_gain_50u_us is the larger of the two.

.param ihold = 50u
.param rhold = 1k
.param tramp = 20u

* --- Supply, reference and RANGE ------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      {vdd}
rrng   rng0   range  1k

* --- Output hold and the DC-only loop -------------------------------------------------
* As in benches/ea_gain.sp, VOUT is 1.2 V exactly when the array carries
* 50 uA, efb closes the loop through 1 GH at DC only, and FB then follows
* vfbac through 1 F. For the sweep the control section ties the gate line to
* vgh at its level of the operating point, a source and not a capacitor, whose
* current would carry the solver's noise on the line's voltage times 1 F. The
* array's gate follows it through 1 GH, so the sense fingers keep their 50 uA
* currents, and vamp reads the amplifier's own output into the line.
vhold  vhold  0      {1.2 - ihold * rhold}
rhold  vhold  vout   {rhold}
vset   vset   0      1.2
efb    fbdc   vref   vout   vset   100
lfb    fbdc   fb     1e9
cfb    fbac   fb     1
vfbac  fbac   0      pwl(0 0 {tramp} 75m {2 * tramp} 0 {3 * tramp} -75m {4 * tramp} 0)
vamp   gate_ea gate  0
rgh    gate   gate_hold  1e15
vgh    gate_hold  0  0

* --- Amplifier and its neighbours -----------------------------------------------------
.include ../ip/chevlo_bias.sp
.include ../ip/chevlo_ea.sp
.include ../ip/chevlo_comp.sp
.include ../ip/chevlo_pass.sp
xbias  vin 0 iea ibst iseq ready                     chevlo_bias
xea    vin 0 vref fb gate_ea iea tailhi snst snsf    chevlo_ea
xcomp  vin 0 vout vout gate ibst tailhi              chevlo_comp
xpass  vin 0 pgate vout range iseq snst snsf tailhi  chevlo_pass
lpgate gate   pgate  1e9
cpgate pgate  0      1

* Sequencer steps at their high-range state, as in benches/ea_gain.sp, where
* the search failed at ss_cold from the default start.
.nodeset v(vout)=1.2 v(fb)=0.6 v(gate)={vdd - 0.56} v(pgate)={vdd - 0.56} v(snst)=1.2 v(tailhi)={vdd}
.nodeset v(xpass.close1)={vdd} v(xpass.closeb1)=0 v(xpass.release1)={vdd}
.nodeset v(xpass.close2)={vdd} v(xpass.closeb2)=0 v(xpass.release2)={vdd}
.nodeset v(xpass.close3)={vdd} v(xpass.closeb3)=0 v(xpass.release3)={vdd}
.nodeset v(xpass.close4)={vdd} v(xpass.closeb4)=0 v(xpass.release4)={vdd}
.nodeset v(xpass.close5)={vdd} v(xpass.closeb5)=0 v(xpass.release5)={vdd}
.nodeset v(xpass.close6)={vdd} v(xpass.closeb6)=0 v(xpass.release6)={vdd}
.nodeset v(xpass.close7)={vdd} v(xpass.closeb7)=0 v(xpass.release7)={vdd}
.nodeset v(xcomp.sense_down)=0.55 v(xcomp.stage_down)=1.23 v(xcomp.load_down)=0.56
.nodeset v(xcomp.diode_down)={vdd - 0.74} v(xcomp.stage_ref)={vdd - 1.17}
.options itl1=1000 itl2=500

.csparam tramp = {tramp}

.control
set num_threads=1
save v(vout) v(vhold) v(gate) v(fb) i(vamp) v(fbac)
* A failed meas keeps the value held before it, so every measure starts
* from a sentinel and is checked before a figure is printed.

* --- Operating point of a 50 uA load ----------------------------------------------------
op
let ipass = (v(vout) - v(vhold)) / 1000
let ipass_ua = 1e6 * ipass
let gate_v = v(gate)
echo "ea_drive_ipass_ua = $&ipass_ua"
echo "ea_drive_gate_v = $&gate_v"

* --- FB swept 75 mV each way, gate line held ---------------------------------------------
let gmax = -1
let gsmall = -1
if abs(ipass - 50u) lt 1u
  let tstop = 4 * tramp
  alter vgh dc = gate_v
  alter rgh = 1m
  tran 50n $&tstop 0 100n
  let outerror = v(fbac) / 0.5
  let outdrive = i(vamp)
  let far = abs(outerror) ge 5m
  let ratio = far * abs(outdrive) / (abs(outerror) + 1e-12)
  let gmax = vecmax(ratio)
  let near = abs(outerror) le 5m
  let gsmall = mean(near * outerror * outdrive) / mean(near * outerror * outerror)
  wrdata ea_drive_wave.txt outerror outdrive
else
  echo "ea_drive: the pass array does not carry 50 uA, no figure"
end

* --- Figures ---------------------------------------------------------------------------
if gmax gt 0 and gsmall gt 0
  let drive_large_us = 1e6 * gmax
  let drive_small_us = 1e6 * gsmall
  let drive_max_us = max(drive_large_us, drive_small_us)
  echo "drive_small_us = $&drive_small_us"
  echo "drive_large_us = $&drive_large_us"
  echo "drive_gain_50u_us = $&drive_max_us"
else
  echo "ea_drive: sweep not measured, no figure"
end
.endc
.end
