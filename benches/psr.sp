Chevlo supply rejection at 10 kHz, 10 mA, high range
* ============================================================================
* psr.sp : supply rejection, 10 mA load
* ============================================================================
* The AC run solves its own operating point, so oplog.py checks the log for
* one that failed to converge after the run.

* --- Supply with the AC source in series ------------------------------------------------
vsup   vsup   0      dc {vdd} ac 1
rsup   vsup   vin    0.5
vref0  vref0  0      0.6
rref   vref0  vref   1k
vrng   rng0   0      {vdd}
rrng   rng0   range  1k

* --- Load ------------------------------------------------------------------------------
cload  vout   0      200p
* the lane's current source, its compliance ending below 0.6 V
bload  vout   0      i = 10m * (1 + tanh((v(vout) - 0.6) / 0.05)) / 2

.include ../ip/chevlo.sp
xdut   vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready chevlo
.include trim_code16.sp

.options klu

.control
set num_threads=1
op
let vdc = v(vout)
echo "psr_op_vout_v = $&vdc"
if abs(vdc - 1.2) < 0.036
  ac dec 20 100 100meg
  wrdata psr_ac.txt v(vin) v(vout)
  meas ac gvin  find vdb(vin)  at=10k
  meas ac gvout find vdb(vout) at=10k
  let psr = gvin - gvout
  echo "psr_10k_db = $&psr"
else
  echo "psr: operating point not regulating, no figure"
end
.endc
.end
