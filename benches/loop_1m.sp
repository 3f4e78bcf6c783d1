Chevlo loop gain, low range, 1 mA
* ============================================================================
* loop_1m.sp : one load of the loop bench, one regulator
* ============================================================================

.param iload = 1m
.param hirange = 0
.param vsg = 0.85
.include loop_break.sp

.control
set num_threads=1
op
wrdata loop_op.txt v(vout) v(fbd) v(fbi)
ac dec 20 10m 1g
wrdata loop_v_low_1m.txt v(fbd) v(fbi)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10m 1g
wrdata loop_i_low_1m.txt i(vinj)
.endc
.end
