* ============================================================================
* chevlo_bias.sp : constant-gm bias with start-up
* ============================================================================

.subckt chevlo_bias VIN VSS IEA IBST ISEQ READY

* --- Constant-gm core -------------------------------------------------------
* Every nfet mirror unit is w=1 l=5 at 0.1 uA and every cascode unit is w=2
* l=1.5. The resistor from cascode to ngate puts the unit drains near 0.16 V,
* the same in the core and in each output, so the ratios hold and the outputs
* stay in saturation down to 0.25 V.

* pfet mirror, W/L of 20 so the core still runs from 1.3 V at ss -40 C
xpleft    cascode      pgate        VIN          VIN  sky130_fd_pr__pfet_01v8      w=4     l=4    nf=1 m=20 ad=1.16   as=1.16   pd=8.58  ps=8.58
xpright   pgate        pgate        VIN          VIN  sky130_fd_pr__pfet_01v8      w=4     l=4    nf=1 m=20 ad=1.16   as=1.16   pd=8.58  ps=8.58

* cascode bias, 0.13 V above ngate
xrcas     cascode      ngate        VSS               sky130_fd_pr__res_high_po    w=0.35  l=140

* unit side, 9 units
xcunit    ngate        cascode      unit_drain   VSS  sky130_fd_pr__nfet_01v8      w=2     l=1.5  nf=1 m=9  ad=0.58   as=0.58   pd=4.58  ps=4.58
xnunit    unit_drain   ngate        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=5    nf=1 m=9  ad=0.29   as=0.29   pd=2.58  ps=2.58

* wide side, 36 units, cascoded to hold the line sensitivity near 2 %/V
xcwide    pgate        cascode      wide_drain   VSS  sky130_fd_pr__nfet_01v8      w=2     l=1.5  nf=1 m=9  ad=0.58   as=0.58   pd=4.58  ps=4.58
xnwide    wide_drain   ngate        wide_source  VSS  sky130_fd_pr__nfet_01v8      w=1     l=5    nf=1 m=36 ad=0.29   as=0.29   pd=2.58  ps=2.58

* source resistor, 0.9 uA a branch at tt 27 C
xrdeg     wide_source  VSS          VSS               sky130_fd_pr__res_high_po    w=0.35  l=58.3

* --- Start-up ---------------------------------------------------------------
* The chain's gates sit on the cascode bias, which is at VSS until the core
* runs and near 0.7 V after, so the chain starts the core from 1.3 V at
* ss -40 C and idles under 50 nA at ff 105 C.

* weak charger, 12 lvt units in series
xstart1   start1       cascode      VIN          VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart2   start2       cascode      start1       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart3   start3       cascode      start2       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart4   start4       cascode      start3       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart5   start5       cascode      start4       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart6   start6       cascode      start5       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart7   start7       cascode      start6       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart8   start8       cascode      start7       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart9   start9       cascode      start8       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart10  start10      cascode      start9       VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart11  start11      cascode      start10      VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xstart12  start        cascode      start11      VIN  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20   nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58

* pull-down, 13 mirror units of W/L so the chain never lifts the start node
xsense    start        ngate        VSS          VSS  sky130_fd_pr__nfet_01v8      w=4     l=1.5  nf=1      ad=1.16   as=1.16   pd=8.58  ps=8.58

* ramp kick, 130 fF from VIN to the start node
* A fast input ramp lifts the cascode line to about 0.5 V through the chain's
* gates, where xsense holds the start node down and the chain's own channel
* charge takes about 10 us to arrive. The kick couples the ramp onto the start
* node instead, so that the injector starts the core during the ramp.
xkick     VIN          start        VIN          VIN  sky130_fd_pr__pfet_01v8      w=4     l=4    nf=1      ad=1.16   as=1.16   pd=8.58  ps=8.58

* injector into the pfet mirror
xinject   pgate        start        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=1.5  nf=1      ad=0.29   as=0.29   pd=2.58  ps=2.58

* --- Temperature compensation for IEA ---------------------------------------
* IEA adds three PTAT units from the core to 0.2 uA that falls with
* temperature. That current is the lvt Vsg of xpvgs across the 2.5 MOhm
* string, held there by the follower xpfollow, and the two slopes cancel.
* The string is the same res_high_po as xrdeg, so a shift in sheet
* resistance moves both parts the same way.

* 2.5 MOhm string, 10 x 250 um
xrctat1   VIN          ctat1        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat2   ctat1        ctat2        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat3   ctat2        ctat3        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat4   ctat3        ctat4        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat5   ctat4        ctat5        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat6   ctat5        ctat6        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat7   ctat6        ctat7        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat8   ctat7        ctat8        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat9   ctat8        ctat9        VSS               sky130_fd_pr__res_high_po    w=0.35  l=250
xrctat10  ctat9        ctat_top     VSS               sky130_fd_pr__res_high_po    w=0.35  l=250

* Vsg sense at 60 nA, W/L of 0.25 to set the slope
xpvgs     ctat_drive   ctat_top     VIN          VIN  sky130_fd_pr__pfet_01v8_lvt  w=1     l=4    nf=1      ad=0.29   as=0.29   pd=2.58  ps=2.58
xnvgs     ctat_drive   ngate        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=10   nf=1      ad=0.29   as=0.29   pd=2.58  ps=2.58

* follower, wide for headroom at 1.6 V
xpfollow  ctat_gate    ctat_drive   ctat_top     VIN  sky130_fd_pr__pfet_01v8_lvt  w=2     l=2    nf=1 m=5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* cascoded diode, 2 units
xcctat    ctat_gate    cascode      ctat_drain   VSS  sky130_fd_pr__nfet_01v8      w=2     l=1.5  nf=1 m=2  ad=0.58   as=0.58   pd=4.58  ps=4.58
xnctat    ctat_drain   ctat_gate    VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=5    nf=1 m=2  ad=0.29   as=0.29   pd=2.58  ps=2.58

* --- Outputs ----------------------------------------------------------------

* IEA, 0.5 uA
xeaptat   ea_drain     ngate        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=5    nf=1 m=3  ad=0.29   as=0.29   pd=2.58  ps=2.58
xeactat   ea_drain     ctat_gate    VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=5    nf=1 m=2  ad=0.29   as=0.29   pd=2.58  ps=2.58
xeacas    IEA          cascode      ea_drain     VSS  sky130_fd_pr__nfet_01v8      w=2     l=1.5  nf=1 m=5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* IBST, 0.2 uA
xbst      boost_drain  ngate        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=5    nf=1 m=2  ad=0.29   as=0.29   pd=2.58  ps=2.58
xbstcas   IBST         cascode      boost_drain  VSS  sky130_fd_pr__nfet_01v8      w=2     l=1.5  nf=1 m=2  ad=0.58   as=0.58   pd=4.58  ps=4.58

* ISEQ, 0.1 uA
xseq      seq_drain    ngate        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=5    nf=1      ad=0.29   as=0.29   pd=2.58  ps=2.58
xseqcas   ISEQ         cascode      seq_drain    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1.5  nf=1      ad=0.58   as=0.58   pd=4.58  ps=4.58

* --- Ready ------------------------------------------------------------------
* A pfet copy of 0.18 uA against one 0.1 uA nfet unit lifts rdy_sense once the
* core runs. While the start node is high the chain holds it low, and with no
* bias both copies are off, so READY stays low until the core carries current.
xrdyp     rdy_sense    pgate        VIN          VIN  sky130_fd_pr__pfet_01v8      w=4     l=4    nf=1 m=4  ad=1.16   as=1.16   pd=8.58  ps=8.58
xrdyn     rdy_sense    ngate        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=5    nf=1      ad=0.29   as=0.29   pd=2.58  ps=2.58
xrdyclr   rdy_sense    start        VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.25 nf=1      ad=0.29   as=0.29   pd=2.58  ps=2.58
xrdyb_p   readyb       rdy_sense    VIN          VIN  sky130_fd_pr__pfet_01v8      w=1     l=0.25 nf=1      ad=0.29   as=0.29   pd=2.58  ps=2.58
xrdyb_n   readyb       rdy_sense    VSS          VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=0.25 nf=1      ad=0.145  as=0.145  pd=1.58  ps=1.58
xrdy_p    READY        readyb       VIN          VIN  sky130_fd_pr__pfet_01v8      w=2     l=0.25 nf=1      ad=0.58   as=0.58   pd=4.58  ps=4.58
xrdy_n    READY        readyb       VSS          VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.25 nf=1      ad=0.29   as=0.29   pd=2.58  ps=2.58

* hold-down, 130 fF to VSS
* The ramp couples rdy_sense up through the drain of xrdyp before either copy
* conducts. The capacitor keeps it low, and delays READY's rise until IEA is
* past half its value.
xrdycap   VSS          rdy_sense    VSS          VSS  sky130_fd_pr__nfet_01v8      w=4     l=4    nf=1      ad=1.16   as=1.16   pd=8.58  ps=8.58

.ends chevlo_bias
