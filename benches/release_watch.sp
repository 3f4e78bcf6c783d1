Chevlo output after a release, 20 us, both ranges
* ============================================================================
* release_watch.sp : output after each range's release, watched for cycling
* ============================================================================
* A drive on the gate line whose gain passes C_c^2 gm_pass / (C_g C_L) at
* the light load limit-cycles there with its small-signal loop unchanged, so
* each range's load is released and VOUT is read for 20 us after. Case high
* releases 10 mA to 50 uA in 100 ns in the high range and case low 1 mA to
* 5 uA in 1 us in the low range, each after a rising step of the same size
* and a hold, from an operating point at the light load. The figures are the
* peak-to-peak of VOUT over the last 10 us and its distance from the level
* before the rising step at the end of the run.

.param hirange = 1
.param ilight  = 50u
.param iheavy  = 10m
.param tedge   = 100n
.param trise   = 3u
.param tfall   = 8u
.param tend    = 28u

* --- Supply and reference ----------------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k

* --- RANGE from the start ----------------------------------------------------------
vrng   rng0   0      {hirange * vdd}
rrng   rng0   range  1k

* --- Load ------------------------------------------------------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 {ilight} {trise} {ilight} {trise+tedge} {iheavy} {tfall} {iheavy} {tfall+tedge} {ilight})

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

.options klu

.control
set num_threads=1
save v(vout)
* case: range, light and heavy load, edge, rising edge, falling edge, end
set names = ( high low )
set ranges = ( 1 0 )
set lights = ( 50u 5u )
set heavies = ( 10m 1m )
set edges = ( 100n 1u )
set rises = ( 3u 5u )
set falls = ( 8u 26u )
set ends = ( 28u 47u )
let n = 1
while n <= 2
  set c = $names[$&n]
  set r = $ranges[$&n]
  set l = $lights[$&n]
  set h = $heavies[$&n]
  set e = $edges[$&n]
  set u = $rises[$&n]
  set f = $falls[$&n]
  set t = $ends[$&n]
  alterparam hirange = $r
  alterparam ilight = $l
  alterparam iheavy = $h
  alterparam tedge = $e
  alterparam trise = $u
  alterparam tfall = $f
  alterparam tend = $t
  reset
  tran 1n $t 0 10n
  wrdata release_watch_{$c}.txt v(vout)

* A failed meas keeps the value held before it, so every measure starts
* from a sentinel and is checked before a figure is printed.
  let tstop = time[length(time) - 1]
  let tquiet = tstop - 10u
  let tlast = tstop - 0.5u
  let tpre = 1u
  let tedgerise = $u
  let vpre = -1
  let vmax = -1
  let vmin = -1
  let vlast = -1
  meas tran vpre  avg v(vout) from=$&tpre to=$&tedgerise
  meas tran vmax  max v(vout) from=$&tquiet to=$&tstop
  meas tran vmin  min v(vout) from=$&tquiet to=$&tstop
  meas tran vlast avg v(vout) from=$&tlast to=$&tstop
  let tcase = $t
  let finished = tstop ge tcase - 1n
  if finished and vpre gt 0 and vmax gt 0 and vmin gt 0 and vlast gt 0
    let swing = 1000 * (vmax - vmin)
    let offlevel = 1000 * (vlast - vpre)
    echo "watch_{$c}_pp_mv = $&swing"
    echo "watch_{$c}_end_mv = $&offlevel"
  else
    echo "release_watch: case $c not measured, run finished $&finished"
  end
  let n = n + 1
end
.endc
.end
