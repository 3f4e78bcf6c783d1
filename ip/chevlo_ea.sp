* ============================================================================
* chevlo_ea.sp : folded-cascode error amplifier, load-tracking bias
* ============================================================================

.subckt chevlo_ea VIN VSS VREF FB GATE IEA TAILHI SNST SNSF

* --- Reference, 0.5 uA from the bias block ---------------------------------------
xpr   IEA            IEA            VIN            VIN            sky130_fd_pr__pfet_01v8      w=1     l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Tail ----------------------------------------------------------------------
* low range 0.41 uA, high range another 0.67 uA, sensed current on top;
* both widths from the sizing run sizing/runs/chevlo
xpt0  SNST           IEA            VIN            VIN            sky130_fd_pr__pfet_01v8      w=0.825 l=4    nf=1  ad=0.23925 as=0.23925 pd=2.23   ps=2.23
xps1  tail_switch    low_range      VIN            VIN            sky130_fd_pr__pfet_01v8      w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xpt1  SNST           IEA            tail_switch    VIN            sky130_fd_pr__pfet_01v8      w=1.33  l=4    nf=1  ad=0.3857 as=0.3857 pd=3.24   ps=3.24

* --- Input pair ----------------------------------------------------------------
* 120 um2 each for offset; n-well on the sources so the pair keeps its
* headroom at 1.3 V during start-up
xm1   fold_a         FB             SNST           SNST           sky130_fd_pr__pfet_01v8_lvt  w=80    l=1.5  nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9
xm2   fold_b         VREF           SNST           SNST           sky130_fd_pr__pfet_01v8_lvt  w=80    l=1.5  nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9

* --- Folding sinks, fixed part -------------------------------------------------
* long and narrow: strong inversion keeps their offset weight low
xpn   sink_bias      IEA            VIN            VIN            sky130_fd_pr__pfet_01v8      w=0.9   l=4    nf=1  ad=0.261  as=0.261  pd=2.38   ps=2.38
xnb   sink_bias      sink_bias      VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xn1   fold_a         sink_bias      VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xn2   fold_b         sink_bias      VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* --- Folding sinks, high-range part --------------------------------------------
xn1h  fold_a         sink_bias      sink_switch_a  VSS            sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xn2h  fold_b         sink_bias      sink_switch_b  VSS            sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xns1  sink_switch_a  TAILHI         VSS            VSS            sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xns2  sink_switch_b  TAILHI         VSS            VSS            sky130_fd_pr__nfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* --- Folding sinks, sensed part ------------------------------------------------
* xnsc copies the input pair at the same current density with its gate on
* VREF, so SNSF sits at the tail voltage and finger F sees the same drain
* voltage as finger T
* 1.6 um by 1 um fingers, 0.1 V of saturation at 60 uA. Longer fingers
* matched better but loaded sense_sink with 5.8 pF, which the low range's
* few microamps charge too slowly for its load step.
xnsc  sense_sink     VREF           SNSF           SNSF           sky130_fd_pr__pfet_01v8_lvt  w=160   l=1.5  nf=16 ad=23.2   as=26.1   pd=164.6  ps=185.2
xnsd  sense_sink     sense_sink     VSS            VSS            sky130_fd_pr__nfet_01v8      w=64    l=1    nf=40 ad=9.28 as=9.744 pd=75.6 ps=79.38
xn1s  fold_a         sense_sink     VSS            VSS            sky130_fd_pr__nfet_01v8      w=38.4  l=1    nf=24 ad=5.568 as=6.032 pd=45.36 ps=49.14
xn2s  fold_b         sense_sink     VSS            VSS            sky130_fd_pr__nfet_01v8      w=38.4  l=1    nf=24 ad=5.568 as=6.032 pd=45.36 ps=49.14

* --- Sense-loop sign ------------------------------------------------------------
* 2.5 % of SNSF more under the mirror's diode, in full band. It costs 7.6 mV
* of droop at 10 mA at ff_hot, and 1.1 % already holds the sign at 3 sigma.
xn1k  fold_a         sense_sink     VSS            VSS            sky130_fd_pr__nfet_01v8      w=1.6   l=1    nf=1  ad=0.464 as=0.464 pd=3.78 ps=3.78

* --- Folding sinks, low-range sensed part ----------------------------------------
* 0.1 of SNSF a sink, and another 7.5 % on fold_a because the low range's
* common-mode slope spreads the sign further; both on switches that
* low_range closes. With 5 % one sample of 30 at 1 mA kept a positive sign
xn1l  fold_a         sense_sink     low_switch_a   VSS            sky130_fd_pr__nfet_01v8      w=6.4   l=1    nf=4  ad=0.928 as=1.392 pd=7.56 ps=11.34
xn1m  fold_a         sense_sink     low_switch_a   VSS            sky130_fd_pr__nfet_01v8      w=4.8   l=1    nf=3  ad=0.928 as=0.928 pd=7.56 ps=7.56
xn2l  fold_b         sense_sink     low_switch_b   VSS            sky130_fd_pr__nfet_01v8      w=6.4   l=1    nf=4  ad=0.928 as=1.392 pd=7.56 ps=11.34
xnl1  low_switch_a   low_range      VSS            VSS            sky130_fd_pr__nfet_01v8      w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xnl2  low_switch_b   low_range      VSS            VSS            sky130_fd_pr__nfet_01v8      w=2     l=0.5  nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* --- Cascode biases ------------------------------------------------------------
* fold_cascode puts the fold nodes near 0.3 V, mirror_cascode leaves about
* 0.4 V across the mirror
xpc1  fold_cascode   IEA            VIN            VIN            sky130_fd_pr__pfet_01v8      w=0.5   l=4    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xnc1  fold_cascode   fold_cascode   VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.5   l=10   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xnc2  mirror_cascode sink_bias      VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.5   l=12   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
xpc2  mirror_cascode mirror_cascode VIN            VIN            sky130_fd_pr__pfet_01v8      w=0.5   l=3    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* --- Cascodes -------------------------------------------------------------------
* the pfet cascodes are wide so that their Vsg moves little when the sensed
* excess raises the branch current tenfold, which keeps the mirror saturated
xn3   mirror_gate    fold_cascode   fold_a         VSS            sky130_fd_pr__nfet_01v8      w=10    l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xn4   GATE           fold_cascode   fold_b         VSS            sky130_fd_pr__nfet_01v8      w=10    l=0.5  nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58
xp3   mirror_gate    mirror_cascode mirror_a       VIN            sky130_fd_pr__pfet_01v8      w=32    l=0.5  nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74
xp4   GATE           mirror_cascode mirror_b       VIN            sky130_fd_pr__pfet_01v8      w=32    l=0.5  nf=4  ad=4.64   as=6.96   pd=33.16  ps=49.74

* --- Mirror load ----------------------------------------------------------------
* W/L of 8 leaves the diode 0.3 V above ground with 6 uA of branch
* current at ss -40 C and 1.6 V, where W/L of 1 crushed the cascode
xp1   mirror_a       mirror_gate    VIN            VIN            sky130_fd_pr__pfet_01v8      w=16    l=2    nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16
xp2   mirror_b       mirror_gate    VIN            VIN            sky130_fd_pr__pfet_01v8      w=16    l=2    nf=2  ad=2.32  as=4.64  pd=16.58  ps=33.16

* --- Range inverter ----------------------------------------------------------
xpi   low_range      TAILHI         VIN            VIN            sky130_fd_pr__pfet_01v8      w=1     l=0.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xni   low_range      TAILHI         VSS            VSS            sky130_fd_pr__nfet_01v8      w=0.5   l=0.5  nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

.ends chevlo_ea
