Chevlo loop gain by Tian's method at four loads
* ============================================================================
* loop.sp : loop gain and phase margin, four loads
* ============================================================================
* Each copy is the five blocks wired as the top cell wires them, with the loop
* broken between the divider tap (fbd) and the amplifier input (fbi). The
* break holds a series voltage source and a shunt current source into fbd.
* Run 1 drives the voltage source, run 2 the current source, and
* loop_pm.py combines the two into the loop gain. Both inputs of the amplifier
* are capacitive near 10 MHz, so a voltage injection alone would read high.
* Each analysis solves its own operating point. The first is written out and
* checked, and loop_pm.py refuses a log in which any of them failed to
* converge.

vsup     vsup      0         {vdd}
vref0    vref0     0         0.6

* --- The five blocks as the top cell wires them, loop open at FBI/FBD --------------
.include loop_copy.sp

* --- Copy 1, low range, 5 uA ----------------------------------------------------------
rsup1    vsup      vin1      0.5
rref1    vref0     vref1     1k
vrng1    rng1      0         0
rrng1    rng1      range1    1k
cload1   vout1     0         200p
iload1   vout1     0         5u
xloop1   vin1 vref1 range1 vout1 fbi1 fbd1                             loop_copy
vinj1    fbi1      fbd1      dc 0 ac 1
iinj1    0         fbd1      dc 0 ac 0

* --- Copy 2, low range, 1 mA ----------------------------------------------------------
rsup2    vsup      vin2      0.5
rref2    vref0     vref2     1k
vrng2    rng2      0         0
rrng2    rng2      range2    1k
cload2   vout2     0         200p
iload2   vout2     0         1m
xloop2   vin2 vref2 range2 vout2 fbi2 fbd2                             loop_copy
vinj2    fbi2      fbd2      dc 0 ac 1
iinj2    0         fbd2      dc 0 ac 0

* --- Copy 3, high range, 50 uA --------------------------------------------------------
rsup3    vsup      vin3      0.5
rref3    vref0     vref3     1k
vrng3    rng3      0         {vdd}
rrng3    rng3      range3    1k
cload3   vout3     0         200p
iload3   vout3     0         50u
xloop3   vin3 vref3 range3 vout3 fbi3 fbd3                             loop_copy
vinj3    fbi3      fbd3      dc 0 ac 1
iinj3    0         fbd3      dc 0 ac 0

* --- Copy 4, high range, 10 mA --------------------------------------------------------
rsup4    vsup      vin4      0.5
rref4    vref0     vref4     1k
vrng4    rng4      0         {vdd}
rrng4    rng4      range4    1k
cload4   vout4     0         200p
iload4   vout4     0         10m
xloop4   vin4 vref4 range4 vout4 fbi4 fbd4                             loop_copy
vinj4    fbi4      fbd4      dc 0 ac 1
iinj4    0         fbd4      dc 0 ac 0

* start the operating point search near regulation
.nodeset v(vout1)=1.2 v(fbd1)=0.6 v(vout2)=1.2 v(fbd2)=0.6 v(vout3)=1.2 v(fbd3)=0.6 v(vout4)=1.2 v(fbd4)=0.6

.control
set num_threads=1
op
wrdata loop_op.txt v(vout1) v(fbd1) v(fbi1) v(vout2) v(fbd2) v(fbi2) v(vout3) v(fbd3) v(fbi3) v(vout4) v(fbd4) v(fbi4)

* run 1, voltage injection
ac dec 40 10 1g
wrdata loop_v_1.txt v(fbd1) v(fbi1)
wrdata loop_v_2.txt v(fbd2) v(fbi2)
wrdata loop_v_3.txt v(fbd3) v(fbi3)
wrdata loop_v_4.txt v(fbd4) v(fbi4)

* run 2, current injection
alter vinj1 acmag = 0
alter iinj1 acmag = 1
alter vinj2 acmag = 0
alter iinj2 acmag = 1
alter vinj3 acmag = 0
alter iinj3 acmag = 1
alter vinj4 acmag = 0
alter iinj4 acmag = 1
ac dec 40 10 1g
wrdata loop_i_1.txt i(vinj1)
wrdata loop_i_2.txt i(vinj2)
wrdata loop_i_3.txt i(vinj3)
wrdata loop_i_4.txt i(vinj4)
.endc
.end
