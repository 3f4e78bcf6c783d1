=====================================================
Model card that moved with the machine's rounding
=====================================================

Symptom
=======

The same circuits gave model_undershoot 0.94 % on another 8-core machine and
5.06 % here, because the booster fit landed on another card there. Here the
card was the same from run to run, but the block data of one model bench run
at tt with every value moved by one part in 1e9 gave another card: the
high-range booster fit ended at a cost of 8.33 against 8.78 to 8.87 from the
same data unmoved, and the pull-up half's hold fit at 0.557 against 6.31.

Cause
=====

The booster, hold and sink responses were integrated by odeint with a relative
tolerance of 1e-6, and its own choice of steps changes with every parameter.
least_squares took its Jacobian by differences of about 1.5e-8 of each
parameter, so the Jacobian was mostly that noise. The fits did not stop at
their counts as supposed. The booster fits stopped on the step test after
21 to 39 of their 300 evaluations, the hold fits after 29 to 71 of 100, and
one hold fit of the moved data reached its count, each wherever the noise had
left it.

Fix
===

The three responses are integrated by fixed steps of the two-stage Rosenbrock
method ROS2 on a uniform grid (0.1 ns in the high range and 0.75 ns in the low
range, 0.2 ns for the hold), all runs and parameter sets at once. The
response is then a smooth function of the parameters, the Jacobian is a
forward difference of 1e-7, and every fit of the card ends on least_squares'
own tests at a tolerance of 1e-12 or is refused as not converged. Three
further causes of movement came out on the way and were mended.

- The pull-up half has no regulating stage, and its fitted gain A fell to
  zero, after which its swing Vst moved nothing and stayed where the path left
  it (13.5 % apart between the two copies). The pull-up half's A is held at
  zero and its Vst at its start.
- A sample that a breakpoint puts exactly on the edge or the window's end
  fell out of the window when rounding moved the edge by 1e-15 s, and the
  booster cost moved by 0.1 %. The window takes 1 ps of slack.
- The hold fit at 0.1 ns took 89 s of the high range's 124 s. At 0.2 ns it
  takes 41 s, and the sense and diode nodes, which the hold does not touch,
  are integrated once per fit. The known-answer test of the hold fit failed
  with its truth made by the whole booster at 0.1 ns, because the fit then
  stood a stronger hold device in for a slower node (Kh at its bound), so its
  truth comes from the hold fit's own integration.

The test ``tests/test_model_card.py`` fits the card on the block runs of a
model bench run at tt kept in ``tests/cases/model_fit`` and on a copy moved by
one part in 1e9. Every fit converged inside its count, and the largest move of
a parameter was 1.2e-4 (hi_d_cd, at its lower bound). On the sign-off block
data at tt the model bench gave model_undershoot 7.2 % (117.9 mV against
127.0 mV), and its block fits took 73 s for the high range and 52 s for the
low range against 116 s and 111 s before.

The model bench at the four corners on the circuits of 724151d then showed
the counts too tight away from tt: at ff_hot the low range's booster fit had
not converged at 300 evaluations, at ss_hot a hold fit had not at 100, and at
ss_cold the slowest took 146 of 300 and 92 of 100. Each was refused as the
bench should, so the agreement table had no figure at those corners. The
counts are now 1000 for the booster and 400 for the hold; a fit that
converges is not moved by the count, so the runs at tt are the same.

Convergence at the four corners
===============================

With those counts the bench still refused two corners. At ss_hot the
pull-up half's hold fit from its first start (hold_up_1) was lowering its
cost from 3.06783 to 3.06779 over its 338th to 340th evaluations and had not
converged at 400, and at ff_hot the low range's booster fit from its second
start (booster_low_2) had not converged at 1000. The booster, hold and sink
fits of ``fit_comp_range`` were run again outside the bench, on the comp_high
and comp_low block runs that the bench kept from that run at each corner and
on the test case for tt. The two fits creep for different reasons.

- booster_low_2 at ff_hot follows a valley of the pull-up half's Ko and Vto.
  Over its last 900 evaluations Ko rose from 4.5 mA to 8.4 mA and Vto from
  0.83 V to 0.86 V, and the weakest direction of its Jacobian was Ko alone
  (singular value 1.5e-5 against 36). The valley ends on the upper bound of
  Ko (10 mA), which the fit in linear units approaches ever more slowly.
- hold_up_1 at ss_hot is not ill-conditioned (singular values 12.5, 0.30 and
  0.089), but its cost ripples across its valley. The held half fires within
  one step of 0.2 ns (the model's gate current rises from 6 uA to 67 uA in
  one step), so the cost along Kh or Kc rises and falls by up to 0.02 with a
  period of about 2 % in Kh and has small minima of its own, while along
  the fit's path it falls smoothly. The same scans at 0.1 ns and 0.05 ns are
  smooth. The second start (hold_up_2), which the bench never reached, had
  not converged at 400 either.

Each lever was tried on the fit that failed and, where it looked
promising, on the fits at tt. The booster results are these:

.. list-table::
   :header-rows: 1

   * - Booster fit
     - booster_low_2 at ff_hot
     - High range at tt (two starts)
   * - linear units, as before
     - not converged at 1000, cost 0.435080
     - 59 and 48 evaluations, cost 8.115859
   * - ln Ko in both ranges
     - 92 evaluations, cost 0.435077, Ko on its upper bound
     - 382 and 251 evaluations, hi_d_cd 8 % above its bound from the first
       start, and the perturbed case moved it by 8.6e-3
   * - ln Ko of the pull-up half only
     - 148 evaluations
     - 471 and 297 evaluations
   * - ln of Cs, Cx, Ks, I0, Cy, Ko, M and Cd
     - not converged at 1000, cost 0.529932
     - not run
   * - linear units, x_scale 1 in place of the Jacobian's
     - not converged at 1000
     - 61 and 48 evaluations
   * - ln Ko, x_scale 1
     - 429 evaluations
     - 102 and 143 evaluations, hi_d_cd 1 % to 3 % above its bound
   * - dogbox in place of trf
     - stopped after 8 evaluations at cost 9.71
     - not converged at 1000
   * - second start at Vto 0.5 V or 0.4 V in place of 0.45 V
     - not converged at 1000
     - not run
   * - ln Ko in the low range only (kept)
     - 92 evaluations
     - unchanged

With ln Ko the high range at tt takes another path and stops on the cost
test in a flat valley of the pull-down half's Cd, Cy and Ko (cost 8.115859005
against 8.115858982), which is why the high range keeps Ko linear. In the low range the fits
at tt with ln Ko take 26 and 25 evaluations and give the same card to
7e-6. The hold results for the pull-up half at ss_hot are these:

.. list-table::
   :header-rows: 1

   * - Hold fit
     - From 40 fF
     - Second start
   * - linear units, 0.2 ns, second start 20 fF, as before
     - not converged at 400, cost 3.06657
     - not converged at 400, cost 2.43026
   * - ln Ch, Kh and Kc, 0.2 ns, 20 fF
     - 99 evaluations, cost 2.84644
     - not converged at 400, Kc at its lower bound, cost 3.54490
   * - linear units, 0.1 ns
     - not converged at 1500, cost 1.79538
     - not run
   * - ln Ch, Kh and Kc, 0.1 ns, 20 fF
     - 296 evaluations, cost 1.50046
     - 215 evaluations, cost 1.79538
   * - ln Ch, Kh and Kc, 0.2 ns, 80 fF (kept)
     - 99 evaluations, cost 2.84644
     - 127 evaluations, cost 1.38356

At 0.1 ns with the logarithms every hold fit converged at the four corners
(at most 296 of 400 evaluations), but the hold values at tt moved by up to
2.05 % (u_kh) and the high range at ss_hot took 372 s against 116 s. The
model step at tt on that card gave an undershoot of 117.966 mV against
117.967 mV. The kept change leaves the step at 0.2 ns, so its ripple
remains a hazard for the hold fit on other circuits.

With the kept change every fit of the booster, hold and sink converges at
the four corners. The evaluations of each start, of counts 1000 for the
booster and 400 for the hold, are these:

.. list-table::
   :header-rows: 1

   * - Fit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - booster_high_1, booster_high_2
     - 59, 48
     - 46, 49
     - 74, 80
     - 73, 42
   * - booster_low_1, booster_low_2
     - 26, 25
     - 48, 59
     - 32, 36
     - 145, 92
   * - hold_up_1, hold_up_2
     - 52, 54
     - 25, 26
     - 99, 127
     - 47, 43
   * - hold_down_1, hold_down_2
     - 36, 37
     - 61, 66
     - 60, 54
     - 81, 75

On the sign-off block data at tt the largest change of a card parameter is
6.8e-6 (lo_d_ko), and the model step on the new card, run on its own
outside the bench, gave an undershoot of 117.974 mV against 117.967 mV,
which puts model_undershoot at 5.985 % against 5.99 %. On the test case the largest move
under the perturbation is 1.23e-4 (hi_d_cd), as before. ``make
model-agreement`` on 81f5e8b then wrote a card at all four corners, with
model_undershoot 5.985 % at tt, 14.66 % at ss_cold, 0.58 % at ss_hot and
9.93 % at ff_hot.

The amplifier and pass-array sweeps later became transient staircases (the
failure note "Sign-off over its 30 minutes with the turning sequencer"), and
the case was written again from a bench run at tt on 207ecd6. The
perturbation test keeps every column that a source sets unmoved, the stepped
source and the pass array's drain voltage as it kept the dc sweeps' scale,
and its largest move stays 1.23e-4 (hi_d_cd). Moving the pass array's V_SG
values by one part in 1e9 as well, on the old case and on the new one alike,
puts the pass fit into another minimum, with a cost of 0.0118 against 0.0252
and its threshold hi_vt on its 1.2 V bound. The sources hold their values
exactly on any machine, so this does not reach the card, but the fit's
minimum is not unique.
