Chevlo loop gain at the two sensed loads, for the mismatch run
* ============================================================================
* loop_mc.sp : loop sense and margin at 1 mA low and 10 mA high
* ============================================================================
* The two loads where the sense fingers carry enough current for their
* mismatch to matter, run one after the other on one copy as in loop.sp.

.param iload = 1m
.param hirange = 0
.param vsg = 0.85

.include loop_break.sp

.control
set num_threads=1
set loads = ( 1m 10m )
set ranges = ( 0 1 )
set vsgs = ( 0.85 1.1 )
let n = 1
while n <= 2
  set a = $loads[$&n]
  set b = $ranges[$&n]
  set c = $vsgs[$&n]
  alterparam iload = $a
  alterparam hirange = $b
  alterparam vsg = $c
  reset
  set m = "$&n"
  ac dec 10 10m 1g
  wrdata loop_v_{$m}.txt v(fbd) v(fbi)
  setplot previous
  wrdata loop_op_{$m}.txt v(vout) v(fbd) v(fbi)
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 10 10m 1g
  wrdata loop_i_{$m}.txt i(vinj)
  let n = n + 1
end
.endc
.end
