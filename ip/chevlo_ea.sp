* ============================================================================
* chevlo_ea.sp : folded-cascode error amplifier, load-tracking bias
* ============================================================================
* FB drives the diode side of the fold, so GATE rises with FB. SNST is the
* tail node itself: the sense fingers of the pass array source the sensed
* load current straight into it. SNSF is a second sense current, mirrored into
* the folding sinks at 0.6 of itself a sink, so each sink carries 20 % more
* sensed current than its input device delivers and the cascode branches can
* never starve on sense mismatch.

.subckt chevlo_ea VIN VSS VREF FB GATE IEA TAILHI SNST SNSF

* --- Reference, 0.5 uA from the bias block ---------------------------------------
xpr   IEA    IEA    VIN    VIN    sky130_fd_pr__pfet_01v8      w=1     l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Tail ----------------------------------------------------------------------
* low range 0.4 uA, high range another 0.8 uA, sensed current on top
xpt0  SNST   IEA    VIN    VIN    sky130_fd_pr__pfet_01v8      w=0.8   l=4    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18
xps1  ph     hib    VIN    VIN    sky130_fd_pr__pfet_01v8      w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpt1  SNST   IEA    ph     VIN    sky130_fd_pr__pfet_01v8      w=1.6   l=4    nf=1  ad=0.464  as=0.464  pd=3.78   ps=3.78

* --- Input pair ----------------------------------------------------------------
* 120 um2 each for offset; n-well on the sources so the pair keeps its
* headroom at 1.3 V during start-up
xm1   fa     FB     SNST   SNST   sky130_fd_pr__pfet_01v8_lvt  w=80    l=1.5  nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xm2   fbn    VREF   SNST   SNST   sky130_fd_pr__pfet_01v8_lvt  w=80    l=1.5  nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9

* --- Folding sinks, fixed part -------------------------------------------------
* long and narrow: strong inversion keeps their offset weight low
xpn   vbn    IEA    VIN    VIN    sky130_fd_pr__pfet_01v8      w=0.9   l=4    nf=1  ad=0.261  as=0.261  pd=2.38   ps=2.38
xnb   vbn    vbn    VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xn1   fa     vbn    VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xn2   fbn    vbn    VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* --- Folding sinks, high-range part --------------------------------------------
xn1h  fa     vbn    sa     VSS    sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xn2h  fbn    vbn    sb     VSS    sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xns1  sa     TAILHI VSS    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xns2  sb     TAILHI VSS    VSS    sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Folding sinks, sensed part ------------------------------------------------
* wide for 0.1 V of saturation at 60 uA
* xnsc copies the input pair at the same current density with its gate on
* VREF, so SNSF sits at the tail voltage and finger F sees the same drain
* voltage as finger T
xnsc  snsm   VREF   SNSF   SNSF   sky130_fd_pr__pfet_01v8_lvt  w=160   l=1.5  nf=16 ad=23.2   as=26.1   pd=164.6  ps=185.2
xnsd  snsm   snsm   VSS    VSS    sky130_fd_pr__nfet_01v8      w=64    l=1    nf=8  ad=9.28   as=11.6   pd=66.32  ps=82.9
xn1s  fa     snsm   VSS    VSS    sky130_fd_pr__nfet_01v8      w=38.4  l=1    nf=8  ad=5.568  as=6.96   pd=40.72  ps=50.9
xn2s  fbn    snsm   VSS    VSS    sky130_fd_pr__nfet_01v8      w=38.4  l=1    nf=8  ad=5.568  as=6.96   pd=40.72  ps=50.9

* --- Cascode biases ------------------------------------------------------------
* vbnc puts the fold nodes near 0.3 V, vbpc leaves about 0.4 V across the mirror
xpc1  vbnc   IEA    VIN    VIN    sky130_fd_pr__pfet_01v8      w=0.5   l=4    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xnc1  vbnc   vbnc   VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5   l=10   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xnc2  vbpc   vbn    VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xpc2  vbpc   vbpc   VIN    VIN    sky130_fd_pr__pfet_01v8      w=0.5   l=3    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* --- Cascodes -------------------------------------------------------------------
* the pfet cascodes are wide so that their Vsg moves little when the sensed
* excess raises the branch current tenfold, which keeps the mirror saturated
xn3   d      vbnc   fa     VSS    sky130_fd_pr__nfet_01v8      w=10    l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xn4   GATE   vbnc   fbn    VSS    sky130_fd_pr__nfet_01v8      w=10    l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xp3   d      vbpc   pa     VIN    sky130_fd_pr__pfet_01v8      w=32    l=0.5  nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74
xp4   GATE   vbpc   pb     VIN    sky130_fd_pr__pfet_01v8      w=32    l=0.5  nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74

* --- Mirror load ----------------------------------------------------------------
xp1   pa     d      VIN    VIN    sky130_fd_pr__pfet_01v8      w=4     l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xp2   pb     d      VIN    VIN    sky130_fd_pr__pfet_01v8      w=4     l=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* --- Range inverter ----------------------------------------------------------
xpi   hib    TAILHI VIN    VIN    sky130_fd_pr__pfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xni   hib    TAILHI VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.5   l=0.5  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

.ends chevlo_ea
