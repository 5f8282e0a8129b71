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
