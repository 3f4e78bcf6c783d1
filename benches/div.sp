Chevlo divider alone, leakage into FB and ratio against frequency at codes 0, 16 and 31
* ============================================================================
* div.sp : tap-switch leakage into FB and the speed-up ratio
* ============================================================================
* FB carries no DC current but the leakage of the switches and junctions
* on it, so the selected tap and FB differ by that current times the path.
* A second operating point with 1 nA pushed into FB gives the path's
* resistance. The ac run gives FB/VOUT up to the loop crossover, which
* the speed-up capacitor holds near its DC value at every code.

.param code  = 16
.param itest = 0

vsup     vsup      0         {vdd}
rsup     vsup      vin       0.5
vout     vout      0         dc 1.2 ac 1

* TRIM through 1 kOhm at the input's level
vtrim4   t4        0         {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3   t3        0         {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2   t2        0         {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1   t1        0         {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0   t0        0         {vdd * (code - 2 * floor(code / 2))}
rtrim4   t4        trim4     1k
rtrim3   t3        trim3     1k
rtrim2   t2        trim2     1k
rtrim1   t1        trim1     1k
rtrim0   t0        trim0     1k

xdiv     vin 0 vout fb trim4 trim3 trim2 trim1 trim0 chevlo_div

* The amplifier's input gate, and the top cell's routing on FB from its extraction
cgate    fb        0         1p
cwfb     fb        0         53f
itest    0         fb        {itest}

* Leakage of pA across a 30 kOhm path is tens of nV, so the tolerances are
* set well below it.
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 klu

.control
set num_threads=1

* Worst figures are kept as variables, because every analysis opens a new
* plot and the vectors of the last one are out of reach.
set worst_leak = 0
set worst_dev = 0
set worst_phase = 0
foreach c 0 16 31
  alterparam code = $c
  alterparam itest = 0
  reset
  op
  let offset = v(xdiv.tap$c) - v(fb)
  set offset = $&offset
  alterparam itest = 1n
  reset
  op
  let path = (v(fb) - v(xdiv.tap$c) + $offset) / 1e-9
  let leak = -1e9 * $offset / path
  echo "leak code = $c offset_v = $offset path_ohm = $&path leak_na = $&leak"
  let size = abs(leak)
  if size > $worst_leak
    set worst_leak = "$&size"
  end

  alterparam itest = 0
  reset
  ac dec 20 1k 100meg
  let ratio = mag(v(fb))
  let lag = 180 / pi * cph(v(fb))
  meas ac dc_ratio find ratio at=1k
  meas ac hf_ratio find ratio at=10meg
  let band = frequency le 10.001meg
  let dev = 100 * vecmax(abs(ratio / dc_ratio - 1) * band)
  let phase = vecmax(abs(lag) * band)
  echo "ratio code = $c dc = $&dc_ratio at10m = $&hf_ratio dev_pct = $&dev phase_deg = $&phase"
  if dev > $worst_dev
    set worst_dev = "$&dev"
  end
  if phase > $worst_phase
    set worst_phase = "$&phase"
  end
end
echo "fb_leak_na = $worst_leak"
echo "ratio_dev_pct = $worst_dev"
echo "ratio_phase_deg = $worst_phase"
.endc
.end
