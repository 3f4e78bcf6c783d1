* ============================================================================
* chevlo_div.sp : 1:1 res_high_po feedback divider
* ============================================================================
* Two strings of six matched 25 kOhm units, VOUT to FB to VSS, 4 uA at 1.2 V.
* The MIM across the top string matches the FB node's load (amplifier gate,
* wire and the resistors' own parasitics), so FB/VOUT stays 1/2 past crossover.

.subckt chevlo_div VOUT FB VSS

* --- Top string, VOUT to FB ---------------------------------------------------
* w = 0.69 um, l = 52 um: 25 kOhm, 36 um2 a unit, 3.6 mV 3 sigma at VOUT
xrt1  VOUT  nt1   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt2  nt1   nt2   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt3  nt2   nt3   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt4  nt3   nt4   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt5  nt4   nt5   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt6  nt5   FB    VSS  sky130_fd_pr__res_high_po w=0.69 l=52

* --- Bottom string, FB to VSS -------------------------------------------------
xrb1  FB    nb1   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb2  nb1   nb2   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb3  nb2   nb3   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb4  nb3   nb4   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb5  nb4   nb5   VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb6  nb5   VSS   VSS  sky130_fd_pr__res_high_po w=0.69 l=52

* --- Speed-up capacitor ---------------------------------------------------------
* 1.0 pF: FB sees about 1 pF of input gate, so the top string gets as much
xcs   VOUT  FB    sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends chevlo_div
