* ============================================================================
* chevlo_comp.sp : Miller capacitor and class-B slew booster
* ============================================================================

.subckt chevlo_comp VIN VSS VOUT VSNS GATE IBST EN

* --- Miller capacitor, 3.6 pF -----------------------------------------------------------
* top plate on GATE, which keeps the bottom plate's substrate load on VOUT (sized)
xcc1  GATE       VOUT                             sky130_fd_pr__cap_mim_m3_1  w=20.215 l=22
xcc2  GATE       VOUT                             sky130_fd_pr__cap_mim_m3_1  w=20.215 l=22
xcc3  GATE       VOUT                             sky130_fd_pr__cap_mim_m3_1  w=20.215 l=22
xcc4  GATE       VOUT                             sky130_fd_pr__cap_mim_m3_1  w=20.215 l=22

* --- Enable --------------------------------------------------------------------------------
xenp  low_range  EN         VIN        VIN        sky130_fd_pr__pfet_01v8     w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xenn  low_range  EN         VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.5  l=0.25  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58

* --- Bias, 1 uA references from the 0.2 uA of IBST, 0.2 uA in the low range -------------
xbr   IBST       IBST       VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=4     nf=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xbrl  nfet_ref   IBST       VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=4     nf=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xbr2  high_bias  IBST       VIN        VIN        sky130_fd_pr__pfet_01v8     w=8    l=4     nf=8   ad=1.16   as=1.45   pd=10.32  ps=12.9
xbsw  nfet_ref   low_range  high_bias  VIN        sky130_fd_pr__pfet_01v8     w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
* nfet and pfet reference units, 1 uA a 1 um and a 2 um finger at L = 1 um,
* short so that the dead-zone sinks load the copy nodes with little gate area
xbn   nfet_ref   nfet_ref   VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xbp   pfet_ref   nfet_ref   VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
* 1.8 pF on each reference: the references then follow a range change as
* slowly as the sense nodes behind their MIMs, and no half fires on it
xcbb  nfet_ref   VSS                              sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xcbp  pfet_ref   VIN                              sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xbpd  pfet_ref   pfet_ref   VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=1     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58

* --- Pull-down half, 2.5 pF sense (sized) ----------------------------------------------------
* sense node on the top plate, away from the substrate
xsd1  sense_down VSNS                             sky130_fd_pr__cap_mim_m3_1  w=28.12 l=22
xsd2  sense_down VSNS                             sky130_fd_pr__cap_mim_m3_1  w=28.12 l=22
xd0   sense_down nfet_ref   VSS        VSS        sky130_fd_pr__nfet_01v8     w=4    l=1     nf=2   ad=0.58   as=1.16   pd=4.58   ps=9.16
* common-gate device, lvt to keep 0.3 V across it at ss_cold
xdc   diode_down stage_down sense_down VSS        sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5   nf=1   ad=1.45   as=1.45   pd=10.58  ps=10.58
* lvt diode and copy in 2 um fingers at L = 1 um. The copy's higher drain
* voltage adds 14 % to 18 % to its current, so nine fingers against five
* carry 2.06 to 2.19 times the diode's current at rest, as the 2x copy at
* L = 0.5 um did. At L = 2 um the diode node alone took 11 ns at ss_hot
xd1   diode_down diode_down VIN        VIN        sky130_fd_pr__pfet_01v8_lvt w=10   l=1     nf=5   ad=1.45   as=1.74   pd=11.45  ps=13.74
xd2   copy_down  diode_down VIN        VIN        sky130_fd_pr__pfet_01v8_lvt w=18   l=1     nf=9   ad=2.61   as=2.9    pd=20.61  ps=22.9
* dead zone, 12 uA against the 8 uA idle of xd2, and 3.4 uA against 1.6 uA
* in the low range: at a fifth of the bias the copy's higher drain voltage
* adds a quarter to its current at ff_hot, so 1.2 uA of the sink is fixed.
* With the regulated sense the half fires on slope alone, and at 10.2 uA
* and 11.1 uA it fired on the output's fall after a release at ff_hot,
* which left VOUT at 1.146 V and 1.145 V
xd3   copy_down  nfet_ref   VSS        VSS        sky130_fd_pr__nfet_01v8     w=10.8 l=1     nf=3   ad=1.305  as=1.74   pd=10.74  ps=13.98
xd3f  copy_down  fixed_ref  VSS        VSS        sky130_fd_pr__nfet_01v8     w=6    l=1     nf=2   ad=0.87   as=1.74   pd=6.58   ps=13.16
xd4   copy_down  copy_down  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
* x5 onto the gate line, units of xd4. Behind the regulated sense, x7 and
* more rang between the halves in the rising step at ss_hot
xd5   GATE       copy_down  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=0.25  nf=1   m=5   ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Pull-down sense stage ---------------------------------------------------------------------
* Own reference from nfet_ref, because pfet_ref is still settling 20 us
* after the supply ramp in the low range at ss_cold. The MOS capacitor keeps
* the copy node's kick on nfet_ref out of the stage's bias
xdb   stage_ref  nfet_ref   VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xdp   stage_ref  stage_ref  VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=1     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xdpc  VIN        stage_ref  VIN        VIN        sky130_fd_pr__pfet_01v8     w=8    l=8     nf=1   ad=2.32   as=2.32   pd=16.58  ps=16.58
* inverting stage, 4 uA at ss_hot
xds   stage_down sense_down VSS        VSS        sky130_fd_pr__nfet_01v8_lvt w=6    l=0.5   nf=1   ad=1.74   as=1.74   pd=12.58  ps=12.58
xdl   stage_down stage_ref  VIN        VIN        sky130_fd_pr__pfet_01v8     w=8    l=1     nf=4   ad=1.16   as=1.74   pd=9.16   ps=13.74
* load of replicas of xds and xdc, so that the stage's level follows the
* stack. Their share of the current sets a gain of 4.7 at ss_hot and a
* damping near 0.65 against the sense capacitor
xdr1  load_down  load_down  VSS        VSS        sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5   nf=1   ad=0.7975 as=0.7975 pd=6.08   ps=6.08
xdr2  stage_down stage_down load_down  VSS        sky130_fd_pr__nfet_01v8_lvt w=1.8  l=0.5   nf=1   ad=0.522  as=0.522  pd=4.18   ps=4.18

* --- Pull-up half, 4.4 pF sense (sized) ------------------------------------------------------------
xsu1  sense_up   VSNS                             sky130_fd_pr__cap_mim_m3_1  w=25.14  l=22
xsu2  sense_up   VSNS                             sky130_fd_pr__cap_mim_m3_1  w=25.14  l=22
xsu3  sense_up   VSNS                             sky130_fd_pr__cap_mim_m3_1  w=25.14  l=22
xsu4  sense_up   VSNS                             sky130_fd_pr__cap_mim_m3_1  w=25.14  l=22
xu0   sense_up   pfet_ref   VIN        VIN        sky130_fd_pr__pfet_01v8     w=8    l=1     nf=2   ad=1.16   as=2.32   pd=9.16   ps=18.32
* L = 1 um: the copy's drain sits near VIN, and at 0.5 um the hot ff
* residue reached 12 nA on the gate line
xu1   sense_up   sense_up   VSS        VSS        sky130_fd_pr__nfet_01v8     w=20   l=1     nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58
xu2   copy_up    sense_up   VSS        VSS        sky130_fd_pr__nfet_01v8     w=40   l=1     nf=2   ad=5.8    as=11.6   pd=40.58  ps=81.16
* dead zone, 10 uA against the 8 uA idle of xu2, and 3 uA against 1.6 uA in
* the low range, where EN adds 1 uA. With the references at L = 1 um two of
* 30 mismatch samples idled this half on in the low range, and its current on
* the gate line flipped the sign of the sense loop at 1 mA. The high range
* keeps its 10 uA, because the release answer slowed with any more, and the
* switch sits on copy_up, because the long source's gate slowed it too
xu3   copy_up    pfet_ref   VIN        VIN        sky130_fd_pr__pfet_01v8     w=20   l=1     nf=5   ad=2.9    as=3.48   pd=22.9   ps=26.58
xu3f  low_fixed  IBST       VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=4     nf=2   m=5   ad=0.29   as=0.58   pd=2.58   ps=5.16
xu3s  copy_up    EN         low_fixed  VIN        sky130_fd_pr__pfet_01v8     w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xuof  copy_up    allow      VIN        VIN        sky130_fd_pr__pfet_01v8     w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xu4   copy_up    copy_up    VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=0.25  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
* x8 onto the gate line, units of xu4 (sized). The output sink slows the
* rise of VOUT that this half senses, and x4 then left the gate line short
* of the light-load level after a release
xu5   GATE       copy_up    VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=0.25  nf=1   m=8   ad=0.58   as=0.58   pd=4.58   ps=4.58

* --- Hold-off between the halves ------------------------------------------------------------
* A half that fires drives the other half's hold node through a unit of its
* output mirror, and the hold node swamps that half's copy node. A diode
* clamps the hold node a threshold from its rail, so it recovers on 0.4 uA
* in about 25 ns after the firing half stops, however hard that half fired,
* and the held copy node falls back to its rest level by itself. Without the
* clamp the node ran to the rail and a load that reversed at once found the
* pull-down half held for 190 ns.
xhd1  hold_up    copy_down  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xhd2  hold_up    IBST       VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=4     nf=2   m=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xhdc  VIN        hold_up    VIN        VIN        sky130_fd_pr__pfet_01v8     w=1    l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xhdk  hold_up    hold_up    VIN        VIN        sky130_fd_pr__pfet_01v8     w=1    l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xhd3  copy_up    hold_up    VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=0.25  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xhu1  hold_down  copy_up    VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=0.25  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xhu2  hold_down  fixed_ref  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   m=2   ad=0.29   as=0.29   pd=2.58   ps=2.58
xhuc  VSS        hold_down  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xhuk  hold_down  hold_down  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xhu3  copy_down  hold_down  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Output sink ---------------------------------------------------------------------------
* A unit of the pull-up output, bounded at 20 uA (4 uA in the low range) by
* its series source, feeds a x60 nfet mirror from VOUT (sized). 1 uA on the
* mirror's diode keeps the mirror off at rest, so the sink idles at its
* leakage, and empties the diode node within about 100 ns after the pull-up
* half stops.
* The pull-down half empties it at once while it fires.
xskl  sink_top   pfet_ref   VIN        VIN        sky130_fd_pr__pfet_01v8     w=40   l=1     nf=10  ad=5.8    as=6.96   pd=42.9   ps=51.48
xsk1  sink_drive copy_up    sink_top   VIN        sky130_fd_pr__pfet_01v8     w=2    l=0.25  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xskz  sink_drive fixed_ref  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   m=5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xsk2  sink_drive sink_drive VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=0.25  nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xskk  sink_drive copy_down  VSS        VSS        sky130_fd_pr__nfet_01v8     w=2    l=0.25  nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
xsk3  VOUT       sink_drive VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=0.25  nf=1   m=60  ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Upper bound of the gate line ---------------------------------------------------------------
* 20 um of pass finger against 2.2 uA: below 264 uA in the 2400 um of the
* high range, or 33 uA in the 300 um of the low range, allow falls and holds
* the pull-up off. The bound acts about 40 ns late at the gate line's slew,
* so it is set well above the lightest load.
xbfp  fixed_ref  IBST       VIN        VIN        sky130_fd_pr__pfet_01v8     w=2    l=4     nf=2   ad=0.29   as=0.58   pd=2.58   ps=5.16
xbfn  fixed_ref  fixed_ref  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
xbnd  allow      GATE       VIN        VIN        sky130_fd_pr__pfet_01v8     w=20   l=0.25  nf=4   ad=2.9   as=4.35   pd=21.16  ps=31.74
xbns  allow      fixed_ref  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1    l=1     nf=1   m=11   ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends chevlo_comp
