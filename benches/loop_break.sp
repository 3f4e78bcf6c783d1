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
xloop    vin vref range trim4 trim3 trim2 trim1 trim0 vout ready fbi fbd loop_copy
.include trim_code16.sp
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
* The plain Newton run before the stepping failed at every load and corner
* tried, and with 1000 iterations it took about a third of each operating
* point, which ngspice solves again before each ac run, so it is skipped
* (noopiter): the loop_mc run at tt took 43 s instead of 88 s, and its
* operating points and both ac runs at 1 mA and 10 mA came out the same to
* the last printed digit.
* Each ac run keeps its operating point as a plot (keepopinfo), so the decks
* write the first run's point out in place of solving it once more with op.
* At 1 mA and tt that point read the same as op to all eleven digits, and an
* operating point costs 10.5 s and 4,834 iterations there.
.nodeset v(vout)=1.2 v(fbd)=0.6
.nodeset v(xloop.gate)={vdd - vsg} v(xloop.snst)=1.2 v(xloop.tailhi)={hirange * vdd}
.options itl1=1000 noopiter klu keepopinfo

* Sequencer steps at the state of their range
* With the drawn amplifier of 1 um sensed sinks, Newton at ss_cold and 10 mA
* found the steps still in their low-range state, and the transient fallback
* left segments 1 to 7 off with VOUT at 0.79 V.
.nodeset v(xloop.xpass.close1)={hirange * vdd} v(xloop.xpass.closeb1)={(1 - hirange) * vdd} v(xloop.xpass.release1)={hirange * vdd}
.nodeset v(xloop.xpass.close2)={hirange * vdd} v(xloop.xpass.closeb2)={(1 - hirange) * vdd} v(xloop.xpass.release2)={hirange * vdd}
.nodeset v(xloop.xpass.close3)={hirange * vdd} v(xloop.xpass.closeb3)={(1 - hirange) * vdd} v(xloop.xpass.release3)={hirange * vdd}
.nodeset v(xloop.xpass.close4)={hirange * vdd} v(xloop.xpass.closeb4)={(1 - hirange) * vdd} v(xloop.xpass.release4)={hirange * vdd}
.nodeset v(xloop.xpass.close5)={hirange * vdd} v(xloop.xpass.closeb5)={(1 - hirange) * vdd} v(xloop.xpass.release5)={hirange * vdd}
.nodeset v(xloop.xpass.close6)={hirange * vdd} v(xloop.xpass.closeb6)={(1 - hirange) * vdd} v(xloop.xpass.release6)={hirange * vdd}
.nodeset v(xloop.xpass.close7)={hirange * vdd} v(xloop.xpass.closeb7)={(1 - hirange) * vdd} v(xloop.xpass.release7)={hirange * vdd}
