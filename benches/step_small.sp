Chevlo small load steps on 10 mA and 50 uA, sensed currents, high range
* ============================================================================
* step_small.sp : small load steps with the sensed currents saved
* ============================================================================
* The five blocks are wired as the top cell wires them, with a 0 V source in
* each of SNST, SNSF and the amplifier's and the compensation's GATE pins, so
* the sensed tail current, the sensed sink current into the sense mirror's
* diode and each drive of the gate line are read as currents. The mirror's
* gate, sense_sink, stands for the sensed sinks' current.
*
* Case i10m steps 10 mA to 10.5 mA and case i50u 50 uA to 100 uA, each in
* 100 ns and back, small enough to leave the booster off. For the rising
* edge the deck prints VOUT's distance from its final level 300 ns and 1 us
* after the edge ends, how long the sensed currents and sense_sink take to
* come within 5 % of their move, FB's distance from VOUT / 2 against its
* final value and the amplifier's output at 300 ns. A return that outlasts
* the sensed currents while FB stands off VOUT / 2 comes from the FB node,
* and one that waits for the sensed currents is the load-tracking bias's.

.param ibase = 10m
.param istep = 0.5m
.param trise = 3u
.param tfall = 8u
.param tend  = 13u

* --- Supply, reference and RANGE --------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      {vdd}
rrng   rng0   range  1k

* --- Load ------------------------------------------------------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 {ibase} {trise} {ibase} {trise+100n} {ibase+istep} {tfall} {ibase+istep} {tfall+100n} {ibase})

* --- Fine steps over each edge and its return -------------------------------------------
.param ttick = 2n
.param tcap  = 10n
.include ticks.sp
xtickr ticks start={trise - 10n} span=1.2u spacing={ttick}
xtickf ticks start={tfall - 10n} span=1.2u spacing={ttick}

* --- The five blocks, currents read at the sense and gate pins -----------------------------
.include ../ip/chevlo_bias.sp
.include ../ip/chevlo_ea.sp
.include ../ip/chevlo_comp.sp
.include ../ip/chevlo_pass.sp
.include ../ip/chevlo_div.sp
xbias  vin 0 iea ibst iseq ready                           chevlo_bias
xea    vin 0 vref fb gate_ea iea tailhi snst_ea snsf_ea    chevlo_ea
xcomp  vin 0 vout vout gate_comp ibst tailhi               chevlo_comp
xpass  vin 0 gate vout range iseq snst snsf tailhi         chevlo_pass
xdiv   vin 0 vout fb trim4 trim3 trim2 trim1 trim0         chevlo_div
vsnst  snst      snst_ea    0
vsnsf  snsf      snsf_ea    0
vgea   gate_ea   gate       0
vgcomp gate_comp gate       0
.include trim_code16.sp

.csparam trise = {trise}
.csparam tfall = {tfall}
.csparam tend  = {tend}
.csparam tcap  = {tcap}

.options klu

.control
set num_threads=1
save v(vout) v(gate) v(fb) v(snst) i(vsnst) i(vsnsf) i(vgea) i(vgcomp)
save v(xea.sense_sink) v(xea.fold_a) v(xea.fold_b)
set cases = ( 10m 50u )
set steps = ( 0.5m 50u )
set names = ( i10m i50u )
let n = 1
while n <= 2
  set a = $cases[$&n]
  set b = $steps[$&n]
  set c = $names[$&n]
  alterparam ibase = $a
  alterparam istep = $b
  reset
  tran 1n $&tend 0 $&tcap
  wrdata step_small_{$c}.txt v(vout) v(gate) v(fb) i(vsnst) i(vsnsf) i(vgea) i(vgcomp) v(xea.sense_sink) v(xea.fold_a) v(xea.fold_b)

* --- Levels before the rising edge and before the falling one ---------------------------
* A failed meas keeps the value held before it, so every measure starts
* from a sentinel and is checked before a figure is printed.
  let tpre = trise - 0.5u
  let tdone = trise + 100n
  let tfin = tfall - 0.5u
  let t300 = tdone + 300n
  let t1u = tdone + 1u
  let vpre = -1
  let vfin = -1
  let v300 = -1
  let v1u = -1
  let tailpre = -1
  let tailfin = -1
  let sinkpre = -1
  let sinkfin = -1
  let nodepre = -1
  let nodefin = -1
  let fbfin = -1
  let fb300 = -1
  let amp300 = -100
  meas tran vpre avg v(vout) from=$&tpre to=$&trise
  meas tran vfin avg v(vout) from=$&tfin to=$&tfall
  meas tran v300 find v(vout) at=$&t300
  meas tran v1u find v(vout) at=$&t1u
  meas tran tailpre avg i(vsnst) from=$&tpre to=$&trise
  meas tran tailfin avg i(vsnst) from=$&tfin to=$&tfall
  meas tran sinkpre avg i(vsnsf) from=$&tpre to=$&trise
  meas tran sinkfin avg i(vsnsf) from=$&tfin to=$&tfall
  meas tran nodepre avg v(xea.sense_sink) from=$&tpre to=$&trise
  meas tran nodefin avg v(xea.sense_sink) from=$&tfin to=$&tfall
  let fbgap = v(fb) - v(vout) / 2
  meas tran fbfin avg fbgap from=$&tfin to=$&tfall
  meas tran fb300 find fbgap at=$&t300
  meas tran amp300 find i(vgea) at=$&t300

* --- Last instant each sensed quantity is 5 % of its move away from its final level -------
  let after = (time ge tdone) * (time lt tfall)
  let tailout = after * (abs(i(vsnst) - tailfin) gt 0.05 * abs(tailfin - tailpre))
  let sinkout = after * (abs(i(vsnsf) - sinkfin) gt 0.05 * abs(sinkfin - sinkpre))
  let nodeout = after * (abs(v(xea.sense_sink) - nodefin) gt 0.05 * abs(nodefin - nodepre))
  let tailsettle = max(vecmax(time * tailout), tdone) - tdone
  let sinksettle = max(vecmax(time * sinkout), tdone) - tdone
  let nodesettle = max(vecmax(time * nodeout), tdone) - tdone

* --- Figures ---------------------------------------------------------------------------
  let levels = vpre gt 0 and vfin gt 0 and v300 gt 0 and v1u gt 0
  let sensed = tailpre gt 0 and tailfin gt 0 and sinkpre gt 0 and sinkfin gt 0 and nodepre gt 0 and nodefin gt 0
  let inner = fbfin gt -1 and fb300 gt -1 and amp300 gt -100
  let finished = time[length(time) - 1] ge tend - 1n
  if finished and levels and sensed and inner
    let rest300 = 1000 * (vfin - v300)
    let rest1u = 1000 * (vfin - v1u)
    let tailmove = 1e6 * (tailfin - tailpre)
    let sinkmove = 1e6 * (sinkfin - sinkpre)
    let tailns = 1e9 * tailsettle
    let sinkns = 1e9 * sinksettle
    let nodens = 1e9 * nodesettle
    let fbgap300 = 1000 * (fb300 - fbfin)
    let amp300na = 1e9 * amp300
    echo "small_{$c}_rest_300n_mv = $&rest300"
    echo "small_{$c}_rest_1u_mv = $&rest1u"
    echo "small_{$c}_tail_move_ua = $&tailmove"
    echo "small_{$c}_sink_move_ua = $&sinkmove"
    echo "small_{$c}_tail_settle_ns = $&tailns"
    echo "small_{$c}_sink_settle_ns = $&sinkns"
    echo "small_{$c}_sink_node_settle_ns = $&nodens"
    echo "small_{$c}_fb_gap_300n_mv = $&fbgap300"
    echo "small_{$c}_amp_300n_na = $&amp300na"
  else
    echo "step_small: case $c not measured, levels $&levels, sensed currents $&sensed, inner nodes $&inner, run finished $&finished"
  end
  let n = n + 1
end
.endc
.end
