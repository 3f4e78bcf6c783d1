Divider current testbench for the sizing tool
* ============================================================================
* divider_bench.sp : divider current and tap ratio at 1.2 V
* ============================================================================

vout  vout  0  1.2
xd    vout  fb  0  test_div

.control
set num_threads=1
op
let idiv_ua = -i(vout)*1e6
let fb_ratio = v(fb)/v(vout)
print idiv_ua
print fb_ratio
.endc
.end
