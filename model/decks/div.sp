Chevlo model block run, divider ratio and speed-up capacitor
* ============================================================================
* div.sp : divider transfer from VOUT to an unloaded FB
* ============================================================================

vout   vout   0      dc 1.2 ac 1
xdiv   vout fb 0     chevlo_div

.control
set num_threads=1
save v(fb) i(vout)
op
let iout = -i(vout)
let vfb = v(fb)
echo "div_dc vfb = $&vfb iout = $&iout"
ac dec 5 1k 1g
wrdata div_ac.txt v(fb) i(vout)
.endc
.end
