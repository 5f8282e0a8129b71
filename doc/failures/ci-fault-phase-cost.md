# CI: the fault part would have taken the run past two hours

**What failed.** The CI pre-run of 2026-12-21 (`.ci/run` on a fresh clone at commit b26ea74, schematic)
finished its spec part in 94 minutes. Its fault part then started the model fault's model benches two
at a time: signoff gives each of the three faults an equal share of the eight cores, and a model bench
then took about half an hour (its decks one after another, the ring start-up decks at a 20 ps step).
Three rounds of that would have ended near 190 minutes, against CI's 120. The run was stopped there.

**Cause.** The cost sat in three places. The model bench ran its six decks in series. The two ring
start-up decks were held at 20 ps steps, and so was the 10 us supply ramp, during which the ring is
stopped. And the detector fault reran the pfd bench (10-12 minutes a corner) at five corners on two
cores.

**Fix.** No check was eased:
- The model's fit runs its decks side by side, each a single-threaded ngspice in its own folder.
- The start-up decks step at most 100 ps (model-startup-deck-cost.md).
- The loop bench reads the ring deck that its own fit has just run, and does not run it a second time.
- The planted block fault is in the pump (group C's UP mirror with half its fingers, caught by
  pump_window), so it reruns the pump bench, about 4 minutes a corner.

With these changes, the model bench at ss_hot took 308 s (`signoff sim signoff/jampll.toml model --corner
ss_hot`, schematic, 2026-12-21) with the same figures. No whole CI run has yet been timed with them.
