Chevlo error amplifier DC gain at the 10 mA sense bias
* ============================================================================
* ea_gain.sp : amplifier gain from FB to GATE, pass array at 10 mA
* ============================================================================
* The pass array runs in the high range into a 1.19 V hold through 1 Ohm, so
* VOUT is 1.2 V exactly when the array carries 10 mA. A loop that is closed
* at DC only finds that point. efb drives FB from the VOUT error through a
* 1 GH inductor, and the AC source reaches FB through 1 F, which opens the
* loop for the small-signal run.
* The array's gate joins GATE the same way, DC only, and 1 F holds it at AC.
* The sense fingers then keep their 10 mA currents in the AC run. Left on
* GATE, they close a common-mode loop through the tail and the sinks, and at
* tt that loop alone turned GATE against FB.

* --- Supply, reference and RANGE ------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      {vdd}
rrng   rng0   range  1k

* --- Output hold and the DC-only loop -------------------------------------------------
vhold  vhold  0      1.19
rhold  vhold  vout   1
vset   vset   0      1.2
efb    fbdc   vref   vout   vset   100
lfb    fbdc   fb     1e9
cfb    fbac   fb     1
vfbac  fbac   0      dc 0 ac 1

* --- Amplifier and its neighbours -----------------------------------------------------
.include ../ip/chevlo_bias.sp
.include ../ip/chevlo_comp.sp
.include ../ip/chevlo_pass.sp
xbias  vin 0 iea ibst iseq ready                     chevlo_bias
xea    vin 0 vref fb gate iea tailhi snst snsf       chevlo_ea
xcomp  vin 0 vout vout gate ibst tailhi              chevlo_comp
xpass  vin 0 pgate vout range iseq snst snsf tailhi  chevlo_pass
lpgate gate   pgate  1e9
cpgate pgate  0      1
cwgate gate   0      78f

* Source stepping failed at ss_cold on the extracted amplifier from the
* default start, and the transient fallback settled with the amplifier dead.
* A guess of the gate line at its 10 mA level, the tail near 1.2 V and the
* tail select at its level lets the search converge, as in the loop decks.
* The bench keeps the default sparse solver, because with KLU source stepping
* failed at ss_cold again from the same guess.
.nodeset v(vout)=1.2 v(fb)=0.6 v(gate)={vdd - 1.1} v(pgate)={vdd - 1.1} v(snst)=1.2 v(tailhi)={vdd}
.options itl1=1000

* Sequencer steps at their high-range state, as in benches/loop_break.sp. With
* the tails of the sizing run of 2026-12-20 every stepping failed at ss_cold
* from the guess above alone, and the transient fallback left the segments
* open (4.24 mA through the array with its gate at 0.03 V, no figure).
.nodeset v(xpass.close1)={vdd} v(xpass.closeb1)=0 v(xpass.release1)={vdd}
.nodeset v(xpass.close2)={vdd} v(xpass.closeb2)=0 v(xpass.release2)={vdd}
.nodeset v(xpass.close3)={vdd} v(xpass.closeb3)=0 v(xpass.release3)={vdd}
.nodeset v(xpass.close4)={vdd} v(xpass.closeb4)=0 v(xpass.release4)={vdd}
.nodeset v(xpass.close5)={vdd} v(xpass.closeb5)=0 v(xpass.release5)={vdd}
.nodeset v(xpass.close6)={vdd} v(xpass.closeb6)=0 v(xpass.release6)={vdd}
.nodeset v(xpass.close7)={vdd} v(xpass.closeb7)=0 v(xpass.release7)={vdd}

* Each switched segment's gate at the gate line's guess. With the segments in
* 30 um fingers and the bias's kick capacitor, the search failed at ss_cold
* from the states above alone, and the transient fallback left the segments
* open (4.21 mA, gate at 0.03 V).
.nodeset v(xpass.xsegment1.segment_gate)={vdd - 1.1}
.nodeset v(xpass.xsegment2.segment_gate)={vdd - 1.1}
.nodeset v(xpass.xsegment3.segment_gate)={vdd - 1.1}
.nodeset v(xpass.xsegment4.segment_gate)={vdd - 1.1}
.nodeset v(xpass.xsegment5.segment_gate)={vdd - 1.1}
.nodeset v(xpass.xsegment6.segment_gate)={vdd - 1.1}
.nodeset v(xpass.xsegment7.segment_gate)={vdd - 1.1}

* The booster's regulated pull-down sense at its levels of a boost run at
* ss_cold. Without them every stepping failed there and the transient
* fallback left the segments open (3.98 mA, gate at 0.04 V).
.nodeset v(xcomp.sense_down)=0.55 v(xcomp.stage_down)=1.23 v(xcomp.load_down)=0.56
.nodeset v(xcomp.diode_down)={vdd - 0.74} v(xcomp.stage_ref)={vdd - 1.17}

.control
set num_threads=1
save v(vout) v(vhold) v(gate) v(fb)
op
let ipass = (v(vout) - v(vhold)) / 1
let gate_v = v(gate)
let ipass_ma = ipass * 1e3
echo "ea_ipass_ma = $&ipass_ma"
echo "ea_gate_v = $&gate_v"

* A failed meas keeps the value held before it, so the sentinels mark a
* failure and the figure is left out.
if abs(ipass - 10m) < 0.1m
  ac dec 10 0.1 100
  let gain = -1000
  let phase = -1000
  meas ac gain find vdb(gate) at=1
  meas ac phase find vp(gate) at=1
  if gain > -500 & abs(phase) < 0.1
    let ea_gain_db = gain
    print ea_gain_db
  else
    echo "ea_gain: gain or phase at 1 Hz not found, or GATE not in phase with FB"
  end
else
  echo "ea_gain: the pass array does not carry 10 mA, no figure"
end
.endc
.end
