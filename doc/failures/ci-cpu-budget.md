# CI's CPU: the whole run does not fit 8,000 CPU-s

**What failed.** CI's machine may have two cores, so the whole `.ci/run` must stay within 8,000 CPU-s.
Four fresh-clone runs, each after a round of cuts, printed far more:

| attempt | what was cut | run | CI's cpu_s |
|---|---|---|---|
| 1 | KLU in every transient deck; the pump deck's DC sweeps outside the kit's compatibility mode; the ring deck's step and length from each point's frequency; the model's decks side by side | 208ae54, 2026-12-22 | 33,241 |
| 2 | each bench fits only what it uses; the loop, gate and div benches without their pre-runs; three ISF transients in the jitter bench; one copy of the pump in the pump deck; the model's start-up decks with the ring stopped until 0.5 µs before byp's release; `signoff/ring.toml` on its one point | 29df6a5, 2026-12-22 | 17,978 |
| 3 | the R2 fault runs the model bench at tt alone (its command, `signoff sim`) in place of the phase_margin row at five corners, about 1,200 CPU-s less | 37b9754, 2026-12-22 | 18,716, of which the controller's flow (444), the duty bench (421) and the offset bench (about 99), added in the same round, about 960 |
| 4 | the loop bench takes the specification's two-run form at every corner, since on this machine the whole transistor loop took 45 to 64 minutes a corner (fa3bca7: 46,231 CPU-s; CI's own run of it passed 7,200 s) | 74463bf, 2026-12-24 | 44,407 |

No check, case, corner, sweep or step accuracy was eased in any of them.

**Cause.** The loop bench alone needs most of the budget. Up to the third round it ran the whole
transistor loop from the preset start at every corner, since on 2026-12-22 that run stayed within the
specification's 30 minutes a corner of one thread: byp's 0.5 µs start of the ring, then 1.25 times the
model's settling time and 20 cycles, 2.4 to
2.9 µs in all. Its cost a simulated microsecond is fixed by the circuit and the step, not by the bench:
- 645 transistors, 43 resistors and 12 MIM capacitors on transistors, the extracted ring among them.
- 61,700 time points a µs, since the step stays at its 16.7 ps maximum (50 a ring cycle) almost
  everywhere.
- 4.1 Newton iterations a time point, 0.91 ms of device evaluation each.

A 0.3 µs copy of the loop deck at tt took 98.6 CPU-s alone (ngspice `rusage`, 2026-12-22), and eight
copies side by side took 33.7 to 37.4 CPU-s each for 0.1 µs against 35.8 alone, so a busy machine does not
inflate the figure. That is 323 to 374 CPU-s a µs, and 900 to 1,100 CPU-s a corner for the run, with
220 to 260 more for the bench's own fit. At five corners the loop bench takes 5,300 to 6,500 CPU-s.

What the rest must cover then does not fit in what is left:
- Every bench that runs the ring starts it as the controller does, under byp, before it reads it.
- Benches share no results, and every row is judged at five corners.
- The gate, div, jitter and model benches took 241 to 517 CPU-s a corner each in the run of 37b9754,
  and the detector bench about 434.
- The controller's flow and the two stretch benches add about 960 more. signoff draws a row's samples at
  tt alone, so each stretch bench runs 20 decks, not 100.

The two-run form of the loop, measured at 820 to 1,131 CPU-s a corner, would save only about a tenth
of the loop's cost. Its spur was also read on a window that was not settled (`loop-pre-run-cost.md`).

The fourth round came after the machine had slowed: from 2026-12-24 every bench took 1.9 to 3.3 times its
CPU of 37b9754, the div bench too, whose script and cells had not changed (`ci-run-past-two-hours.md`).
Its cut is the loop's: the two-run form runs the transistor loop for 1.4 µs, started in lock, against
1.8 to 2.7 µs from the preset start.

**Standing.** `ci-cpu` stays in `signoff/pending` with the figure of the last fresh-clone run. The
specification's remaining parts are built meanwhile. On an eight-core machine the whole run took
42 to 48 minutes of wall time up to 2026-12-23, and 6,085 s in the run of 74463bf, within CI's two
hours. On two cores it would not finish.

The budget can be met only if one of these changes:
- the loop's transistor run becomes much shorter at most corners;
- fewer corners are simulated in CI, with the rest as recorded make targets (the specification allows
  longer sweeps as make targets, but its rows are judged at every corner);
- CI's budget itself changes.

None of these is a change to make to the design, so this note records the figures and leaves the choice
open.
