# =============================================================================
# synth.tcl : chevlo_trim onto sky130_fd_sc_hd cells
# =============================================================================
# TRIM_RTL, TRIM_LIBERTY and TRIM_JSON come from the Makefile.

yosys -import

set liberty $::env(TRIM_LIBERTY)
set avoid   {-dont_use *lpflow* -dont_use *probe*}

read_liberty -lib $liberty
read_slang $::env(TRIM_RTL) --top chevlo_trim
synth -top chevlo_trim -flatten

# Map onto the kit's cells, without the probe and power-domain cells that the
# flow's platform leaves out too.
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert -mapped
tee -o [file rootname $::env(TRIM_JSON)]_stat.txt stat -liberty $liberty

select chevlo_trim
write_json -selected $::env(TRIM_JSON)
