* ============================================================================
* loop_break.sp : one regulator with its loop broken at FB
* ============================================================================
* A deck sets iload (the load), hirange (0 low range, 1 high range) and vsg
* (the pass device's Vsg of the starting guess) before it includes this file.

vsup     vsup      0         {vdd}
vref0    vref0     0         0.6
rsup     vsup      vin       0.5
rref     vref0     vref      1k
vrng     rng       0         {hirange * vdd}
rrng     rng       range     1k
cload    vout      0         200p
bload    vout      0         i = {iload} * (1 + tanh((v(vout) - 0.6) / 0.05)) / 2

* --- The five blocks as the top cell wires them, loop open at FBI/FBD --------------
.include loop_copy.sp
xloop    vin vref range vout fbi fbd                               loop_copy
vinj     fbi       fbd       dc 0 ac 1
iinj     0         fbd       dc 0 ac 0

* The load is the lane's current source, whose compliance ends below 0.6 V.
* At 1.2 V it draws its full current with no conductance, and an operating
* point search that strays cannot pull VOUT tens of volts below ground, as
* an ideal source did in one sized trial at ss_cold.
* Sized trials at ss_cold fell back to a transient operating point from the
* default start. A guess of the gate line one pass-device Vsg below the input,
* the tail near 1.2 V and the tail select at its level let source stepping
* converge, and more iterations a stepping point help too.
.nodeset v(vout)=1.2 v(fbd)=0.6
.nodeset v(xloop.gate)={vdd - vsg} v(xloop.snst)=1.2 v(xloop.tailhi)={hirange * vdd}
.options itl1=1000
