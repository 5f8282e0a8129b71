# CI: the whole run did not finish within its two hours

**What failed.** CI's run of commit 511816b (2026-12-21) printed the spec part as met on every measured
row, SIGNOFF OPEN expected, after 5934 s. Its fault part then ran past CI's 7200 s, and the run did
not land. The changes in ci-fault-phase-cost.md had not been timed in a whole run before they were
submitted.

**Cause.** The work is CPU-bound: signoff keeps eight benches running, and the model's fit runs its
decks side by side, so all eight cores stay busy and the wall time follows the sum of the benches'
CPU time. That sum was too large in two places.
- The spec part. Measured at tt with every bench of that commit running at once (`/usr/bin/time`
  around `signoff sim signoff/jampll.toml BENCH --corner tt`, schematic, 2026-12-21), in CPU seconds:
  ring 337, pump 407, pfd 766, div 739, gate 909, model 1814, jitter 1173, loop 2378.
  - The ring deck runs four times a corner (the ring bench and the fits of the model, loop and jitter
    benches), the pump deck four times as well.
  - In the pump deck, every DC point costs a dynamic gmin stepping under the kit's compatibility mode
    (ngbehavior=hsa, which signoff sets). That is about 0.35 s a point against about 0.03 s without
    it, in a 46-point window sweep, each way run as its own ngspice deck; the currents agree to 3e-5. Its 428 DC points
    took most of its time. More iterations, nodesets on every node, KLU and the gmin options did not
    remove the stepping. A PWL staircase in place of the sweep read 0.03-0.25 % off the DC values and
    was no faster.
  - The ring deck held a 7 ps step and an 18-26 ns run at every point. That suits band 7 at vdd,
    but it is several times what a slow point needs.
- The fault part. The model fault reruns the model bench at five corners, two at a time (each of the
  three faults gets 8 / 3 cores), so three rounds of it stand in series. Each round lasts as long as
  the bench's longest deck, the 15.6 us ramp start-up deck.

**Fix.** No check was eased, and no row's bench lost a case:
- Ring deck (benches/ring.sp). After vctrl = 0, each point takes its step and its length from the
  previous point's frequency, since the curve rises with vctrl. The step gives at least 50 steps a
  cycle up to 1.5 times that frequency (2 times after vctrl = 0), kept within 7 to 20 ps. The run
  leaves 7.5 of its periods after the 8 ns of settling.
  - At ff_hot and ss_cold the curves moved by at most 0.06 %, and every ring figure by at most its
    fourth digit. CPU fell from 197 to 112 s at ff_hot and from 226 to 131 s at ss_cold (the same
    command, run side by side with the old deck).
- Pump deck (benches/pump.sp). Each comparator threshold is found by a 20 mV sweep, then swept in
  2 mV steps over +-20 mV around it: 64 points where there were 152.
  - vlo moved by 1 mV (the old vlo sweep had 4 mV steps); every other figure is unchanged. CPU fell
    from 259 to 222 s at ss_hot.
- Ramp start-up deck (model/fit.py, RAMP_TMAX). It steps up to 2 ns: the ring is stopped through the
  10 us ramp, and once it runs the error control sets its step. At ss_hot and ss_cold (the model bench
  beside the same bench at 100 ps) every figure stayed the same but bias_settle_ramp_us (4.000 to
  4.001). The deck took 370 s against 453 s at ss_hot.
- Loop bench (benches/pll.py). The settling run and the transistor run read nothing of each other,
  so they now run side by side. This takes the settling run (about 300 s) off the loop bench's wall.

A 200 ps step bound on both start-up decks was tried against 100 ps (model bench at tt: every figure
the same). The decks' time moved little, since the error control, not the bound, sets the step on the
running ring, so the step deck keeps 100 ps.
**Measured.** `.ci/run` on a fresh clone at commit e8b81f4 (which has every change above),
2026-12-21, schematic: 6092 s in all, SIGNOFF OPEN, every measured row met, the three faults caught. Its
spec part took 4837 s, and its fault part 1217 s. CI's own run of 511816b had taken 5934 s for its spec part
alone. The model fault's five model benches, two at a time (364 … 593 s each; R2 halved gave a phase
margin of 33.6 … 44.2°), still set the fault part's length: ss_hot, then ss_cold, then ff_hot followed
each other, 1211 s.

Tried and taken back: the gate bench's stop run beside its pre-run and sweep, the divider bench's probes
and counting runs side by side, and the jitter bench's four kick transients as four runs (commit 92dda43).
Each bench's output stayed the same to the digit at tt and its own wall time halved or better
(`signoff sim signoff/jampll.toml BENCH --corner tt`, schematic, 2026-12-21). But in `.ci/run` on a fresh
clone of that commit the spec part took 5164 s against 4837 s: with every core already busy, more runs
at once finish no sooner. The benches are back to running those decks one after another.

## Again, at fa3bca7 (2026-12-24)

**What failed.** CI's run of fa3bca7 was cut off at 7,200 s, as `signoff run signoff/ring.toml` was
ending. `signoff run signoff/jampll.toml` had passed (spec 26 of 26, faults 3 of 3) in 6,970 s: its spec
part 6,325 s, its faults 644 s, 51,034 CPU-s in all. A fresh-clone run of the same commit on this
machine had ended with rc 0 in 6,501 s and 46,231 CPU-s.

**Cause.** The machine, not the tree: every bench's CPU rose by 1.9 to 3.3 times between 2026-12-23 and
2026-12-24 (`ci-cpu-budget.md`). Measured on 2026-12-24 (`ngspice -b`, `rusage all`):
- The loop deck's first 60 ns at tt took 62.2 s of analysis alone: 15,178 iterations at 3.06 ms of
  device load each, against 0.91 ms on 2026-12-22. Its time points (3,712) and iterations a point (4.1)
  were those of 2026-12-22.
- The div bench at tt took 535 CPU-s alone (`signoff sim signoff/jampll.toml div --corner tt`), 804
  with eight benches side by side in CI, and 241 in the run of 37b9754.
- A copy of 400 MB in numpy ran at 2.9 GB/s, and a random read over 8 MB took 14.8 ns against 3.7 ns
  over 240 kB; `perf` showed ngspice's time in the kit's device equations (exp, log), with no sign of a
  fault in the run. The device evaluation looks bound by the memory, which the machine now shares
  more slowly. It was not traced further.

signoff keeps eight benches running and starts them in the order of the locked rows, so the loop
bench's five corners began after 26 other runs and ended last. In the fresh-clone run of fa3bca7 on
this machine each took 45 to 64 minutes, from 1,722 to 5,714 s into the spec part.

**Fix.** No check, case, corner, sweep or step accuracy was eased. At 1,098 CPU-s a simulated µs (the
least of the five corners in the run of fa3bca7) the whole transistor loop from the preset start takes
more than the specification's 30 minutes a corner at every corner, so the loop bench now takes the
specification's two-run form there: the settling run (behavioural ring, divider, gate and buffer) and
the transistor loop, started in lock, side by side. The whole form stays as `make loop-whole`, with the
figures of the run of fa3bca7 recorded in the README.

At 1.25 times the model's settling time the settling run had not met its own settling test at ss_cold
and ff_hot, whose residuals read 0.65 and 0.97 % against the lock rows' 1 % (`signoff sim
signoff/jampll.toml loop --corner C`, five corners, 2026-12-24). The behavioural loop's tail runs a few
cycles behind the model's. The same settling decks, run for twice the model's settling time, settled
within it (0.127 % at ff_hot, 0.340 % at ss_cold), so the settling run now lasts that long. It runs
beside the transistor loop, which takes longer.

**Measured.** The fresh-clone `.ci/run` of 74463bf (2026-12-24, this machine, empty HOME) ended with
SIGNOFF PASS on both configurations: 44,407 CPU-s in 6,085 s, against 46,231 CPU-s in 6,501 s for fa3bca7.
Its spec part took 5,254 s against 5,720, and the loop bench 2,525 to 3,111 s a corner against 2,701 to
3,850. The loop bench saved less CPU than wall time (15,167 CPU-s over five corners against 16,844), since
its settling run and the ring's start in the transistor run cost as much as part of what they replace.
CI's own machine ran the spec part of fa3bca7 about 11 % slower than this one (6,325 s against 5,720),
which would put this run near 6,750 s: within 7,200, with a margin of under 10 %. The whole run is still
bound by CPU (eight benches at once), so a further cut must come out of the benches' CPU, not their order.
Every lock residual was 0.13 to 0.53 %; the README's loop table gives each corner.
