* ============================================================================
* models_small.spice : two-bin model card set for the bin tests
* ============================================================================
* Bin 1 covers L 0.35 to 1 um at W 1 to 10 um, bin 2 covers L 1 to 4 um at
* W 0.42 to 1 um, so the covered region is not a rectangle.

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} nf = {nf}
.model plowvt_model.1 pmos
+ level = 54 lmin = 3.5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 1E-5 version = 4.5 rdswmin = 0
.model plowvt_model.2 pmos
+ level = 54 lmin = 1E-6 lmax = 4E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5 rdswmin = 0
.ends sky130_fd_pr__pfet_01v8_lvt
