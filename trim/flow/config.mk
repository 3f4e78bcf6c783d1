# =============================================================================
# config.mk : OpenROAD flow settings for chevlo_trim
# =============================================================================
# TRIM_RTL and TRIM_FLOW come from flow.py as absolute paths.

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = chevlo_trim
export DESIGN_NICKNAME    = chevlo_trim
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(TRIM_RTL)
export SDC_FILE           = $(TRIM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# --- Corners ---------------------------------------------------------------------
# At 1.6 V the ss cells are slower at -40 C than at 100 C under the register's
# light loads, so the cold file is the slow one. On the routed design the worst
# setup slack was 76.64 ns with it and 77.13 ns with the 100 C file.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# --- Floorplan -------------------------------------------------------------------
# The die is far larger than the cells need, so that two of the platform's met4
# and met5 straps, 27 um apart, cross the core.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.3
