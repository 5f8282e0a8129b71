# jitter: the ring's ISF read at the wrong phases (kicks looked non-linear)

What failed: the first draft of the jitter bench (benches/jitter.py before it was first committed;
`signoff sim signoff/jampll.toml jitter --corner tt`, schematic, 2026-12-20; the loop model there was a
development stand-in, which the ISF does not use) stopped on its own linearity check: at the ring nodes the
phase shift of a +2q kick departed 68.5 % from twice that of a +q kick, and +q and -q kicks near a stage's
transition both delayed ck (an even response, which a kick of 2 % of q_max should not give).

Cause: each kick's phase was read from the unkicked reference run's edges. Every kick of a run moves that
run's phase for good (a rail kick alone 16 mrad), so after forty kicks of one sign the kicked run was up to
about 0.5 rad (8 % of a cycle) away from the reference, and a later kick landed at another point of the
ISF, whose edges are steep (0.065 to -0.013 rad/fC within a tenth of a cycle at x0). Runs at +q, -q and
+2q drifted by different amounts, so they sampled different phases: the error looked like non-linearity.

Fix (in the bench as first committed): each kick's phase is read from its own run's ck edges; the kick sign
alternates every round of four kicks so that a run's phase stays within one round's shift of the
reference; h is the mean of the +q and -q runs, each interpolated (periodic, linear) to the reference
phases; +2q is checked against +q at the same phases. The bench then gives 4.6 % (the same command on the
ring of that date, schematic, 2026-12-20, with a stand-in loop and again with the fitted model); it fails
above 20 %.
