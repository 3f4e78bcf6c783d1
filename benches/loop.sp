Chevlo loop gain by Tian's method at four loads
* ============================================================================
* loop.sp : loop gain and phase margin, four loads in turn
* ============================================================================
* One copy of the five blocks, wired as the top cell wires them, with the loop
* broken between the divider tap (fbd) and the amplifier input (fbi). The
* break holds a series voltage source and a shunt current source into fbd.
* Run 1 drives the voltage source, run 2 the current source, and
* loop_pm.py combines the two into the loop gain. Both inputs of the amplifier
* are capacitive near 10 MHz, so a voltage injection alone would read high.
*
* The four loads run one after another on the same copy: the control section
* sets the load, the range and the starting guess of the gate line for each
* and rebuilds the circuit. Four copies in one matrix failed their operating
* point at ss_cold with the core extracted, while each copy alone converges.
* Each analysis solves its own operating point. The first of each load is
* written out from its ac run and checked, and loop_pm.py refuses a log in
* which any of them failed to converge.
*
* The sweeps start at 10 mHz, where loop_pm.py reads the sense of each loop at
* DC. The load-tracking path can close a positive-feedback loop around the
* amplifier whose pole lies below 10 Hz.
*
* At 10 mA a third run holds the pass array's gate at AC, so the sense
* fingers no longer follow GATE. The amplifier's gain from FBI to GATE with
* the gate free against held gives the gain of that inner sense loop.

.param iload = 5u
.param hirange = 0
.param vsg = 0.6

.include loop_break.sp

.control
set num_threads=1
* case k: load, range (0 low, 1 high) and the pass Vsg of the guess
set loads = ( 5u 1m 50u 10m )
set ranges = ( 0 0 1 1 )
set vsgs = ( 0.6 0.85 0.65 1.1 )
let n = 1
while n <= 4
  set a = $loads[$&n]
  set b = $ranges[$&n]
  set c = $vsgs[$&n]
  alterparam iload = $a
  alterparam hirange = $b
  alterparam vsg = $c
  reset
  set m = "$&n"
* run 1, voltage injection
  ac dec 20 10m 1g
  wrdata loop_v_{$m}.txt v(fbd) v(fbi)
  if n = 4
    wrdata loop_gate_{$m}.txt v(xloop.gate) v(fbi)
  end
  setplot previous
  wrdata loop_op_{$m}.txt v(vout) v(fbd) v(fbi)
* run 2, current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 10m 1g
  wrdata loop_i_{$m}.txt i(vinj)
  if n = 4
    alter vinj acmag = 1
    alter iinj acmag = 0
    alter l.xloop.lhold = 1e9
    alter c.xloop.chold = 1
    ac dec 20 10m 10
    wrdata loop_held_{$m}.txt v(xloop.gate) v(fbi)
  end
  let n = n + 1
end
.endc
.end
