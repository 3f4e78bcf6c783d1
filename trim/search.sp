Chevlo trim search, both ranges' end loads and a sweep of every code
* ============================================================================
* search.sp : trim at 27 C, then the held code at the corner
* ============================================================================
* trim/search.py puts the corner's header and the cells' netlist after the
* title line and writes the corner's supply where the deck says vcorner.
* The first run, at 27 C and 1.8 V, reads VOUT at code 16 at the four end
* loads and picks the code that centres them on 1.2 V. The second run, at
* the corner's temperature and supply, holds that code at the same four
* loads and then steps through every code at 10 mA.

* --- Timing ------------------------------------------------------------------------
* As in the dc bench, start-up settles to 0.5 mV within 30 us of the end of
* the 10 us input ramp, a load edge of tedge settles in tsettle, and the range
* sequence ends within trange. Windows of 3 us hold a settled average.
.param trange   = 20u
.param tsettle  = 4u
.param tedge    = 1u
.param twindow  = 3u
.param tfirst   = 40u
.param tlow1m   = {tfirst + twindow}
.param tup      = {tlow1m + tedge + tsettle + twindow}
.param thigh10m = {tup + trange}
.param thigh50u = {thigh10m + tedge + tsettle + twindow}
.param tsweep10m = {thigh50u + tedge + tsettle + twindow}
.param tsweep   = {tsweep10m + tedge + tsettle}
* One code every 2 us: a code change moves the tap tree's charge onto FB, and
* with the divider extracted VOUT had not settled 1 us after the change of
* all five bits at code 16 (steps of 1.33 mV and 3.41 mV around it at ss_hot).
.param tcode    = 2u
.param ttrim    = {tsweep10m}
.param tend     = {tsweep + 32 * tcode}

* held code, 16 until the first run has found one
.param b4 = 1
.param b3 = 0
.param b2 = 0
.param b1 = 0
.param b0 = 0

* --- Supply, reference and RANGE -----------------------------------------------------
vsup     vsup      0         pwl(0 0 10u {vdd})
rsup     vsup      vin       0.5
vref0    vref0     0         0.6
rref     vref0     vref      1k
vrng     rng       0         pwl(0 0 {tup} 0 {tup + 10n} {vdd})
rrng     rng       range     1k

* --- TRIM ------------------------------------------------------------------------------
* Each bit holds the code with the supply until the load returns to 10 mA,
* where the code drops to 0 and settles with the load. From tsweep the bits
* count to 31, one code every tcode, bit k a square wave of period
* 2^(k+1) tcode.
vhold4   hold4     0         pwl(0 0 10u {b4 * vdd} {tsweep10m} {b4 * vdd} {tsweep10m + 10n} 0)
vhold3   hold3     0         pwl(0 0 10u {b3 * vdd} {tsweep10m} {b3 * vdd} {tsweep10m + 10n} 0)
vhold2   hold2     0         pwl(0 0 10u {b2 * vdd} {tsweep10m} {b2 * vdd} {tsweep10m + 10n} 0)
vhold1   hold1     0         pwl(0 0 10u {b1 * vdd} {tsweep10m} {b1 * vdd} {tsweep10m + 10n} 0)
vhold0   hold0     0         pwl(0 0 10u {b0 * vdd} {tsweep10m} {b0 * vdd} {tsweep10m + 10n} 0)
vcount4  t4        hold4     pulse(0 {vdd} {tsweep + 16 * tcode} 10n 10n {16 * tcode - 10n} {32 * tcode})
vcount3  t3        hold3     pulse(0 {vdd} {tsweep +  8 * tcode} 10n 10n { 8 * tcode - 10n} {16 * tcode})
vcount2  t2        hold2     pulse(0 {vdd} {tsweep +  4 * tcode} 10n 10n { 4 * tcode - 10n} { 8 * tcode})
vcount1  t1        hold1     pulse(0 {vdd} {tsweep +  2 * tcode} 10n 10n { 2 * tcode - 10n} { 4 * tcode})
vcount0  t0        hold0     pulse(0 {vdd} {tsweep +  1 * tcode} 10n 10n { 1 * tcode - 10n} { 2 * tcode})
rtrim4   t4        trim4     1k
rtrim3   t3        trim3     1k
rtrim2   t2        trim2     1k
rtrim1   t1        trim1     1k
rtrim0   t0        trim0     1k
cready   ready     0         5f

* --- Load ----------------------------------------------------------------------------
cload    vout      0         200p
iload    vout      0         pwl(0 0 10u 5u
+                                {tlow1m}    5u  {tlow1m + tedge}    1m
+                                {thigh10m}  1m  {thigh10m + tedge}  10m
+                                {thigh50u}  10m {thigh50u + tedge}  50u
+                                {tsweep10m} 50u {tsweep10m + tedge} 10m)

.include ../ip/chevlo.sp
xdut     vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo

.csparam tlow1m   = {tlow1m}
.csparam tup      = {tup}
.csparam thigh10m = {thigh10m}
.csparam thigh50u = {thigh50u}
.csparam tsweep10m = {tsweep10m}
.csparam tsweep   = {tsweep}
.csparam tcode    = {tcode}
.csparam ttrim    = {ttrim}
.csparam tend     = {tend}
.csparam after    = {tedge + tsettle}
.csparam twindow  = {twindow}

.options klu

.control
set num_threads=1
save v(vout)

* --- Windows ------------------------------------------------------------------------
*   window  range  load
*   1       low    5 uA
*   2       low    1 mA
*   3       high   10 mA
*   4       high   50 uA
let from1 = tlow1m - twindow
let from2 = tlow1m + after
let from3 = thigh10m + after
let from4 = thigh50u + after

* --- Trim at 27 C and 1.8 V -----------------------------------------------------------
* A failed meas keeps the value held before it, so each starts from -1.
alterparam vdd = 1.8
reset
option temp = 27
tran 20n $&ttrim 0 100n
foreach name w1 w2 w3 w4
  let $name = -1
end
meas tran w1 avg v(vout) from=$&from1 to=$&tlow1m
meas tran w2 avg v(vout) from=$&from2 to=$&tup
meas tran w3 avg v(vout) from=$&from3 to=$&thigh50u
meas tran w4 avg v(vout) from=$&from4 to=$&tsweep10m
echo "trim16 low_5u = $&w1 low_1m = $&w2 high_10m = $&w3 high_50u = $&w4"

* The code that centres the four loads, from the unit ratio of the divider's
* drawn sizes at 27 C (a trim unit over the six 25 kOhm units below tapbase).
let unit = 0.0020925
let highest = w1
let lowest = w1
foreach name w2 w3 w4
  if $name > highest
    let highest = $name
  end
  if $name < lowest
    let lowest = $name
  end
end
let centre = (highest + lowest) / 2
let found = floor(32.5 - ((1 + 16 * unit) * centre / 1.2 - 1) / unit)
if found < 0
  let found = 0
end
if found > 31
  let found = 31
end
echo "trim code = $&found"
let bit4 = floor(found / 16) - 2 * floor(found / 32)
let bit3 = floor(found / 8) - 2 * floor(found / 16)
let bit2 = floor(found / 4) - 2 * floor(found / 8)
let bit1 = floor(found / 2) - 2 * floor(found / 4)
let bit0 = found - 2 * floor(found / 2)

* --- The held code at the corner --------------------------------------------------------
alterparam vdd = vcorner
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
reset
tran 20n $&tend 0 100n
foreach name w1 w2 w3 w4
  let $name = -1
end
meas tran w1 avg v(vout) from=$&from1 to=$&tlow1m
meas tran w2 avg v(vout) from=$&from2 to=$&tup
meas tran w3 avg v(vout) from=$&from3 to=$&thigh50u
meas tran w4 avg v(vout) from=$&from4 to=$&tsweep10m
echo "held low_5u = $&w1 low_1m = $&w2 high_10m = $&w3 high_50u = $&w4"

* Each code's level is the average over the last quarter of its window.
let code = 0
while code < 32
  let level = -1
  let stop = tsweep + (code + 1) * tcode
  let start = stop - tcode / 4
  meas tran level avg v(vout) from=$&start to=$&stop
  echo "sweep code = $&code vout = $&level"
  let code = code + 1
end
.endc
.end
