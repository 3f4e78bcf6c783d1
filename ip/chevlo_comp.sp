* ============================================================================
* chevlo_comp.sp : Miller capacitor and class-B slew booster
* ============================================================================
* Each booster half senses VSNS through a MIM into a diode node. A copy of
* that diode runs against a sink or source of twice its idle current, so the
* output mirror, and so the gate line, sees nothing until the sensed current
* passes the idle current. Past that dead zone the excess is mirrored onto
* GATE. Bias ratios are whole unit devices (W = 1 um, L = 4 um, 0.1 uA)
* because narrow pfets miss a W ratio by up to 70 %. VSNS is VOUT in the top
* cell. It is a pin of its own so that a bench can quiet the booster without
* touching the Miller path.

.subckt chevlo_comp VIN VSS VOUT VSNS GATE IBST

* --- Miller capacitor, 4 pF ----------------------------------------------------------
xcc1  VOUT  GATE  sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xcc2  VOUT  GATE  sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xcc3  VOUT  GATE  sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xcc4  VOUT  GATE  sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* --- Booster bias, 0.2 uA from the bias block ------------------------------------------
xbr   IBST  IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=4     nf=1  m=2  ad=0.29  as=0.29  pd=2.58   ps=2.58
xbr2  vbb   IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=4     nf=1  m=2  ad=0.29  as=0.29  pd=2.58   ps=2.58
xbn   vbb   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=4     nf=1  m=2  ad=0.29  as=0.29  pd=2.58   ps=2.58

* --- Pull-down half, 4 pF sense ----------------------------------------------------------
* A falling VSNS pulls sdn down and raises the current of xd1, idle 0.2 uA.
* xd1 and xd2 are wide so that they stay weakly inverted up to tens of uA,
* where the current still grows exponentially with the drop on sdn.
xsd0  VSNS  sdn   sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xsd1  VSNS  sdn   sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xsd2  VSNS  sdn   sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xsd3  VSNS  sdn   sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xd0   sdn   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=4     nf=1  m=2  ad=0.29  as=0.29  pd=2.58   ps=2.58
xd1   sdn   sdn   VIN   VIN  sky130_fd_pr__pfet_01v8  w=20   l=0.5   nf=2  m=1  ad=2.9   as=5.8   pd=20.58  ps=41.16
xd2   ydn   sdn   VIN   VIN  sky130_fd_pr__pfet_01v8  w=20   l=0.5   nf=2  m=4  ad=2.9   as=5.8   pd=20.58  ps=41.16
* dead zone, 1.6 uA against the 0.8 uA idle of xd2
xd3   ydn   vbb   VSS   VSS  sky130_fd_pr__nfet_01v8  w=16   l=4     nf=2  m=1  ad=2.32  as=4.64  pd=16.58  ps=33.16
xd4   ydn   ydn   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.25  nf=1  m=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
* x20 onto the gate line, 0.35 nA idle at ff 105 C
xd5   GATE  ydn   VSS   VSS  sky130_fd_pr__nfet_01v8  w=20   l=0.25  nf=2  m=1  ad=2.9   as=5.8   pd=20.58  ps=41.16

* --- Pull-up half, 1 pF sense ------------------------------------------------------------
* a rising VSNS lifts sup and raises the current of xu1, idle 0.1 uA
xsu   VSNS  sup   sky130_fd_pr__cap_mim_m3_1  w=22  l=22
xu0   sup   IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=4     nf=1  m=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xu1   sup   sup   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5   nf=1  m=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
xu2   yup   sup   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5   nf=1  m=2  ad=0.29  as=0.29  pd=2.58   ps=2.58
* dead zone, 0.4 uA against the 0.2 uA idle of xu2
xu3   yup   IBST  VIN   VIN  sky130_fd_pr__pfet_01v8  w=1    l=4     nf=1  m=4  ad=0.29  as=0.29  pd=2.58   ps=2.58
xu4   yup   yup   VIN   VIN  sky130_fd_pr__pfet_01v8  w=2    l=1     nf=1  m=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
* x10 onto the gate line
xu5   GATE  yup   VIN   VIN  sky130_fd_pr__pfet_01v8  w=20   l=1     nf=2  m=1  ad=2.9   as=5.8   pd=20.58  ps=41.16

.ends chevlo_comp
