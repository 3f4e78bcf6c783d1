Chevlo bias start-up from an input ramp, outputs into their next stages' diodes
* ============================================================================
* bias.sp : bias start-up time and settled output currents
* ============================================================================
* Each output sinks from its next stage's input diode. bias_start_us counts from the
* start of the ramp to the later of IEA entering 3 % of its value at the end
* of the run and READY's last rise through half the input. ready_early_us is
* the longest time READY stays above half the input before IEA first reaches
* half its value at the end of the run, so that a start of the trim register
* before the core runs shows.

.param tramp = 1u
.param tstop = 60u

* --- Supply ramp ------------------------------------------------------------------------
vsup   vsup   0      pwl(0 0 {tramp} {vdd})
rsup   vsup   vin    0.5

* --- Next stages' input diodes, each behind its meter -----------------------------------
.include bias_loads.sp
xloads vin    pea    pbst   pseq   bias_loads
vmea   pea    iea    0
vmbst  pbst   ibst   0
vmseq  pseq   iseq   0
cready ready  0      5f

.include ../ip/chevlo_bias.sp
xdut   vin 0 iea ibst iseq ready chevlo_bias

.csparam tend = {tstop}

* Gear integration: with the trapezoidal rule the meter sources read IEA up
* to 27 % low at 60 us, with every node voltage settled.
.options klu method=gear

.control
set num_threads=1
save v(vin) v(ready) i(vmea) i(vmbst) i(vmseq)

* The 10 ns print step is also the step limit. It holds the start time
* within 0.3 % of a run at 2 ns, where 50 ns reads it 3 % early.
tran 10n $&tend 0 uic

* A failed meas keeps the value held before it, so every measure starts
* from a sentinel and is checked.
let last = length(time) - 1
let finished = time[last] ge tend * 0.999
let tcheck = tend - 10u
let iea_end = i(vmea)[last]
let ibst_end = i(vmbst)[last]
let iseq_end = i(vmseq)[last]

* Each output is settled when it moved by less than 0.3 % over the last 10 us,
* and the core runs when IEA ends within a factor of two of its 0.5 uA.
let iea_before = -1
let ibst_before = -1
let iseq_before = -1
meas tran iea_before find i(vmea) at=$&tcheck
meas tran ibst_before find i(vmbst) at=$&tcheck
meas tran iseq_before find i(vmseq) at=$&tcheck
let settled = finished and iea_end gt 250n and iea_end lt 1u and ibst_end gt 10n and iseq_end gt 10n
let settled = settled and abs(iea_before - iea_end) lt 0.003 * iea_end
let settled = settled and abs(ibst_before - ibst_end) lt 0.003 * ibst_end
let settled = settled and abs(iseq_before - iseq_end) lt 0.003 * iseq_end

* IEA enters the band for the last time and READY rises for the last time.
let scale = iea_end
if scale le 10n
  let scale = 1
end
let band = abs(i(vmea) - iea_end) / scale
let tiea = -1
meas tran tiea when band=0.03 fall=last
let half = v(vin)[last] / 2
let tready = -1
meas tran tready when v(ready)=$&half rise=last
let high = v(ready)[last] gt 0.9 * v(vin)[last]

if settled and tiea gt 0 and tready gt 0 and high
  let start = 1e6 * tiea
  if tready gt tiea
    let start = 1e6 * tready
  end
  echo "bias_start_us = $&start"
else
  echo "bias: no settled outputs from a running core, or READY did not rise, no start-up figure"
end
* READY's longest pulse above half the input before IEA reaches half its
* value, with each edge interpolated between the points around it
let ihalf = iea_end / 2
let thalf = -1
if iea_end gt 10n
  meas tran thalf when i(vmea)=$&ihalf rise=1
end
let above = v(ready) - v(vin) / 2
let longest = 0
let since = -1
let k = 1
while thalf gt 0 and k le last
  let t0 = time[k - 1]
  let t1 = time[k]
  let d0 = above[k - 1]
  let d1 = above[k]
  if t0 ge thalf
    break
  end
  if d0 le 0 and d1 gt 0
    let since = t0 + (t1 - t0) * d0 / (d0 - d1)
  end
  if since ge 0
    let upto = t1
    if d1 le 0
      let upto = t0 + (t1 - t0) * d0 / (d0 - d1)
    end
    if upto gt thalf
      let upto = thalf
    end
    if upto - since gt longest
      let longest = upto - since
    end
    if d1 le 0
      let since = -1
    end
  end
  let k = k + 1
end
if finished and thalf gt 0
  let early = 1e6 * longest
  echo "ready_early_us = $&early"
else
  echo "bias: IEA never reached half its value, no READY figure"
end

if settled
  let iea_na = 1e9 * iea_end
  let ibst_na = 1e9 * ibst_end
  let iseq_na = 1e9 * iseq_end
  echo "iea_na = $&iea_na"
  echo "ibst_na = $&ibst_na"
  echo "iseq_na = $&iseq_na"
else
  echo "bias: no settled outputs from a running core, no current figures"
end
.endc
.end
