* ============================================================================
* loop_copy.sp : the five blocks wired as the top cell, loop open at FB
* ============================================================================

.subckt loop_copy VIN VREF RANGE VOUT FBI FBD
xbias    VIN 0 iea ibst iseq                                       chevlo_bias
xea      VIN 0 VREF FBI gate iea tailhi snst snsf                  chevlo_ea
xcomp    VIN 0 VOUT VOUT gate ibst tailhi                          chevlo_comp
xpass    VIN 0 gate VOUT RANGE iseq snst snsf tailhi               chevlo_pass
xdiv     VOUT FBD 0                                                chevlo_div
cwg      gate      0         0.3p
cwf      FBD       0         20f
cwo      VOUT      0         0.5p
.ends loop_copy
