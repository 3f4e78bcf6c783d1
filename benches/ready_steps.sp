* ============================================================================
* ready_steps.sp : time steps under 1 ns around READY's edges
* ============================================================================
* A flip-flop whose reset is released inside one long step can settle to the
* wrong state, so the benches that run the trim register's cells hold the
* time step near 1 ns while READY rises or falls between 10 % and 90 % of VIN.
* While the bias's rdy_sense, which sets READY, approaches the trip point of
* the inverters that drive READY (between 30 % and 60 % of VIN; READY switched
* at 44 % at tt on a 10 us ramp and at 55 % on a 1 ms one), the steps are held
* near 10 ns, so that no step can carry READY across its band. The oscillator
* runs only inside these bands, at 200 MHz or 20 MHz, and each edge of its
* bridge is a breakpoint. After a breakpoint the step restarts at a tenth of
* the spacing and at most doubles, so breakpoints 2.5 ns apart hold every
* step to about 1 ns. Below 0.6 V of input READY follows about half of VIN
* before the bias's inverters work, so the bands stay shut there. The
* subcircuit reads VIN, READY and rdy_sense and loads none of them.
*
* An XSPICE device sets trtol to 1 for the whole run unless the deck gives
* xtrtol, so every deck that includes this one gives .options xtrtol=7, the
* default trtol.

.subckt ready_steps vin ready sense
bband  band  0  v = (v(vin) > 0.6) * (v(sense) > 0.3 * v(vin)) * (v(ready) < 0.9 * v(vin))
+                * max(v(ready) > 0.1 * v(vin), 0.5 * (v(sense) < 0.6 * v(vin)))
aosc   band  clock  osc
adac   [clock]  [tick]  bridge
rtick  tick  0  1k
.model osc    d_osc(cntl_array=[0 0.25 0.5 0.75 1] freq_array=[1 1 20meg 200meg 200meg]
+                   duty_cycle=0.5 init_phase=0)
.model bridge dac_bridge(out_low=0 out_high=1 t_rise=2.5n t_fall=2.5n)
.ends ready_steps
