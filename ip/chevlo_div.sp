* ============================================================================
* chevlo_div.sp : tapped res_high_po divider with 5-bit trim
* ============================================================================

.subckt chevlo_div VIN VSS VOUT FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* --- Top string, VOUT to tap0 ---------------------------------------------------
* w = 0.69 um, l = 52 um: 25 kOhm, 36 um2 a unit, 3.6 mV 3 sigma at VOUT
xrt1    VOUT    nt1     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt2    nt1     nt2     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt3    nt2     nt3     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt4    nt3     nt4     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt5    nt4     nt5     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrt6    nt5     tap0    VSS  sky130_fd_pr__res_high_po w=0.69 l=52

* --- Trim string, tap0 to tapbase -------------------------------------------------
* 314 Ohm a unit, 0.21 % of the lower string. The narrowest unit with its head
* is 523 Ohm, so the units are wide and short. The head is 37 % of a unit and
* has no temperature coefficient, which moves code 0 by about 1 mV at 105 C.
xrtr0   tap0    tap1    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr1   tap1    tap2    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr2   tap2    tap3    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr3   tap3    tap4    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr4   tap4    tap5    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr5   tap5    tap6    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr6   tap6    tap7    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr7   tap7    tap8    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr8   tap8    tap9    VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr9   tap9    tap10   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr10  tap10   tap11   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr11  tap11   tap12   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr12  tap12   tap13   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr13  tap13   tap14   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr14  tap14   tap15   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr15  tap15   tap16   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr16  tap16   tap17   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr17  tap17   tap18   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr18  tap18   tap19   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr19  tap19   tap20   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr20  tap20   tap21   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr21  tap21   tap22   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr22  tap22   tap23   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr23  tap23   tap24   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr24  tap24   tap25   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr25  tap25   tap26   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr26  tap26   tap27   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr27  tap27   tap28   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr28  tap28   tap29   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr29  tap29   tap30   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr30  tap30   tap31   VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5
xrtr31  tap31   tapbase VSS  sky130_fd_pr__res_high_po w=2.85 l=1.5

* --- Bottom string, tapbase to VSS ------------------------------------------------
xrb1    tapbase nb1     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb2    nb1     nb2     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb3    nb2     nb3     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb4    nb3     nb4     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb5    nb4     nb5     VSS  sky130_fd_pr__res_high_po w=0.69 l=52
xrb6    nb5     VSS     VSS  sky130_fd_pr__res_high_po w=0.69 l=52

* --- Input inverters ----------------------------------------------------------------
xbit4   VIN     VSS     TRIM4   tb4     chevlo_div_bit
xbit3   VIN     VSS     TRIM3   tb3     chevlo_div_bit
xbit2   VIN     VSS     TRIM2   tb2     chevlo_div_bit
xbit1   VIN     VSS     TRIM1   tb1     chevlo_div_bit
xbit0   VIN     VSS     TRIM0   tb0     chevlo_div_bit

* --- Tap tree, TRIM0 at the taps, TRIM4 at FB -------------------------------------
xs1_0   tap0    tap1    s1_0    TRIM0   tb0     VSS  chevlo_div_sel
xs1_1   tap2    tap3    s1_1    TRIM0   tb0     VSS  chevlo_div_sel
xs1_2   tap4    tap5    s1_2    TRIM0   tb0     VSS  chevlo_div_sel
xs1_3   tap6    tap7    s1_3    TRIM0   tb0     VSS  chevlo_div_sel
xs1_4   tap8    tap9    s1_4    TRIM0   tb0     VSS  chevlo_div_sel
xs1_5   tap10   tap11   s1_5    TRIM0   tb0     VSS  chevlo_div_sel
xs1_6   tap12   tap13   s1_6    TRIM0   tb0     VSS  chevlo_div_sel
xs1_7   tap14   tap15   s1_7    TRIM0   tb0     VSS  chevlo_div_sel
xs1_8   tap16   tap17   s1_8    TRIM0   tb0     VSS  chevlo_div_sel
xs1_9   tap18   tap19   s1_9    TRIM0   tb0     VSS  chevlo_div_sel
xs1_10  tap20   tap21   s1_10   TRIM0   tb0     VSS  chevlo_div_sel
xs1_11  tap22   tap23   s1_11   TRIM0   tb0     VSS  chevlo_div_sel
xs1_12  tap24   tap25   s1_12   TRIM0   tb0     VSS  chevlo_div_sel
xs1_13  tap26   tap27   s1_13   TRIM0   tb0     VSS  chevlo_div_sel
xs1_14  tap28   tap29   s1_14   TRIM0   tb0     VSS  chevlo_div_sel
xs1_15  tap30   tap31   s1_15   TRIM0   tb0     VSS  chevlo_div_sel

xs2_0   s1_0    s1_1    s2_0    TRIM1   tb1     VSS  chevlo_div_sel
xs2_1   s1_2    s1_3    s2_1    TRIM1   tb1     VSS  chevlo_div_sel
xs2_2   s1_4    s1_5    s2_2    TRIM1   tb1     VSS  chevlo_div_sel
xs2_3   s1_6    s1_7    s2_3    TRIM1   tb1     VSS  chevlo_div_sel
xs2_4   s1_8    s1_9    s2_4    TRIM1   tb1     VSS  chevlo_div_sel
xs2_5   s1_10   s1_11   s2_5    TRIM1   tb1     VSS  chevlo_div_sel
xs2_6   s1_12   s1_13   s2_6    TRIM1   tb1     VSS  chevlo_div_sel
xs2_7   s1_14   s1_15   s2_7    TRIM1   tb1     VSS  chevlo_div_sel

xs3_0   s2_0    s2_1    s3_0    TRIM2   tb2     VSS  chevlo_div_sel
xs3_1   s2_2    s2_3    s3_1    TRIM2   tb2     VSS  chevlo_div_sel
xs3_2   s2_4    s2_5    s3_2    TRIM2   tb2     VSS  chevlo_div_sel
xs3_3   s2_6    s2_7    s3_3    TRIM2   tb2     VSS  chevlo_div_sel

xs4_0   s3_0    s3_1    s4_0    TRIM3   tb3     VSS  chevlo_div_sel
xs4_1   s3_2    s3_3    s4_1    TRIM3   tb3     VSS  chevlo_div_sel

xs5_0   s4_0    s4_1    FB      TRIM4   tb4     VSS  chevlo_div_sel

* --- Speed-up capacitor ---------------------------------------------------------
* 1.2 pF: FB sees about 1 pF of input gate, and the tap tree and trim string
* add about 0.2 pF behind it, so FB/VOUT stays near 1/2 past the loop crossover
xcs     VOUT    FB      sky130_fd_pr__cap_mim_m3_1 w=22 l=26

.ends chevlo_div

* --- Tap selector -----------------------------------------------------------------
* Y follows A1 when S is high. Switches at L = 0.15 um are 6 kOhm at ss -40 C
* and leak a few pA at ff 105 C across the 20 mV that the taps span at FB.
.subckt chevlo_div_sel A0 A1 Y S SB VSS
xn0   Y     SB    A0    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xn1   Y     S     A1    VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
.ends chevlo_div_sel

* --- Trim input inverter -------------------------------------------------------------
* Logic at L = 0.25 um, as the RANGE input. The pins drive the other half of
* the tree directly, since they come from CMOS drivers at VIN levels.
.subckt chevlo_div_bit VIN VSS IN INB
xib_p INB   IN    VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=0.25  nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58
xib_n INB   IN    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58
.ends chevlo_div_bit
