Chevlo load step, 50 uA to 10 mA in 100 ns, high range
* ============================================================================
* step.sp : load-step undershoot with and without the booster
* ============================================================================
* Two copies run side by side. xdut is the top cell. The second copy is the
* same five blocks wired as the top cell wires them, except that the booster
* senses a quiet node, which gives the diagnostic figure undershoot_noboost_mv.

* --- Supplies and reference ----------------------------------------------------------
vsup   vsup   0      pwl(0 0 10u {vdd})
rsup   vsup   vin    0.5
vsupb  vsupb  0      pwl(0 0 10u {vdd})
rsupb  vsupb  vinb   0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
rrefb  vref0  vrefb  1k

* --- RANGE high from the start ---------------------------------------------------------
vrng   rng0   0      pwl(0 0 10u {vdd})
rrng   rng0   range  1k
rrngb  rng0   rangeb 1k

* --- Loads: 200 pF, 50 uA then 10 mA with a 100 ns edge ----------------------------------
cload  vout   0      200p
iload  vout   0      pwl(0 0 10u 50u 100u 50u 100.1u 10m)
cloadb voutb  0      200p
iloadb voutb  0      pwl(0 0 10u 50u 100u 50u 100.1u 10m)

* --- Top cell --------------------------------------------------------------------------
.include ../ip/chevlo.sp
xdut   vin 0 vref range vout chevlo

* --- Same blocks, booster quiet ------------------------------------------------------------
xbias  vinb 0 ieab ibstb iseqb                                  chevlo_bias
xea    vinb 0 vrefb fbb gateb ieab tailhib snstb snsfb          chevlo_ea
xcomp  vinb 0 voutb 0 gateb ibstb                               chevlo_comp
xpass  vinb 0 gateb voutb rangeb iseqb snstb snsfb tailhib      chevlo_pass
xdiv   voutb fbb 0                                              chevlo_div
cwgate gateb 0 0.3p
cwfb   fbb   0 20f
cwout  voutb 0 0.5p

.control
set num_threads=1
save v(vout) v(voutb)
tran 1n 104u 0 5n

meas tran vpre  avg v(vout)  from=90u to=100u
meas tran vlow  min v(vout)  from=100u to=104u
meas tran vpreb avg v(voutb) from=90u to=100u
meas tran vlowb min v(voutb) from=100u to=104u
let under  = 1000 * (vpre - vlow)
let underb = 1000 * (vpreb - vlowb)
echo "undershoot_mv = $&under"
echo "undershoot_noboost_mv = $&underb"
.endc
.end
