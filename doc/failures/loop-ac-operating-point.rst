===================================================
Loop bench read an unconverged operating point
===================================================

Symptom
=======

With gmin stepping switched off to save time, the loop bench at ff_hot
stopped with a loop gain below unity at 10 Hz for the 5 uA copy, although the
operating point written out before the AC runs was regulating (sign-off run
on a fresh clone).

Cause
=====

Every AC run in ngspice solves its own operating point. For the two AC runs
source stepping failed, ngspice printed a warning and went on from an
unconverged state, in which the voltage injection saw a loop gain of -1574.
The operating-point check of the bench only covered its first .op.

Fix
===

The loop bench keeps ngspice's default stepping, under which all three
operating points converge at every corner. loop_pm.py now refuses a log with
a failed source stepping, an iteration limit or no convergence. A check on
the sign of the loop gain at 10 Hz was tried as well and dropped, because at
10 mA the load-tracking path puts a pole and a zero between 10 Hz and 100 Hz,
so a good run also starts near -180 degrees there. The psr bench,
which also solves a second operating point for its AC run, gets the same log
check through oplog.py.
