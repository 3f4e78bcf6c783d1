Chevlo loop gain, high range, 50 uA
* ============================================================================
* loop_50u.sp : one load of the loop bench, one regulator
* ============================================================================

.param iload = 50u
.param hirange = 1
.param vsg = 0.65
.include loop_break.sp

.control
set num_threads=1
op
wrdata loop_op.txt v(vout) v(fbd) v(fbi)
ac dec 20 10m 1g
wrdata loop_v_high_50u.txt v(fbd) v(fbi)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10m 1g
wrdata loop_i_high_50u.txt i(vinj)
.endc
.end
