* ============================================================================
* loop_copy.sp : the five blocks wired as the top cell, loop open at FB
* ============================================================================

.subckt loop_copy VIN VREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT READY FBI FBD
xbias    VIN 0 iea ibst iseq READY                                 chevlo_bias
xea      VIN 0 VREF FBI gate iea tailhi snst snsf                  chevlo_ea
xcomp    VIN 0 VOUT VOUT gate ibst tailhi                          chevlo_comp
xpass    VIN 0 pass_gate VOUT RANGE iseq snst snsf tailhi          chevlo_pass
xdiv     VIN 0 VOUT FBD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0              chevlo_div
cwg      gate      0         0.3p
cwf      FBD       0         20f
cwo      VOUT      0         0.5p

* Pass gate hold
* A short in every run but the held one of the loop bench, which sets 1 GH
* and 1 F so the sense fingers keep their currents while GATE moves.
lhold    gate      pass_gate 1n
chold    pass_gate 0         1e-18
.ends loop_copy
