Chevlo whole-circuit settled output, load and range sequence
* ============================================================================
* dc.sp : settled output, quiescent current and range glitch
* ============================================================================

* --- Supply and reference ---------------------------------------------------------
vsup   vsup   0      pwl(0 0 10u {vdd})
vimeas vsup   vsrc   0
rsup   vsrc   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k

* --- RANGE, CMOS at input level ----------------------------------------------------
vrng   rng0   0      pwl(0 0 170u 0 170.01u {vdd} 480u {vdd} 480.01u 0)
rrng   rng0   range  1k

* --- Load: 200 pF and a current source ----------------------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 0 10u 5u 100u 5u 101u 1m 250u 1m 251u 50u 340u 50u 341u 10m 400u 10m 401u 50u)

.include ../ip/chevlo.sp
xdut   vin 0 vref range vout chevlo

.control
set num_threads=1
save v(vout) i(vimeas)
tran 20n 590u 0 100n

* Measurement windows in us. Each point is settled before it is read, and
* quiescent current is the input current less the load.
*
*   window   range  load    use
*   80-100   low    5 uA    settled, iq_low
*   150-170  low    1 mA    settled
*   240-250  high   1 mA    settled after the switch up, glitch over 170-240
*   320-340  high   50 uA   settled, load_reg reference
*   380-400  high   10 mA   settled, load_reg
*   460-480  high   50 uA   settled, iq_high
*   570-590  low    50 uA   settled after the switch down, glitch over 480-570
meas tran v1 avg v(vout) from=80u  to=100u
meas tran v2 avg v(vout) from=150u to=170u
meas tran v3 avg v(vout) from=240u to=250u
meas tran v4 avg v(vout) from=320u to=340u
meas tran v5 avg v(vout) from=380u to=400u
meas tran v6 avg v(vout) from=460u to=480u
meas tran v7 avg v(vout) from=570u to=590u
meas tran lo1 min v(vout) from=80u  to=100u
meas tran lo2 min v(vout) from=150u to=170u
meas tran lo3 min v(vout) from=240u to=250u
meas tran lo4 min v(vout) from=320u to=340u
meas tran lo5 min v(vout) from=380u to=400u
meas tran lo6 min v(vout) from=460u to=480u
meas tran lo7 min v(vout) from=570u to=590u
meas tran hi1 max v(vout) from=80u  to=100u
meas tran hi2 max v(vout) from=150u to=170u
meas tran hi3 max v(vout) from=240u to=250u
meas tran hi4 max v(vout) from=320u to=340u
meas tran hi5 max v(vout) from=380u to=400u
meas tran hi6 max v(vout) from=460u to=480u
meas tran hi7 max v(vout) from=570u to=590u

* range switches
meas tran upmin min v(vout) from=170u to=240u
meas tran upmax max v(vout) from=170u to=240u
meas tran dnmin min v(vout) from=480u to=570u
meas tran dnmax max v(vout) from=480u to=570u

* input current
meas tran isup1 avg i(vimeas) from=80u  to=100u
meas tran isup6 avg i(vimeas) from=460u to=480u

let vmin = min(min(min(lo1, lo2), min(lo3, lo4)), min(min(lo5, lo6), lo7))
let vmax = max(max(max(hi1, hi2), max(hi3, hi4)), max(max(hi5, hi6), hi7))
let err = 1000 * max(abs(vmax - 1.2), abs(1.2 - vmin))
let loadreg = 1000 * abs(v5 - v4)
let gup = max(abs(upmax - v2), abs(v2 - upmin))
let gdn = max(abs(dnmax - v6), abs(v6 - dnmin))
let glitch = 1000 * max(gup, gdn)
let iqlow = 1e6 * (isup1 - 5u)
let iqhigh = 1e6 * (isup6 - 50u)

echo "vout_min_v = $&vmin"
echo "vout_max_v = $&vmax"
echo "vout_err_mv = $&err"
echo "load_reg_mv = $&loadreg"
echo "iq_low_ua = $&iqlow"
echo "iq_high_ua = $&iqhigh"
echo "glitch_mv = $&glitch"

.endc
.end
