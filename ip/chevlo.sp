* ============================================================================
* chevlo.sp : capless 1.2 V regulator, top cell
* ============================================================================

.subckt chevlo VIN VSS VREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT READY

xbias  VIN VSS iea ibst iseq READY                    chevlo_bias
xea    VIN VSS VREF FB GATE iea tailhi snst snsf      chevlo_ea
xcomp  VIN VSS VOUT VOUT GATE ibst tailhi             chevlo_comp
xpass  VIN VSS GATE VOUT RANGE iseq snst snsf tailhi  chevlo_pass
xdiv   VIN VSS VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0  chevlo_div

.ends chevlo
