* ============================================================================
* divider_cell.sp : res_high_po divider for the sizing testbench
* ============================================================================
* Twelve equal units in two strings, VOUT to FB to VSS. Every unit length is
* tied to xrt1, so the sizing run has one factor.

.subckt test_div VOUT FB VSS

* --- Top string, VOUT to FB ---------------------------------------------------
xrt1  VOUT  nt1   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrt2  nt1   nt2   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrt3  nt2   nt3   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrt4  nt3   nt4   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrt5  nt4   nt5   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrt6  nt5   FB    VSS  sky130_fd_pr__res_high_po
+                      w=0.69 l=40

* --- Bottom string, FB to VSS -------------------------------------------------
xrb1  FB    nb1   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrb2  nb1   nb2   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrb3  nb2   nb3   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrb4  nb3   nb4   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrb5  nb4   nb5   VSS  sky130_fd_pr__res_high_po w=0.69 l=40
xrb6  nb5   VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=40

.ends test_div
