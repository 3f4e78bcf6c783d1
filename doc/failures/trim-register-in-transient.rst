=============================================
Trim register cells settling wrongly in a run
=============================================

Symptom
=======

The start bench read code 19 on TRIM at ss_cold after the 100 us ramp (row
``start_trim_code``, sign-off runs of 0e13aad and 16e252f), where the register's
reset must leave code 16. At the end of that run trim0's output stood at 1.156 V
with VIN at 1.124 V, which no gate can drive. The first brown-out runs of the
bias and the register's cells alone then latched code 21 for a shifted-in 5 at
ss_cold, and codes 1 and 31 at ss_hot and ff_hot, with READY high throughout and
for dips as shallow as 1.3 V.

Cause
=====

Two causes, both in the simulation and neither in the circuit. On the 100 us
ramp the start bench held its step at 50 ns, and READY's rise, which releases
the register's reset, fell inside one step: the solver settled two slave latches
in the wrong state. With steps under 1 ns over the release the code was 16.

In the brown-out deck the register alone, on an ideal 1.8 V supply and with no
bias, shifted code 5 in wrongly at ss_cold, ss_hot or ff_hot with step limits of
200 ns, 5 ns and 1 ns, under the trapezoidal rule and under Gear alike. The
kit's cell netlists carry no junction or wiring capacitance, so the flops' inner
nodes hold only gate charge, and a latch's outcome then turns on the solver's
step. The first stimulus also changed TRIM_DATA on the clock's falling edge,
which let a bit race through both latches at ss_cold.

Attempts
========

1. Gear integration in the brown-out deck: right at ss_cold, wrong at ss_hot
   (code 1) and ff_hot (code 31). Not kept.
2. Breakpoints every 2.5 ns over the whole shift, trapezoidal rule: still wrong
   at ss_cold. Not kept.
3. TRIM_DATA moved to a quarter period after the clock's falling edge, and
   1 fF from every node to ground (``cshunt``), an estimate of each node's
   wiring: the register alone latched 5 at every corner with 200 ns and 5 ns
   steps. Kept in the brown-out deck, which holds only the bias and the
   register's cells.

Fix
===

The start bench and the brown-out deck take steps of about 1 ns while READY
moves between 10 % and 90 % of VIN, and of about 10 ns while the bias's
rdy_sense approaches the trip point of READY's inverters
(``benches/ready_steps.sp``), and a run whose TRIM outputs end 10 mV or more off
a rail gives no code (``benches/trim_code.py``). The start bench keeps the whole
circuit as it is, without ``cshunt``. Its code is 16 at every corner on both
ramps, and the brown-out deck gives 5 or 16 at every depth and corner (README,
section 9).
