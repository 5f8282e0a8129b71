# Loop bench: the ring's start simulated twice, and the whole form past CI's budget

**Seen:** the loop bench took 1,608 CPU-s at tt (`signoff sim signoff/jampll.toml loop --corner tt`,
2026-12-22, whole form, 453 CPU-s a simulated µs with the machine shared), and about 2,700 at the slow
corners in the last CI run. Five corners of it are more than CI's whole budget of 8,000 CPU-s. Every run
of the bench was preceded by a pre-run of 0.56 µs that only timed the divider's second edge and read the
band-filter gate's step at byp's release, so the ring's 0.5 µs start under byp was simulated twice. The
form was chosen from 200 CPU-s a µs (stale, against 374 measured on an idle machine) and a 30-minute bound
that a two-core CI machine cannot give to every corner.

**Cause:** the reference's first edge has to be placed from the divider's edges, which are known only once
the ring has started. The pre-run was the simple way to read them.

**Fix:** each run times its reference itself. Its `.control` stops at the divider's first rising edge after
the release, reads the divider's period, sets the reference's first edge and CLOSE with `alter`, and
resumes (`timing_lines` in `benches/pll.py`, with a known-answer test in `tests/test_pll.py`). The gate's
step is read from the run's own waveform, and a step above 1 mV still fails the run. The form is now chosen
from the fit's own CPU and the whole deck's length at 374 CPU-s a µs against 600 CPU-s a corner, which is
the loop's share (3,000 CPU-s over five corners) of CI's 8,000.

Two things needed care in ngspice-45:
- A `stop when` condition stays armed after `resume`, so the run stopped again at once. Each stop is now
  followed by `delete all` before the next condition is set.
- The behavioural divider runs from t = 0 and its ring's edges are placed on 50 ps steps. The period read
  from eight ck edges put the lead 72 ps short, so for that divider the period is read from its own
  previous edge. A lead more than 0.1 ns from the one asked for fails the run.
