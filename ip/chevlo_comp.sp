* ============================================================================
* chevlo_comp.sp : Miller capacitor and class-B slew booster
* ============================================================================
* Each booster half senses VSNS through a MIM into a diode held at 4 uA, so
* the sense node is low impedance and the sensed current Cs dVOUT/dt flows
* within a few nanoseconds. A copy of the diode at x2 runs against a sink or
* source of 2.5 times the idle current, so the output mirror, and so the
* gate line, sees nothing until the sensed current passes a quarter of the
* idle current. Past that dead zone the excess is mirrored onto GATE.
* EN (the high-range tail select) sets the bias, and the low range runs the
* booster at a fifth of it. The pull-up half stops once a replica finger of
* the pass array carries less than its fixed sink, so after a load release
* the gate line stops near the level of a light load instead of near VIN.
* VSNS is VOUT in the top cell. It is a pin of its own so that a bench can
* quiet the booster without touching the Miller path.
* Sizes marked (sized) come from the sizing run recorded in sizing/runs/chevlo.

.subckt chevlo_comp VIN VSS VOUT VSNS GATE IBST EN

* --- Miller capacitor, 3.7 pF -----------------------------------------------------------
* top plate on GATE, which keeps the bottom plate's substrate load on VOUT (sized)
xcc1  GATE  VOUT  sky130_fd_pr__cap_mim_m3_1  w=20.955 l=22
xcc2  GATE  VOUT  sky130_fd_pr__cap_mim_m3_1  w=20.955 l=22
xcc3  GATE  VOUT  sky130_fd_pr__cap_mim_m3_1  w=20.955 l=22
xcc4  GATE  VOUT  sky130_fd_pr__cap_mim_m3_1  w=20.955 l=22

* --- Enable --------------------------------------------------------------------------------
xenp  enb   EN    VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xenn  enb   EN    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58

* --- Bias, 1 uA references from the 0.2 uA of IBST, 0.2 uA in the low range -------------
xbr   IBST  IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=4     nf=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xbrl  vbb   IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=4     nf=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xbr2  vbs   IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=8    l=4     nf=8   ad=1.16   as=1.45   pd=10.32  ps=12.9
xbsw  vbb   enb   vbs   VIN  sky130_fd_pr__pfet_01v8  w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
* nfet and pfet reference units, 1 uA a 2 um finger and a 4 um finger
xbn   vbb   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=2     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xbp   vbp   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=2     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
* 1.8 pF on each reference: the references then follow a range change as
* slowly as the sense nodes behind their MIMs, and no half fires on it
xcbb  vbb   VSS   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbp  vbp   VIN   sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xbpd  vbp   vbp   VIN   VIN  sky130_fd_pr__pfet_01v8  w=4    l=2     nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58

* --- Pull-down half, 2.4 pF sense (sized) ----------------------------------------------------
* sense node on the top plate, away from the substrate
xsd1  sdn   VSNS  sky130_fd_pr__cap_mim_m3_1  w=27.29 l=22
xsd2  sdn   VSNS  sky130_fd_pr__cap_mim_m3_1  w=27.29 l=22
xd0   sdn   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=8    l=2     nf=4   ad=1.16   as=1.74   pd=9.16   ps=13.74
* wide for weak inversion at 4 uA, and L = 0.5 um so that the copy's higher
* drain voltage moves its current by less than the dead zone
xd1   sdn   sdn   VIN   VIN  sky130_fd_pr__pfet_01v8  w=20   l=0.5   nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58
xd2   ydn   sdn   VIN   VIN  sky130_fd_pr__pfet_01v8  w=40   l=0.5   nf=2   ad=5.8    as=11.6   pd=40.58  ps=81.16
* dead zone, 10 uA against the 8 uA idle of xd2, and 2.8 uA against 1.6 uA
* in the low range: at a fifth of the bias the copy's higher drain voltage
* adds a quarter to its current at ff_hot, so 1 uA of the sink is fixed
xd3   ydn   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=18   l=2     nf=9   ad=2.9    as=2.9    pd=22.9   ps=22.9
xd3f  ydn   fixn  VSS   VSS  sky130_fd_pr__nfet_01v8  w=10   l=2     nf=5   ad=1.45   as=1.74   pd=12.9   ps=15.48
xd4   ydn   ydn   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
* x15 onto the gate line, units of xd4 (sized)
xd5   GATE  ydn   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.25  nf=1   m=15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Pull-up half, 4.3 pF sense (sized) ------------------------------------------------------------
xsu1  sup   VSNS  sky130_fd_pr__cap_mim_m3_1  w=24.675 l=22
xsu2  sup   VSNS  sky130_fd_pr__cap_mim_m3_1  w=24.675 l=22
xsu3  sup   VSNS  sky130_fd_pr__cap_mim_m3_1  w=24.675 l=22
xsu4  sup   VSNS  sky130_fd_pr__cap_mim_m3_1  w=24.675 l=22
xu0   sup   vbp   VIN   VIN  sky130_fd_pr__pfet_01v8  w=16   l=2     nf=4   ad=2.32   as=3.48   pd=17.16  ps=25.74
* L = 1 um: the copy's drain sits near VIN, and at 0.5 um the hot ff
* residue reached 12 nA on the gate line
xu1   sup   sup   VSS   VSS  sky130_fd_pr__nfet_01v8  w=20   l=1     nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58
xu2   yup   sup   VSS   VSS  sky130_fd_pr__nfet_01v8  w=40   l=1     nf=2   ad=5.8    as=11.6   pd=40.58  ps=81.16
* dead zone, 10 uA against the 8 uA idle of xu2
xu3   yup   vbp   VIN   VIN  sky130_fd_pr__pfet_01v8  w=40   l=2     nf=10  ad=5.8    as=6.96   pd=42.9   ps=51.48
xuof  yup   allow VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4   yup   yup   VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=0.25  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
* x5 onto the gate line, units of xu4, cut from the sized 8 so that the
* bound stops the gate line before it passes the light-load level
xu5   GATE  yup   VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=0.25  nf=1   m=5   ad=0.58   as=0.58   pd=4.58   ps=4.58

* --- Upper bound of the gate line ---------------------------------------------------------------
* 20 um of pass finger against 2.2 uA: below 264 uA in the 2400 um of the
* high range, or 33 uA in the 300 um of the low range, allow falls and holds
* the pull-up off. The bound acts about 40 ns late at the gate line's slew,
* so it is set well above the lightest load.
xbfp  fixn  IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=4     nf=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xbfn  fixn  fixn  VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=2     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xbnd  allow GATE  VIN   VIN  sky130_fd_pr__pfet_01v8  w=20   l=0.25  nf=4   ad=2.9    as=4.35   pd=21.16  ps=31.74
xbns  allow fixn  VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=2     nf=1   m=11  ad=0.58   as=0.58   pd=4.58   ps=4.58

.ends chevlo_comp
