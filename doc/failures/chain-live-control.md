# gate and div: ngspice's control language while a run is stopped

**What failed.** Two slips while the gate and div decks learned to act on a run as it goes (stop,
read, alter, resume), each seen in a short deck of a sine source before the benches used it.
1. `compose phase values 10p -100p 50p` gave two values, not three: the phases were -90 ps and 50 ps.
2. A probe that waits for its last rising edge of ck, in a run that ended first, started the whole
   analysis again at each `resume`, from the operating point.

**Cause.**
1. The control language reads `10p -100p` as one expression, a difference. Every negative phase after
   the first merged with the value before it.
2. `resume` after the analysis has reached its stop time does not return at once. It runs the analysis
   again from the start.

**Fix.**
1. benches/gate.py writes each burst's phase as its own element (`let phase[k] = ...`), and
   tests/test_chain_plans.py checks the lines it writes.
2. The probe's loop in benches/div.sp reads the run's last time point before each `resume` and leaves
   the loop once the run has ended. benches/divrange.py then finds too few edges and fails.
