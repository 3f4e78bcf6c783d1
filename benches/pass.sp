Chevlo pass array gate-line capacitance at 10 mA
* ============================================================================
* pass.sp : gate-line capacitance of the array, every segment closed
* ============================================================================

* --- Supply, RANGE and held terminals ------------------------------------------------
vsup   vin    0      {vdd}
vrng   range  0      {vdd}
iseq   iseq   0      0.1u
vg     gate   0      dc 0.4 ac 0
vload  vout   0      1.2
vst    snst   0      1.0
vsf    snsf   0      1.0
ctail  tailhi 0      20f

xpass  vin 0 gate vout range iseq snst snsf tailhi   chevlo_pass

* The sequencer's steps start at their high-range state, as in
* benches/ea_gain.sp, so that no operating point settles with a segment open.
.nodeset v(xpass.close1)={vdd} v(xpass.closeb1)=0 v(xpass.release1)={vdd}
.nodeset v(xpass.close2)={vdd} v(xpass.closeb2)=0 v(xpass.release2)={vdd}
.nodeset v(xpass.close3)={vdd} v(xpass.closeb3)=0 v(xpass.release3)={vdd}
.nodeset v(xpass.close4)={vdd} v(xpass.closeb4)=0 v(xpass.release4)={vdd}
.nodeset v(xpass.close5)={vdd} v(xpass.closeb5)=0 v(xpass.release5)={vdd}
.nodeset v(xpass.close6)={vdd} v(xpass.closeb6)=0 v(xpass.release6)={vdd}
.nodeset v(xpass.close7)={vdd} v(xpass.closeb7)=0 v(xpass.release7)={vdd}

.options klu

.control
set num_threads=1
save i(vg) i(vload) v(gate)
+ v(xpass.xsegment1.segment_gate) v(xpass.xsegment2.segment_gate) v(xpass.xsegment3.segment_gate)
+ v(xpass.xsegment4.segment_gate) v(xpass.xsegment5.segment_gate) v(xpass.xsegment6.segment_gate)
+ v(xpass.xsegment7.segment_gate)

* --- Gate level for 10 mA -----------------------------------------------------------
* The array's current falls as its gate rises, so the level is found by
* halving 0 V to 1.2 V twenty times, one operating point each, to about 1 uV.
* A dc sweep in 5 mV steps took about 165 Newton iterations a point, 123 s
* of the bench's 125 s at tt, where the twenty points take a few seconds.
* Each operating point makes a plot of its own, so the bounds are carried
* in variables, and a level never bracketed leaves the figure out.
set lower = 0
set upper = 1.2
repeat 20
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  alter vg dc = $middle
  op
  let carried = i(vload)
  if carried > 10m
    set lower = "$middle"
  else
    set upper = "$middle"
  end
end
let lower_v = $lower
let upper_v = $upper
if lower_v <= 0 | upper_v >= 1.2
  echo "pass: no gate level carries 10 mA, no figure"
  quit 1
end
let gate_10ma = (lower_v + upper_v) / 2
set gate_level = "$&gate_10ma"
alter vg dc = $gate_level

* --- Operating point -----------------------------------------------------------------
op
let ipass = i(vload)
let ipass_ma = ipass * 1e3
echo "pass_gate_v = $gate_level"
echo "pass_ipass_ma = $&ipass_ma"
let worst = 0
let spread = abs(v(xpass.xsegment1.segment_gate) - v(gate))
if spread > worst
  let worst = spread
end
let spread = abs(v(xpass.xsegment2.segment_gate) - v(gate))
if spread > worst
  let worst = spread
end
let spread = abs(v(xpass.xsegment3.segment_gate) - v(gate))
if spread > worst
  let worst = spread
end
let spread = abs(v(xpass.xsegment4.segment_gate) - v(gate))
if spread > worst
  let worst = spread
end
let spread = abs(v(xpass.xsegment5.segment_gate) - v(gate))
if spread > worst
  let worst = spread
end
let spread = abs(v(xpass.xsegment6.segment_gate) - v(gate))
if spread > worst
  let worst = spread
end
let spread = abs(v(xpass.xsegment7.segment_gate) - v(gate))
if spread > worst
  let worst = spread
end
let worst_mv = worst * 1e3
echo "pass_switch_drop_mv = $&worst_mv"
if abs(ipass - 10m) > 0.1m | worst > 1m
  echo "pass: the array is not at 10 mA with every segment closed, no figure"
  quit 1
end

* --- Gate-line capacitance -----------------------------------------------------------
* 1 MHz is under a seventieth of the 78 MHz gate pole of a switched segment,
* so the reading takes in the whole of each segment's gate.
alter vg ac = 1
ac lin 1 1meg 1meg
let cgate = -imag(i(vg)) / (2 * pi * 1meg)
if cgate > 0
  let gate_cap_pf = cgate * 1e12
  print gate_cap_pf
else
  echo "pass: gate current not capacitive, no figure"
  quit 1
end
.endc
.end
