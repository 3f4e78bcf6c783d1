Chevlo RANGE reversed in mid-sequence, both ways, at one load of the overlap
* ============================================================================
* range_turn.sp : RANGE reversed while the segments switch
* ============================================================================

.param load = 1m

* --- Timing ------------------------------------------------------------------------
* The sequence's pace differs by 2.2 times over the corners, so a first run to
* the end of one complete rise times its step T, and the turns are set from it.
* Three rising sequences are then turned back 0.99 T, 4.9 T and 6.2 T after
* RANGE rises, one rise runs to its end, and three falling sequences are
* turned back as late after RANGE falls. The turns fall as segment 1's switch
* closes (or segment 7's has just opened), inside the fifth switch's
* break-before-make gap, and just after the sixth switch. Each case opens with
* a window of twindow in which the output's level is read, and its excursion
* is read from its first edge until trange after its second. A turn at 2.5 T,
* halfway through a ramp, never read more than 0.1 mV over the worst of the
* other turns in any run of the sign-off with every block extracted, and was
* dropped for run time.
* The step limit is 10 ns. With every block extracted at ss_cold and 1 mA,
* 100 ns read the turn at 0.99 T after RANGE fell, where segment 7 opens and
* closes again within 0.5 us, as 2.8 mV against 52.0 mV, and 30 ns read the
* rising turns as 45.6 mV against 30.7 mV at 3 ns. 10 ns came within 2.2 mV
* of 3 ns in every case at a fraction of its run time. The timing run keeps
* the same limit, because T read at 100 ns is 0.8 % short at tt and moves
* each turn by as much as 70 ns against the switches' edges.
.param tcap    = 10n
.param trange  = 20u
.param tsettle = 4u
.param twindow = 4u
.param tquiet  = {tsettle + twindow}
.param tturn1  = {trange}
.param tturn2  = {trange}
.param tturn3  = {trange}
.param tlag    = 100n

* Start-up at 50 uA and 1 mA settles to 0.02 mV by 25 us at every corner
* (sign-off run of d421bd8), so the first level window opens at 30 us. Each
* microsecond costs 100 steps of 10 ns in both runs.
.param tfirst = 30u
.param tup1   = {tfirst + twindow}
.param tup2   = {tup1 + tturn1 + trange + tquiet}
.param tup3   = {tup2 + tturn2 + trange + tquiet}
.param tfull  = {tup3 + tturn3 + trange + tquiet}
.param tdown1 = {tfull + trange + tquiet}
.param tdown2 = {tdown1 + tturn1 + trange + tquiet}
.param tdown3 = {tdown2 + tturn2 + trange + tquiet}

* --- Supply and reference ---------------------------------------------------------
vsup   vsup   0      pwl(0 0 10u {vdd})
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k

* --- RANGE, CMOS at input level, 10 ns edges ------------------------------------------
vrng   rng0   0      pwl(0 0
+                        {tup1}          0      {tup1+10n}          {vdd}
+                        {tup1+tturn1}   {vdd}  {tup1+tturn1+10n}   0
+                        {tup2}          0      {tup2+10n}          {vdd}
+                        {tup2+tturn2}   {vdd}  {tup2+tturn2+10n}   0
+                        {tup3}          0      {tup3+10n}          {vdd}
+                        {tup3+tturn3}   {vdd}  {tup3+tturn3+10n}   0
+                        {tfull}         0      {tfull+10n}         {vdd}
+                        {tdown1}        {vdd}  {tdown1+10n}        0
+                        {tdown1+tturn1} 0      {tdown1+tturn1+10n} {vdd}
+                        {tdown2}        {vdd}  {tdown2+10n}        0
+                        {tdown2+tturn2} 0      {tdown2+tturn2+10n} {vdd}
+                        {tdown3}        {vdd}  {tdown3+10n}        0
+                        {tdown3+tturn3} 0      {tdown3+tturn3+10n} {vdd})
rrng   rng0   range  1k

* --- Load: 200 pF and a current source, ramped in with the input ----------------------
cload  vout   0      200p
iload  vout   0      pwl(0 0 10u {load})

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

.csparam tcap    = {tcap}
.csparam trange  = {trange}
.csparam tquiet  = {tquiet}
.csparam twindow = {twindow}
.csparam tlag    = {tlag}
.csparam tfirst  = {tfirst}
.csparam tup1    = {tup1}
.csparam vhalf   = {vdd / 2}
.csparam vclosed = {vdd / 10}
.csparam vtailon = {vdd * 9 / 10}

.options klu

.control
set num_threads=1

save v(vout) v(range) v(xdut.tailhi)
save v(xdut.xpass.close1) v(xdut.xpass.close2) v(xdut.xpass.close3) v(xdut.xpass.close4)
save v(xdut.xpass.close5) v(xdut.xpass.close6) v(xdut.xpass.close7)

* --- Step time, from one complete rise ------------------------------------------------
* Vectors made here belong to this run's plot, so what the next run needs is
* carried over in variables.
let probe = tup1 + trange
let risen = -1
let closed7 = -1
tran 20n $&probe 0 $&tcap
meas tran risen when v(range)=$&vhalf rise=1 td=$&tfirst
meas tran closed7 when v(xdut.xpass.close7)=$&vhalf rise=1 td=$&tfirst
set timed = 0
if risen gt 0 and closed7 gt risen
  set timed = 1
  let pace = (closed7 - risen) / 7
  let turn1 = 0.99 * pace
  let turn2 = 4.9 * pace
  let turn3 = 6.2 * pace
  set pace = "$&pace"
  set turn1 = "$&turn1"
  set turn2 = "$&turn2"
  set turn3 = "$&turn3"
else
  echo "range_turn: the timing run's rise did not complete, no figure"
end

* --- Turned sequences -------------------------------------------------------------------
if $timed
  alterparam tturn1 = $turn1
  alterparam tturn2 = $turn2
  alterparam tturn3 = $turn3
  reset
  compose turns values $turn1 $turn2 $turn3
  let tend = tup1 + 2 * (turns[0] + turns[1] + turns[2]) + 7 * trange + 6 * tquiet
  tran 20n $&tend 0 $&tcap
  wrdata range_turn_wave.txt v(vout) v(range) v(xdut.tailhi) v(xdut.xpass.close1) v(xdut.xpass.close2)
+ v(xdut.xpass.close3) v(xdut.xpass.close4) v(xdut.xpass.close5) v(xdut.xpass.close6) v(xdut.xpass.close7)
end

* --- Cases ----------------------------------------------------------------------------
* Cases 0 to 2 start low and end on a fall, when the tail is released. Cases 3
* to 5 start high and end on a rise, when segment 7 closes. A failed meas
* keeps the value held before it, so each one starts from -1 and all are
* checked.
let measured = 0
if $timed
  let pace = $pace
  compose turns values $turn1 $turn2 $turn3 $turn1 $turn2 $turn3
  let tend = tup1 + 2 * (turns[0] + turns[1] + turns[2]) + 7 * trange + 6 * tquiet
  let measured = time[length(time) - 1] ge tend - 1n
  let ranges = vector(7)
  let falls = vector(6)
  let swings = vector(6)
  let ends = vector(6)
  let first = tup1
  let case = 0
  while case lt 6
    let turn = turns[case]
    let second = first + turn
    let before = first - twindow
    let after = second + trange
    let search = second - 50n
    let level = -1
    let low = -1
    let high = -1
    let edge = -1
    let done = -1
    meas tran level avg v(vout) from=$&before to=$&first
    meas tran low min v(vout) from=$&first to=$&after
    meas tran high max v(vout) from=$&first to=$&after
    if case lt 3
      let ranges[case] = first
      let falls[case] = second
      meas tran edge when v(range)=$&vhalf fall=1 td=$&search
      meas tran done when v(xdut.tailhi)=$&vhalf fall=last from=$&search to=$&after
    else
      let ranges[case + 1] = second
      let falls[case] = first
      meas tran edge when v(range)=$&vhalf rise=1 td=$&search
      meas tran done when v(xdut.xpass.close7)=$&vhalf rise=last from=$&search to=$&after
    end
    if level gt 0 and low gt 0 and high gt 0 and edge gt 0 and done gt edge
      let swings[case] = 1000 * max(high - level, level - low)
      let ends[case] = 1e6 * (done - edge)
      let turned = 1e6 * turn
      let swing = swings[case]
      let finish = ends[case]
      echo "range_turn: case $&case turned $&turned us after its first edge: level $&level V, excursion $&swing mV, end $&finish us after the last edge"
    else
      let measured = 0
      echo "range_turn: case $&case not measured: level $&level, low $&low, high $&high, edge $&edge, end $&done"
    end
    let first = after + tquiet
    if case eq 2
      let ranges[3] = first
      let first = first + trange + tquiet
    end
    let case = case + 1
  end
end

* --- Tail and switches against RANGE ----------------------------------------------------
* A segment counts as closed from a tenth of the input on its switch's CLOSE,
* and the tail as held only above nine tenths on TAILHI. A TAILHI rise, or a
* switch's edge, counts as RANGE's when it comes within tlag of a RANGE edge.
* A switch that closes while RANGE is low or opens while it is high, later
* than that, has been switched against RANGE.
if measured
  let points = length(time)
  let later = time[1, points - 1]
  let interval = later - time[0, points - 2]
  let closed = time lt 0
  foreach segment 1 2 3 4 5 6 7
    let closed = closed or v(xdut.xpass.close$segment) gt vclosed
  end
  let bare = closed and v(xdut.tailhi) lt vtailon and time ge tfirst
  let bare_ns = 1e9 * mean(interval * (bare[1, points - 1] + bare[0, points - 2]) / 2) * (points - 1)

  let ranged = later lt 0
  let edge = 0
  while edge lt 7
    let ranged = ranged or (later ge ranges[edge] and later le ranges[edge] + tlag)
    let edge = edge + 1
  end
  let dropped = later lt 0
  let edge = 0
  while edge lt 6
    let dropped = dropped or (later ge falls[edge] and later le falls[edge] + tlag)
    let edge = edge + 1
  end
  let tail = v(xdut.tailhi) gt vhalf
  let rises = tail[1, points - 1] gt tail[0, points - 2]
  let pulses = mean(rises and not ranged and later ge tfirst) * (points - 1)

  let pin = v(range)
  let rangelow = pin[1, points - 1] lt vhalf
  let against = 0
  foreach segment 1 2 3 4 5 6 7
    let switch = v(xdut.xpass.close$segment) gt vhalf
    let closing = switch[1, points - 1] gt switch[0, points - 2]
    let opening = switch[0, points - 2] gt switch[1, points - 1]
    let against = against + mean(closing and rangelow and not dropped and later ge tfirst) * (points - 1)
    let against = against + mean(opening and not rangelow and not ranged and later ge tfirst) * (points - 1)
  end
end

* --- Figures ---------------------------------------------------------------------------
if measured
  let excursion = vecmax(swings)
  let latest = vecmax(ends)
  let step_us = 1e6 * pace
  echo "turn_step_us = $&step_us"
  echo "turn_excursion_mv = $&excursion"
  echo "turn_end_us = $&latest"
  echo "turn_tail_ns = $&bare_ns"
  echo "turn_tail_pulses = $&pulses"
  echo "turn_switch_against = $&against"
else
  echo "range_turn: a case was not measured, no figure"
end

.endc
.end
