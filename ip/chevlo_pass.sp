* ============================================================================
* chevlo_pass.sp : segmented pfet pass array and range sequencer
* ============================================================================

.subckt chevlo_pass VIN VSS GATE VOUT RANGE ISEQ SNST SNSF TAILHI

* --- Starving reference ------------------------------------------------------
* L = 2 um so the copies hold 0.1 uA while the timing nodes ramp
xiseq             ISEQ         ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xnbias_p          nbias        ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xnbias_n          nbias        nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* --- Range input -------------------------------------------------------------
* Logic at L = 0.25 um, which keeps its hot leakage in the pA range
xrangeb_p         rangeb       RANGE        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrangeb_n         rangeb       RANGE        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrangebuf_p       rangebuf     rangeb       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrangebuf_n       rangebuf     rangeb       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* --- Step 1 ------------------------------------------------------------------
* Slow ramp, 225 fF from 0.1 uA, about 1.8 us
* The sinks are 1.22 times the sources because the inverter threshold
* sits below mid-supply. Rising and falling steps then take equal time.
* The ramp capacitors return to VIN so the chain powers up disabled.
xslow1_ps         slow1_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow1_p          slow1        rangebuf     slow1_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow1_n          slow1        rangebuf     slow1_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow1_ns         slow1_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xslow1_c          slow1        VIN                            sky130_fd_pr__cap_mim_m3_1 w=10.6   l=10.6
xearly1_p         early1       slow1        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xearly1_n         early1       slow1        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* Skew ramp, 18 fF, about 0.2 us of break-before-make
xskew1_ps         skew1_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew1_p          skew1        early1       skew1_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew1_n          skew1        early1       skew1_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew1_ns         skew1_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xskew1_c          skew1        VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlate1_p          late1        skew1        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlate1_n          late1        skew1        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* Gate closes on early and late, pull-up returns on neither
xcloseb1_pa       closeb1      early1       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb1_pb       closeb1      late1        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb1_na       closeb1      early1       closeb1_n    VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb1_nb       closeb1_n    late1        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xclose1_p         close1       closeb1      VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose1_n         close1       closeb1      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb1_pa     releaseb1_p  early1       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb1_pb     releaseb1    late1        releaseb1_p  VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb1_na     releaseb1    early1       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb1_nb     releaseb1    late1        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrelease1_p       release1     releaseb1    VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrelease1_n       release1     releaseb1    VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* --- Step 2 ------------------------------------------------------------------
xslow2_ps         slow2_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow2_p          slow2        late1        slow2_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow2_n          slow2        late1        slow2_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow2_ns         slow2_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xslow2_c          slow2        VIN                            sky130_fd_pr__cap_mim_m3_1 w=10.6   l=10.6
xearly2_p         early2       slow2        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xearly2_n         early2       slow2        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xskew2_ps         skew2_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew2_p          skew2        early2       skew2_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew2_n          skew2        early2       skew2_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew2_ns         skew2_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xskew2_c          skew2        VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlate2_p          late2        skew2        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlate2_n          late2        skew2        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xcloseb2_pa       closeb2      early2       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb2_pb       closeb2      late2        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb2_na       closeb2      early2       closeb2_n    VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb2_nb       closeb2_n    late2        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xclose2_p         close2       closeb2      VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose2_n         close2       closeb2      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb2_pa     releaseb2_p  early2       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb2_pb     releaseb2    late2        releaseb2_p  VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb2_na     releaseb2    early2       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb2_nb     releaseb2    late2        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrelease2_p       release2     releaseb2    VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrelease2_n       release2     releaseb2    VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* --- Step 3 ------------------------------------------------------------------
xslow3_ps         slow3_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow3_p          slow3        late2        slow3_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow3_n          slow3        late2        slow3_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow3_ns         slow3_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xslow3_c          slow3        VIN                            sky130_fd_pr__cap_mim_m3_1 w=10.6   l=10.6
xearly3_p         early3       slow3        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xearly3_n         early3       slow3        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xskew3_ps         skew3_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew3_p          skew3        early3       skew3_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew3_n          skew3        early3       skew3_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew3_ns         skew3_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xskew3_c          skew3        VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlate3_p          late3        skew3        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlate3_n          late3        skew3        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xcloseb3_pa       closeb3      early3       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb3_pb       closeb3      late3        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb3_na       closeb3      early3       closeb3_n    VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb3_nb       closeb3_n    late3        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xclose3_p         close3       closeb3      VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose3_n         close3       closeb3      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb3_pa     releaseb3_p  early3       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb3_pb     releaseb3    late3        releaseb3_p  VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb3_na     releaseb3    early3       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb3_nb     releaseb3    late3        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrelease3_p       release3     releaseb3    VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrelease3_n       release3     releaseb3    VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* --- Step 4 ------------------------------------------------------------------
xslow4_ps         slow4_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow4_p          slow4        late3        slow4_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow4_n          slow4        late3        slow4_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow4_ns         slow4_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xslow4_c          slow4        VIN                            sky130_fd_pr__cap_mim_m3_1 w=10.6   l=10.6
xearly4_p         early4       slow4        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xearly4_n         early4       slow4        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xskew4_ps         skew4_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew4_p          skew4        early4       skew4_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew4_n          skew4        early4       skew4_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew4_ns         skew4_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xskew4_c          skew4        VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlate4_p          late4        skew4        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlate4_n          late4        skew4        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xcloseb4_pa       closeb4      early4       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb4_pb       closeb4      late4        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb4_na       closeb4      early4       closeb4_n    VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb4_nb       closeb4_n    late4        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xclose4_p         close4       closeb4      VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose4_n         close4       closeb4      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb4_pa     releaseb4_p  early4       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb4_pb     releaseb4    late4        releaseb4_p  VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb4_na     releaseb4    early4       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb4_nb     releaseb4    late4        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrelease4_p       release4     releaseb4    VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrelease4_n       release4     releaseb4    VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* --- Step 5 ------------------------------------------------------------------
xslow5_ps         slow5_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow5_p          slow5        late4        slow5_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow5_n          slow5        late4        slow5_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow5_ns         slow5_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xslow5_c          slow5        VIN                            sky130_fd_pr__cap_mim_m3_1 w=10.6   l=10.6
xearly5_p         early5       slow5        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xearly5_n         early5       slow5        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xskew5_ps         skew5_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew5_p          skew5        early5       skew5_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew5_n          skew5        early5       skew5_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew5_ns         skew5_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xskew5_c          skew5        VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlate5_p          late5        skew5        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlate5_n          late5        skew5        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xcloseb5_pa       closeb5      early5       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb5_pb       closeb5      late5        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb5_na       closeb5      early5       closeb5_n    VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb5_nb       closeb5_n    late5        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xclose5_p         close5       closeb5      VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose5_n         close5       closeb5      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb5_pa     releaseb5_p  early5       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb5_pb     releaseb5    late5        releaseb5_p  VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb5_na     releaseb5    early5       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb5_nb     releaseb5    late5        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrelease5_p       release5     releaseb5    VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrelease5_n       release5     releaseb5    VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* --- Step 6 ------------------------------------------------------------------
xslow6_ps         slow6_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow6_p          slow6        late5        slow6_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow6_n          slow6        late5        slow6_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow6_ns         slow6_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xslow6_c          slow6        VIN                            sky130_fd_pr__cap_mim_m3_1 w=10.6   l=10.6
xearly6_p         early6       slow6        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xearly6_n         early6       slow6        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xskew6_ps         skew6_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew6_p          skew6        early6       skew6_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew6_n          skew6        early6       skew6_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew6_ns         skew6_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xskew6_c          skew6        VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlate6_p          late6        skew6        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlate6_n          late6        skew6        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xcloseb6_pa       closeb6      early6       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb6_pb       closeb6      late6        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb6_na       closeb6      early6       closeb6_n    VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb6_nb       closeb6_n    late6        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xclose6_p         close6       closeb6      VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose6_n         close6       closeb6      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb6_pa     releaseb6_p  early6       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb6_pb     releaseb6    late6        releaseb6_p  VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb6_na     releaseb6    early6       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb6_nb     releaseb6    late6        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrelease6_p       release6     releaseb6    VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrelease6_n       release6     releaseb6    VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* --- Step 7 ------------------------------------------------------------------
xslow7_ps         slow7_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow7_p          slow7        late6        slow7_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow7_n          slow7        late6        slow7_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow7_ns         slow7_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xslow7_c          slow7        VIN                            sky130_fd_pr__cap_mim_m3_1 w=10.6   l=10.6
xearly7_p         early7       slow7        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xearly7_n         early7       slow7        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xskew7_ps         skew7_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew7_p          skew7        early7       skew7_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew7_n          skew7        early7       skew7_n      VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew7_ns         skew7_n      nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xskew7_c          skew7        VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlate7_p          late7        skew7        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlate7_n          late7        skew7        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

xcloseb7_pa       closeb7      early7       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb7_pb       closeb7      late7        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb7_na       closeb7      early7       closeb7_n    VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb7_nb       closeb7_n    late7        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xclose7_p         close7       closeb7      VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose7_n         close7       closeb7      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb7_pa     releaseb7_p  early7       VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb7_pb     releaseb7    late7        releaseb7_p  VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb7_na     releaseb7    early7       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb7_nb     releaseb7    late7        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrelease7_p       release7     releaseb7    VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrelease7_n       release7     releaseb7    VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* --- Tail select -------------------------------------------------------------
* One more skew ramp holds TAILHI until segment 7 is pulled up
xlastskew_ps      lastskew_p   ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlastskew_p       lastskew     late7        lastskew_p   VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlastskew_n       lastskew     late7        lastskew_n   VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xlastskew_ns      lastskew_n   nbias        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xlastskew_c       lastskew     VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlastoff_p        lastoff      lastskew     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlastoff_n        lastoff      lastskew     VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xtailb_pa         tailb_p      rangebuf     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtailb_pb         tailb        lastoff      tailb_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtailb_na         tailb        rangebuf     VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xtailb_nb         tailb        lastoff      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xtailhi_p         TAILHI       tailb        VIN          VIN  sky130_fd_pr__pfet_01v8  w=2      l=0.25  nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
xtailhi_n         TAILHI       tailb        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* --- Segment gate switches ---------------------------------------------------
* Transmission gates of 8 um keep each segment's gate pole at 78 MHz or
* more at the array's operating points from 50 uA to 10 mA. Both halves go
* weak near 0.9 V on the gate line at 1.6 V and -40 C, which is above the
* 0.68 V that 50 uA needs there.
* Pull-ups at L = 0.5 um to keep their leakage off the gate line
xpullup1          gate1        release1     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.5   nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtgn1             GATE         close1       gate1        VSS  sky130_fd_pr__nfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtgp1             GATE         closeb1      gate1        VIN  sky130_fd_pr__pfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16

xpullup2          gate2        release2     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.5   nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtgn2             GATE         close2       gate2        VSS  sky130_fd_pr__nfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtgp2             GATE         closeb2      gate2        VIN  sky130_fd_pr__pfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16

xpullup3          gate3        release3     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.5   nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtgn3             GATE         close3       gate3        VSS  sky130_fd_pr__nfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtgp3             GATE         closeb3      gate3        VIN  sky130_fd_pr__pfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16

xpullup4          gate4        release4     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.5   nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtgn4             GATE         close4       gate4        VSS  sky130_fd_pr__nfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtgp4             GATE         closeb4      gate4        VIN  sky130_fd_pr__pfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16

xpullup5          gate5        release5     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.5   nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtgn5             GATE         close5       gate5        VSS  sky130_fd_pr__nfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtgp5             GATE         closeb5      gate5        VIN  sky130_fd_pr__pfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16

xpullup6          gate6        release6     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.5   nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtgn6             GATE         close6       gate6        VSS  sky130_fd_pr__nfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtgp6             GATE         closeb6      gate6        VIN  sky130_fd_pr__pfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16

xpullup7          gate7        release7     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.5   nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtgn7             GATE         close7       gate7        VSS  sky130_fd_pr__nfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtgp7             GATE         closeb7      gate7        VIN  sky130_fd_pr__pfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16

* --- Pass segments -----------------------------------------------------------
* 300 um each, 1.6 mA a segment at ss -40 C with the gate at 0.4 V and
* 0.4 V across, as the kit bins 5 um fingers
xseg0             VOUT         GATE         VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=60  ad=43.5    as=44.95   pd=317.4   ps=328
xseg1             VOUT         gate1        VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=60  ad=43.5    as=44.95   pd=317.4   ps=328
xseg2             VOUT         gate2        VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=60  ad=43.5    as=44.95   pd=317.4   ps=328
xseg3             VOUT         gate3        VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=60  ad=43.5    as=44.95   pd=317.4   ps=328
xseg4             VOUT         gate4        VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=60  ad=43.5    as=44.95   pd=317.4   ps=328
xseg5             VOUT         gate5        VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=60  ad=43.5    as=44.95   pd=317.4   ps=328
xseg6             VOUT         gate6        VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=60  ad=43.5    as=44.95   pd=317.4   ps=328
xseg7             VOUT         gate7        VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=60  ad=43.5    as=44.95   pd=317.4   ps=328

* --- Sense fingers -----------------------------------------------------------
* W = 1.335 um each. A lone narrow finger carries more than its share, so
* against a 300 um segment the ratio is 148 to 181 near 10 mA and about 106
* at 0.1 mA (block alone, tt, ss_cold and ff_hot near 10 mA, tt at 0.1 mA).
xsenset0          SNST         GATE         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef0          SNSF         GATE         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsenset1          SNST         gate1        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef1          SNSF         gate1        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsenset2          SNST         gate2        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef2          SNSF         gate2        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsenset3          SNST         gate3        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef3          SNSF         gate3        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsenset4          SNST         gate4        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef4          SNSF         gate4        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsenset5          SNST         gate5        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef5          SNSF         gate5        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsenset6          SNST         gate6        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef6          SNSF         gate6        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsenset7          SNST         gate7        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef7          SNSF         gate7        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25

.ends chevlo_pass
