# =============================================================================
# constraint.sdc : trim_clk and port timing of chevlo_trim
# =============================================================================

current_design chevlo_trim

# TRIM0 drives sixteen 1 um switch gates and one inverter of the divider, about
# 35 fF by gate area, so every output is given 50 fF.
set clock_period 100.0
set io_delay     20.0
set load_pf      0.05

create_clock -name trim_clk -period $clock_period [get_ports trim_clk]

set inputs [delete_from_list [all_inputs] [get_ports trim_clk]]
set_input_delay      $io_delay -clock trim_clk $inputs
set_input_transition 1.0 [all_inputs]
set_output_delay     $io_delay -clock trim_clk [all_outputs]
set_load             $load_pf [all_outputs]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05
