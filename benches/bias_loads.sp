* ============================================================================
* bias_loads.sp : the bias outputs' next-stage input diodes
* ============================================================================
* Each output sinks from a pfet diode the size of the device that takes it:
* IEA the amplifier's reference xpr, IBST the booster's bias input xbr and
* ISEQ the pass array's sequencer input xiseq.

.subckt bias_loads vin iea ibst iseq
xpea   iea    iea    vin    vin  sky130_fd_pr__pfet_01v8  w=1  l=4  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
xpbst  ibst   ibst   vin    vin  sky130_fd_pr__pfet_01v8  w=2  l=4  nf=2  ad=0.29  as=0.58  pd=2.58  ps=5.16
xpseq  iseq   iseq   vin    vin  sky130_fd_pr__pfet_01v8  w=1  l=2  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends bias_loads
