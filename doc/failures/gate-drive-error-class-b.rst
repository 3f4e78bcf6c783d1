=====================================================
Error-driven class-B gate drive oscillates with 200 pF
=====================================================

Symptom
=======

Two gate drives whose current grows with the output error were tried in
``chevlo_comp`` on the schematic, with the step bench at tt and a 1.6 V input
(``signoff sim signoff/chevlo.toml step --corner tt --schematic``, and the same
deck rerun with the drive's inner nodes saved).

Both sense the error with common-gate pfets whose sources sit on VSNS and whose
gates are held at the average of VOUT (a replica diode at the reference current,
then 1 MOhm and 5 pF, 5 us). The pull-down sense carries twice its sink and the
pull-up sense half of its sink, so each half stays off until VOUT moves about
25 mV from its average.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Drive
     - Result, tt, 1.6 V, schematic
   * - 1
     - booster removed; each sense drain swings rail to rail and switches a
       class-B output device (x4 nfet mirror down, x4 pfet mirror up)
     - undershoot 341.8 mV, peak 1.357 V during the rising load; the two
       halves take turns at about 20 ns a cycle, and the falling step never
       settles
   * - 2
     - booster kept; the error halves are current-mode (sink minus sense
       into a diode, x32 onto the gate line), the pull-up half cut by a
       bound finger of 20 um against 0.2 uA
     - undershoot 136.2 mV (146.5 mV before), peak 1.262 V (1.218 V
       before); after the falling step VOUT cycles between 1.168 V and
       1.243 V at about 4 us a cycle at 50 uA

Cause
=====

A drive current proportional to the error G e charges the gate line, so the
gate voltage is the integral of the error, and the pass current charges
200 pF, a second integral. The only damping is the Miller capacitor, which
gives the gate line the proportional term Cc s. With C_g the gate line and
C_L the output, the loop

    L(s) = (G + Cc s) gm_pass / (C_g C_L s^2)

has its zero at G / Cc, and it is stable with margin only when that zero lies
below the crossover Cc gm_pass / (C_g C_L), that is

    G < Cc^2 gm_pass / (C_g C_L)

With Cc = 3.7 pF, C_g about 8 pF and C_L = 204 pF this is 13 uS at 50 uA
(gm_pass about 1.6 mS) and about 0.8 mS at 10 mA. A drive that sinks the
100 uA to 300 uA that the load step needs within 50 mV of error has 2 mS to
6 mS, so it limit-cycles at every load, faster where the pass device is
strong and slower at 50 uA. The dead zone keeps the small-signal loop as it
was, but it does not stop the large-signal cycle once the error leaves it.
In attempt 2 the bound finger also acted too late: its node is charged by
0.2 uA through about 40 fF, so it fell 200 ns after the gate line had reached
VIN.

Status
======

Not fixed. An error-driven drive needs a derivative term at least as strong
as its proportional one (the booster supplies it only past its slope
threshold), or a gain that scales with the pass transconductance, or a
low-impedance gate driver inside a compensated three-stage loop (the class-AB
driver of the plan). The rows undershoot_corners, step_peak, release_low and
boost_delay stay on the pending list with the figures of the committed
booster.
