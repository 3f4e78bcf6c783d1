Chevlo loop gain, high range, 10 mA
* ============================================================================
* loop_10m.sp : one load of the loop bench, one regulator
* ============================================================================

.param iload = 10m
.param hirange = 1
.param vsg = 1.1
.include loop_break.sp

.control
set num_threads=1
op
wrdata loop_op.txt v(vout) v(fbd) v(fbi)
ac dec 20 10m 1g
wrdata loop_v_high_10m.txt v(fbd) v(fbi)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10m 1g
wrdata loop_i_high_10m.txt i(vinj)
.endc
.end
