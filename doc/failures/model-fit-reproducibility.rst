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

With those counts ss_hot and ff_hot are still refused. At ss_hot the pull-up
half's hold fit from its first start (hold_up_1) was lowering its cost from
3.06783 to 3.06779 over its 338th to 340th evaluations, about 2e-5 a step,
and had not converged at 400; at ff_hot the low range's booster fit from its
second start (booster_low_2) had not converged at 1000. Both creep along a
shallow valley of their residual. No other start, scaling or residual was
tried, so the datasheet's agreement table marks those corners as refused
and the pending list holds them as ``model_fit_corners``.

