* ============================================================================
* chevlo.sp : capless 1.2 V regulator, top cell
* ============================================================================
* Wire loads are estimates for the floorplan of one 2400 um pass array beside
* the amplifier: 0.3 pF on the gate line along the array, 20 fF on FB, and
* 0.5 pF on VOUT for the output bus. They go when the blocks are drawn.

.subckt chevlo VIN VSS VREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT READY

xbias  VIN VSS iea ibst iseq READY                    chevlo_bias
xea    VIN VSS VREF FB GATE iea tailhi snst snsf      chevlo_ea
xcomp  VIN VSS VOUT VOUT GATE ibst tailhi             chevlo_comp
xpass  VIN VSS GATE VOUT RANGE iseq snst snsf tailhi  chevlo_pass
xdiv   VIN VSS VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  chevlo_div

* --- Estimated wire loads ----------------------------------------------------------
cwgate GATE VSS 0.3p
cwfb   FB   VSS 20f
cwout  VOUT VSS 0.5p

.ends chevlo
