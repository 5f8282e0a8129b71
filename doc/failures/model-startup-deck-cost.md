# model: the ring start-up decks made the model bench, and CI, too slow

**What failed.** With byp released at 4 us, the two start-up decks run 5.6 us (step) and 15.5 us (ramp)
at a largest step of 20 ps. In the CI pre-run of 2026-12-21 (`.ci/run` on a fresh clone, schematic)
the model bench took 1863-2197 s a corner, of which the ramp deck about 16 minutes and the step deck
about 7.5 minutes; the faults rerun the model bench at every corner, so the two decks stood twice on
CI's longest path, and the run was headed past its two hours.

**Cause.** The 20 ps bound held the whole 10 us supply ramp, during which the ring is stopped, at
500 000 steps, and it forced about 40 steps a period on the running ring where the error control
would take fewer.

**Fix.** The start-up decks' largest step is 100 ps (model/fit.py, START_TMAX). The same decks, rerun
with ngspice in that pre-run's folders with only the step bound changed: the ramp case at tt ran in 486 s
and settled in 0.30 us (0.25 us at 20 ps), its record ending 0.10 % below the ring deck (+0.02 % at
20 ps); the step case at ss_hot ran in 241 s (441 s at 20 ps) and settled in 3.35 us (3.30 us), its
record ending 0.34 % below the ring deck (0.16 % at 20 ps). Both stay far inside the 1 % that the fit
reads settling against, and under the 5 us BIAS wait.
