Two-pole loop whose first stage has an inner positive-feedback loop
* ============================================================================
* rhp_pole.sp : known positive-feedback loop for the Tian measurement
* ============================================================================
* Ideal elements, test only: the loop of two_pole.sp with a negative
* conductance of 1.7 uS across r1. It stands for an inner positive-feedback
* loop of gain 1.7 around the first stage, which moves the first pole to
* 700 Hz in the right half plane and makes the loop gain at DC negative, 1/0.7
* times that of two_pole.sp in magnitude. Far above 700 Hz both loops agree.

cin    fbi1   0      1p
g1     0      n1     fbi1  0     1m
r1     n1     0      1meg
gp     n1     0      n1    0     -1.7u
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
