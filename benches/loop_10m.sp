Chevlo loop gain, high range, 10 mA
* ============================================================================
* loop_10m.sp : one load of the loop bench, one regulator
* ============================================================================

vsup     vsup      0         {vdd}
vref0    vref0     0         0.6
rsup     vsup      vin       0.5
rref     vref0     vref      1k
vrng     rng       0         {vdd}
rrng     rng       range     1k
cload    vout      0         200p
bload    vout      0         i = 10m * (1 + tanh((v(vout) - 0.6) / 0.05)) / 2
xloop    vin vref range vout fbi fbd                               loop_copy
vinj     fbi       fbd       dc 0 ac 1
iinj     0         fbd       dc 0 ac 0

.include loop_copy.sp
.nodeset v(vout)=1.2 v(fbd)=0.6

* The load is the lane's current source, whose compliance ends below 0.6 V.
* At 1.2 V it draws its full current with no conductance, and an operating
* point search that strays cannot pull VOUT tens of volts below ground, as
* an ideal source did in one sized trial at ss_cold.
* Sized trials at ss_cold fell back to a transient operating point from the
* default start. A guess of the gate line one pass-device Vsg below the input,
* the tail near 1.2 V and the tail select at its level let source stepping
* converge, and more iterations a stepping point help too.
.nodeset v(xloop.gate)={vdd-1.1} v(xloop.snst)=1.2 v(xloop.tailhi)={vdd}
.options itl1=1000

.control
set num_threads=1
op
wrdata loop_op.txt v(vout) v(fbd) v(fbi)
ac dec 20 100 1g
wrdata loop_v_high_10m.txt v(fbd) v(fbi)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 1g
wrdata loop_i_high_10m.txt i(vinj)
.endc
.end
