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

* --- Sequencer ---------------------------------------------------------------
* Step k follows step k-1 while RANGE is high and step k+1 while it is low.
* The segments close 1 to 7 and open 7 to 1, and a RANGE edge in mid-sequence
* turns the chain round from wherever it stands.
xstep1            VIN          VSS          ISEQ         nbias        rangebuf     rangeb       VIN          late2        late1        close1       closeb1      release1     chevlo_pass_step
xstep2            VIN          VSS          ISEQ         nbias        rangebuf     rangeb       late1        late3        late2        close2       closeb2      release2     chevlo_pass_step
xstep3            VIN          VSS          ISEQ         nbias        rangebuf     rangeb       late2        late4        late3        close3       closeb3      release3     chevlo_pass_step
xstep4            VIN          VSS          ISEQ         nbias        rangebuf     rangeb       late3        late5        late4        close4       closeb4      release4     chevlo_pass_step
xstep5            VIN          VSS          ISEQ         nbias        rangebuf     rangeb       late4        late6        late5        close5       closeb5      release5     chevlo_pass_step
xstep6            VIN          VSS          ISEQ         nbias        rangebuf     rangeb       late5        late7        late6        close6       closeb6      release6     chevlo_pass_step
xstep7            VIN          VSS          ISEQ         nbias        rangebuf     rangeb       late6        VSS          late7        close7       closeb7      release7     chevlo_pass_step

* --- Tail select -------------------------------------------------------------
* Segment 1 is always the last one out, so release1 alone holds the tail.
* The hold rises at once with release1, before segment 1 can close, and falls
* one skew ramp after the segment's pull-up returns. A RANGE fall that meets
* step 1 mid-ramp then keeps the tail on rather than pulsing it later.
xlastskew_ps      lastskew_p   ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlastskew_p       lastskew     release1     lastskew_p   VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlastskew_n       lastskew     release1     VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xlastskew_c       lastskew     VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlastoff_p        lastoff      lastskew     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlastoff_n        lastoff      lastskew     VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xtailb_pa         tailb_p      rangebuf     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtailb_pb         tailb        lastoff      tailb_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xtailb_na         tailb        rangebuf     VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xtailb_nb         tailb        lastoff      VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xtailhi_p         TAILHI       tailb        VIN          VIN  sky130_fd_pr__pfet_01v8  w=2      l=0.25  nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
xtailhi_n         TAILHI       tailb        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* --- Segment 0 ---------------------------------------------------------------
* Sized as a switched segment, with the gate line as its gate
xseg0             VOUT         GATE         VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=10  ad=43.5    as=52.2    pd=302.9   ps=363.48
xsenset0          SNST         GATE         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef0          SNSF         GATE         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25

* --- Switched segments -------------------------------------------------------
xsegment1         VIN          VSS          GATE         VOUT         close1       closeb1      release1     SNST         SNSF         chevlo_pass_segment
xsegment2         VIN          VSS          GATE         VOUT         close2       closeb2      release2     SNST         SNSF         chevlo_pass_segment
xsegment3         VIN          VSS          GATE         VOUT         close3       closeb3      release3     SNST         SNSF         chevlo_pass_segment
xsegment4         VIN          VSS          GATE         VOUT         close4       closeb4      release4     SNST         SNSF         chevlo_pass_segment
xsegment5         VIN          VSS          GATE         VOUT         close5       closeb5      release5     SNST         SNSF         chevlo_pass_segment
xsegment6         VIN          VSS          GATE         VOUT         close6       closeb6      release6     SNST         SNSF         chevlo_pass_segment
xsegment7         VIN          VSS          GATE         VOUT         close7       closeb7      release7     SNST         SNSF         chevlo_pass_segment

.ends chevlo_pass

* --- Switched segment --------------------------------------------------------
.subckt chevlo_pass_segment VIN VSS GATE VOUT CLOSE CLOSEB RELEASE SNST SNSF

* Pull-up at L = 0.5 um to keep its leakage off the gate line
xpullup           segment_gate RELEASE      VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.5   nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58

* Transmission gate of 8 um keeps the segment's gate pole at 78 MHz or
* more at the array's operating points from 50 uA to 10 mA. Both halves go
* weak near 0.9 V on the gate line at 1.6 V and -40 C, which is above the
* 0.68 V that 50 uA needs there.
xtgn              GATE         CLOSE        segment_gate VSS  sky130_fd_pr__nfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16
xtgp              GATE         CLOSEB       segment_gate VIN  sky130_fd_pr__pfet_01v8  w=8      l=0.25  nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16

* 300 um in 30 um fingers, which keeps the extracted array to 80 fingers.
* 1.14 mA a segment at ss -40 C with the gate at 0.4 V and 0.4 V across.
xseg              VOUT         segment_gate VIN          VIN  sky130_fd_pr__pfet_01v8  w=300    l=0.25  nf=10  ad=43.5    as=52.2    pd=302.9   ps=363.48

* W = 1.335 um each. A lone narrow finger carries more than its share, so
* against a segment the ratio is 145 to 156 at 1.25 mA a segment and 104 at
* 12.5 uA (one segment and one finger, 1.2 V on both drains, tt, ss -40 C at
* 1.6 V and ff 105 C at 1.95 V, 12.5 uA at tt).
xsenset           SNST         segment_gate VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25
xsensef           SNSF         segment_gate VIN          VIN  sky130_fd_pr__pfet_01v8  w=1.335  l=0.25  nf=1   ad=0.38715 as=0.38715 pd=3.25    ps=3.25

.ends chevlo_pass_segment

* --- Sequencer step ----------------------------------------------------------
.subckt chevlo_pass_step VIN VSS ISEQ NBIAS RANGE RANGEB BELOW ABOVE LATE CLOSE CLOSEB RELEASE

* Slow ramp, 175 fF from 0.1 uA. The drawn step adds about 26 fF of wiring
* here and 14 fF on the skew node, so the capacitor is cut from 231 fF to
* keep the seven steps inside t_RANGE at ss -40 C.
* The sinks are 1.22 times the sources because the inverter threshold
* sits below mid-supply. Rising and falling steps then take equal time.
* The ramp capacitors return to VIN so the chain powers up disabled.
* The ramp's gate is ABOVE or (RANGE and BELOW), an AOI21 with the
* inverter's sizes inside the starved pair, so a reversal turns the ramp
* round from where it stands. The pfet on ABOVE sits on the source side,
* because beside the ramp it tied the stack's middle node to it while ABOVE
* is low and slowed the rising sequence by 2.4 % at ss -40 C.
xslow_ps          slow_p       ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow_pa          slow_m       ABOVE        slow_p       VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow_pr          slow         RANGE        slow_m       VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow_pb          slow         BELOW        slow_m       VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xslow_na          slow         ABOVE        slow_n       VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow_nr          slow         RANGE        slow_r       VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow_nb          slow_r       BELOW        slow_n       VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xslow_ns          slow_n       NBIAS        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xslow_c           slow         VIN                            sky130_fd_pr__cap_mim_m3_1 w=9.2    l=9.2
xearly_p          early        slow         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xearly_n          early        slow         VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* Skew ramp, 18 fF, about 0.2 us of break-before-make. It moves only while
* RANGE agrees with early and holds otherwise, so a RANGE edge inside the gap
* stops it and the switch neither closes nor releases after the turn. A
* closing of 0.1 us begun after RANGE fell took VOUT to 1.55 V (ss_cold,
* 1 mA, the other blocks extracted).
xskew_ps          skew_p       ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew_pr          skew_q       RANGE        skew_p       VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew_p           skew         early        skew_q       VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xskew_n           skew         early        skew_r       VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew_nr          skew_r       RANGE        skew_n       VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xskew_ns          skew_n       NBIAS        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
xskew_c           skew         VIN                            sky130_fd_pr__cap_mim_m3_1 w=3      l=3
xlate_p           LATE         skew         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xlate_n           LATE         skew         VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

* Gate closes on early and late, pull-up returns on neither.
* The closing edges are starved, so the segment's gate comes down from VIN
* through the pfet half while CLOSEB falls and through the nfet half while
* CLOSE rises, and the loop takes the charge as it arrives. Switched at once,
* the charge of a segment turned back after its pull-up had returned dropped
* VOUT by 45 mV at ss -40 C and 1 mA. The opening edges stay fast for
* break-before-make. Both closing edges move only while RANGE is high, so a
* RANGE fall in mid-close holds the switch where it stands until early returns.
xcloseb_pa        CLOSEB       early        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb_pb        CLOSEB       LATE         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xcloseb_na        CLOSEB       early        closeb_n     VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb_nb        closeb_n     LATE         closeb_r     VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xcloseb_nr        closeb_r     RANGE        closeb_s     VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
* same sink as the ramps', about 0.12 uA into xtgp's gate
xcloseb_ns        closeb_s     NBIAS        VSS          VSS  sky130_fd_pr__nfet_01v8  w=1.22   l=2     nf=1   ad=0.3538  as=0.3538  pd=3.02    ps=3.02
* same source as the ramps', about 0.1 uA into xtgn's gate
xclose_ps         close_p      ISEQ         VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=2     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose_pr         close_q      RANGEB       close_p      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose_p          CLOSE        CLOSEB       close_q      VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xclose_n          CLOSE        CLOSEB       VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb_pa      releaseb_p   early        VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb_pb      releaseb     LATE         releaseb_p   VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xreleaseb_na      releaseb     early        VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xreleaseb_nb      releaseb     LATE         VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
xrelease_p        RELEASE      releaseb     VIN          VIN  sky130_fd_pr__pfet_01v8  w=1      l=0.25  nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
xrelease_n        RELEASE      releaseb     VSS          VSS  sky130_fd_pr__nfet_01v8  w=0.5    l=0.25  nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58

.ends chevlo_pass_step
