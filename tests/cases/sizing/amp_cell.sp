* ============================================================================
* amp_cell.sp : pfet_01v8_lvt pair for netlist and bin tests
* ============================================================================

.subckt test_amp INP INN OUTP OUTN TAIL VSS

* --- Input pair -----------------------------------------------------------------
* 4 fingers of 5 um
xin1  OUTN  INP  TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
+                            ad=2.9 as=4.35 pd=21.16 ps=31.74 m=1
xin2  OUTP  INN  TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
+                            ad=2.9 as=4.35 pd=21.16 ps=31.74 m=1

* --- Loads ----------------------------------------------------------------------
xld1  OUTN  OUTN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld2  OUTP  OUTN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends test_amp

.subckt test_copy A B
xin1  A  B  B  B  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends test_copy
