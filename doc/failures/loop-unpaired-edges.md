# Loop bench: a divider that stopped still gave a residual

**Seen:** the design review of the first loop (Q9) read the loop bench's phase-error code: each reference
edge was paired with the nearest divider edge within half a period, and a reference edge with none was
dropped. A divider that stops halfway through the run then leaves a run of reference edges with no
partner, and the residual (peak-to-peak over the last 20 cycles as a share of the start) was formed from
the last 20 cycles that still paired, long before the end: a dead loop could read as locked.

**Cause:** measurement code that skipped what it could not pair instead of failing, and no test with a
divider that stops.

**Fix:** `measure.phase_errors` takes the run's end and fails unless every reference edge from the first to
half a period before the end has its own divider edge within half a period, one each, with no divider
edge left over in that span (a divider that stops, skips or adds an edge fails). Tests: a divider that
stops halfway, one missing edge, one extra edge, and edges in the last half period not compared
(tests of the measurement code, `make test`).
