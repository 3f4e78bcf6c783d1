Chevlo pass array hot leakage
* ============================================================================
* leak.sp : pass array leakage with its gates at the input
* ============================================================================

* --- Supply and controls -----------------------------------------------------
vsup     vsrc     0        {vdd}
rsup     vsrc     vin      0.5
rgate    vsrc     gate     10k
vrange   rsrc     0        0
rrange   rsrc     range    1k
iseq     iseq     0        0.1u

* --- Output and sense holds --------------------------------------------------
vout     vhold    0        1.2
rout     vhold    vout     1
vsnst    thold    0        1.1
rsnst    thold    snst     1
vsnsf    fhold    0        0.6
rsnsf    fhold    snsf     1
ctail    tailhi   0        20f

xpass    vin 0 gate vout range iseq snst snsf tailhi chevlo_pass

.options klu

.control
set num_threads=1
save i(vout) i(vsnst) i(vsnsf)
tran 50n 20u

* A failed meas keeps the value held before it, so the sentinel of -1 A
* marks a failure. A run cut short would average an empty window, so the
* end time is checked too. Either way the figure is left out.
let iarray = i(vout) + i(vsnst) + i(vsnsf)
let tend = time[length(time) - 1]
let ileak = -1
meas tran ileak avg iarray from=10u to=20u
if ileak > -0.5 & tend > 19.9u
  let ileak_na = ileak * 1e9
  print ileak_na
else
  echo "leak: average of the array current failed"
end
.endc

.end
