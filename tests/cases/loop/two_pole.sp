Two-pole loop with a capacitive input, for the loop-gain measurement
* ============================================================================
* two_pole.sp : known loop for the Tian measurement
* ============================================================================
* Ideal elements, test only. The forward input is 1 pF and the return side
* has 100 kOhm of source impedance, so Zs/Zl is about 0.6 at the crossover.
* gm1 R1 = 1000 with its pole at 1 kHz, unity second stage with its pole at
* 3 MHz. The loop is wired as the loop bench wires copy 1, and both runs
* write the files that loop_pm.py reads for copy 1.

cin    fbi1   0      1p
g1     0      n1     fbi1  0     1m
r1     n1     0      1meg
c1     n1     0      159.155p
g2     out    0      n1    0     1m
r2     out    0      1k
c2     out    0      53.0516p
rs     out    fbd1   100k
vinj1  fbi1   fbd1   dc 0 ac 1
iinj1  0      fbd1   dc 0 ac 0

.control
set num_threads=1
ac dec 40 10m 1g
wrdata loop_v_1.txt v(fbd1) v(fbi1)
alter vinj1 acmag = 0
alter iinj1 acmag = 1
ac dec 40 10m 1g
wrdata loop_i_1.txt i(vinj1)
.endc
.end
