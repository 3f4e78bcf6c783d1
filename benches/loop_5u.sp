Chevlo loop gain, low range, 5 uA
* ============================================================================
* loop_5u.sp : one load of the loop bench, one regulator
* ============================================================================

.param iload = 5u
.param hirange = 0
.param vsg = 0.6
.include loop_break.sp

.control
set num_threads=1
op
wrdata loop_op.txt v(vout) v(fbd) v(fbi)
ac dec 20 10m 1g
wrdata loop_v_low_5u.txt v(fbd) v(fbi)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10m 1g
wrdata loop_i_low_5u.txt i(vinj)
.endc
.end
