* ============================================================================
* chevlo_comp.sp : Miller capacitor and class-B slew booster
* ============================================================================
* Each booster half senses VSNS through a MIM into a diode held at 4 uA, so
* the sense node is low impedance and the sensed current Cs dVOUT/dt flows
* within a few nanoseconds. A copy of the diode at x2 runs against a sink or
* source of 2.5 times the idle current, so the output mirror, and so the
* gate line, sees nothing until the sensed current passes a quarter of the
* idle current. Past that dead zone the excess is mirrored onto GATE.
* EN (the high-range tail select) gates the bias and clamps both output
* mirrors off in the low range, where the booster draws no current.
* VSNS is VOUT in the top cell. It is a pin of its own so that a bench can
* quiet the booster without touching the Miller path.

.subckt chevlo_comp VIN VSS VOUT VSNS GATE IBST EN

* --- Miller capacitor, 3.7 pF -----------------------------------------------------------
* top plate on GATE, which keeps the bottom plate's substrate load on VOUT;
* width from the sizing run sizing/runs/chevlo, as are both sense capacitors
* and both output counts below
xcc1  GATE  VOUT  sky130_fd_pr__cap_mim_m3_1  w=20.955 l=22
xcc2  GATE  VOUT  sky130_fd_pr__cap_mim_m3_1  w=20.955 l=22
xcc3  GATE  VOUT  sky130_fd_pr__cap_mim_m3_1  w=20.955 l=22
xcc4  GATE  VOUT  sky130_fd_pr__cap_mim_m3_1  w=20.955 l=22

* --- Enable --------------------------------------------------------------------------------
xenp  enb   EN    VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xenn  enb   EN    VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58

* --- Bias, 1 uA references from the 0.2 uA of IBST ---------------------------------------
xbr   IBST  IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=4     nf=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xbr2  vbs   IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=10   l=4     nf=10  ad=1.45   as=1.74   pd=12.9   ps=15.48
xbsw  vbb   enb   vbs   VIN  sky130_fd_pr__pfet_01v8  w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xboff vbb   enb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58
* nfet and pfet reference units, 1 uA a 2 um finger and a 4 um finger
xbn   vbb   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=2     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xbp   vbp   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2    l=2     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xbpd  vbp   vbp   VIN   VIN  sky130_fd_pr__pfet_01v8  w=4    l=2     nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58

* --- Pull-down half, 2.4 pF sense -------------------------------------------------------------
* sense node on the top plate, away from the substrate
xsd1  sdn   VSNS  sky130_fd_pr__cap_mim_m3_1  w=27.29 l=22
xsd2  sdn   VSNS  sky130_fd_pr__cap_mim_m3_1  w=27.29 l=22
xd0   sdn   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=8    l=2     nf=4   ad=1.16   as=1.74   pd=9.16   ps=13.74
* wide for weak inversion at 4 uA, and L = 0.5 um so that the copy's higher
* drain voltage moves its current by less than the dead zone
xd1   sdn   sdn   VIN   VIN  sky130_fd_pr__pfet_01v8  w=20   l=0.5   nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58
xd2   ydn   sdn   VIN   VIN  sky130_fd_pr__pfet_01v8  w=40   l=0.5   nf=2   ad=5.8    as=11.6   pd=40.58  ps=81.16
* dead zone, 10 uA against the 8 uA idle of xd2
xd3   ydn   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=20   l=2     nf=10  ad=2.9    as=3.48   pd=22.9   ps=27.48
xdof  ydn   enb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.25  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58
xd4   ydn   ydn   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
* x15 onto the gate line, units of xd4 (sizing run sizing/runs/chevlo)
xd5   GATE  ydn   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.25  nf=1   m=15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Pull-up half, 4.3 pF sense (sizing run sizing/runs/chevlo) --------------------------------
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
xuof  yup   EN    VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4   yup   yup   VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=0.25  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
* x8 onto the gate line, units of xu4 (sizing run sizing/runs/chevlo)
xu5   GATE  yup   VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=0.25  nf=1   m=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

.ends chevlo_comp
