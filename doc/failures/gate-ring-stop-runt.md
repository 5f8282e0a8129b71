# gate: a ring stopped under an open gate puts a runt on the lane (closed)

**What failed.** Case (c) of the gate bench stops the ring (its en low) while gate_en and the gate's
rstn stay high, so that ck stops under an open gate. On the first line of work with the rebuilt ring
it read failures = 1 at ss_hot: 44 ck pulses and 43 output pulses while the gate was open (`signoff
sim signoff/jampll.toml gate --corner ss_hot`, schematic, 2026-12-20, the chain line's commit e9bb49b).
On this tree, with the bench as then written, the same case read failures = 0 but min_pulse_pct =
32.18 at ss_hot: a high pulse of 32 % of the period on clk_out (`signoff sim signoff/jampll.toml gate
--corner ss_hot`, schematic, 2026-12-21, the bench as brought over, before the changes below).

**Cause.** Two, one in the ring's stop and one in the bench.
1. The ring's en forces ck low through the NAND in each restorer: en falling in ck's high phase ends
   that pulse early (read from that ss_hot run's waveform: ck fell about 105 ps after en's mid-level
   crossing), so ck itself carries a runt. The gate and the buffer pass their input as it comes, each a little shorter
   (in that run 34.8 % of the period on ck, 33.8 % on gck, 32.8 % on clk_out). A very short cut pulse
   dies in the chain and never reaches the lane: that was the chain line's missing pulse, a count of a
   pulse that the ring cut, not a pulse that the gate lost. A longer one reaches the lane as a runt. The
   gate and the buffer make neither: no gate can restore a pulse that its input has cut.
2. The ten drops of case (c) were placed at k/10 of a period after fixed times, but each restart sets
   the ring's phase anew, so drops 2 to 10 landed at one phase (22 % of a period after ck's rise in that
   ss_hot run): the case never reached most of the period.

**Fix (bench).** The drops are placed 12 periods plus k/10 of a period after the previous restart, and
the phases reached are read on the run's own ck: they must spread over the period with no gap over a
third of it, as the shut-down's must (a quarter was first asked, and the restart's varying latency left
a gap of 25.0 % at ss_hot, which stopped that run). Each ck pulse in the open window is paired with the
output pulse one chain delay later (benches/chain_measure.py stopped_input_failures, with known-answer tests in tests/test_gate_measure.py):
a whole ck pulse must give exactly one, an output pulse with no ck pulse is extra, and a ck pulse that
the ring's own stop cut short (the window's last, falling after en fell, and under 0.9 of the steady
ck's high phase) may give one or none. A pulse that rises within the NAND's delay after en's crossing
is cut too: the first ss_hot run of this form had asked the cut pulse to begin before en fell, and
counted such a pulse (5.5 % of a period, rising 15 ps after en's crossing, read from that run's
waveform) as a lost whole pulse, failures = 1 (`signoff sim signoff/jampll.toml gate --corner ss_hot`,
schematic, 2026-12-21, min_pulse_pct 35.50 there). Every output pulse, the cut ones too, stays in
min_pulse_pct: no check is eased. The bench judges a pulse by its crossings of mid-level: a cut pulse
that dies in the chain may still leave a partial swing on the lane below mid-level, which it does not
judge.

**Result.** With the drops spread, the cut pulses that reach the lane make `no_runt` miss at every
corner run (figures below, `signoff sim signoff/jampll.toml gate --corner C`, schematic, 2026-12-21,
this bench as committed): the shortest pulse is always a cut pulse of case (c); the enable sweep and
the ordered shut-down (gate_en low before ring_en) stay at or above the figures below, with failures = 0.

| corner | band | vctrl (V) | ck duty % | clk_out duty % | sweep min % | shut-down min % | case (c) min % (= min_pulse_pct) | cut ck pulses, % of period | cut pulses on the lane | failures | start-up pulses | bench_wall_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.8259 | 50.20 | 49.29 | 49.00 | 49.04 | 2.81 | 13.6 34.4 43.9 | 3 of 3 | 0 | 0 | 678 |
| ss_hot | 6 | 0.9016 | 48.64 | 46.59 | 46.30 | 46.45 | 35.50 | 37.6 43.3 | 2 of 3 | 0 | 0 | 544 |
| ss_cold | 5 | 0.8951 | 48.95 | 47.77 | 47.39 | 47.69 | 12.96 | 15.0 18.4 30.4 | 2 of 3 | 0 | 0 | 550 |
| ff_hot | 3 | 0.8993 | 48.57 | 47.59 | 47.32 | 47.35 | 20.49 | 10.8 21.5 31.6 | 2 of 3 | 0 | 0 | 523 |
| ff_cold | 2 | 0.9516 | 51.10 | 50.91 | 48.75 | 48.74 | 14.86 | 15.5 25.7 45.3 | 3 of 3 | 0 | 0 | 793 |

At tt the shortest, 2.81 %, came from a ck pulse cut to 13.6 %, whose swing on the lane only just crossed
mid-level (0.94 V at its peak, read from that run's waveform). Every row: min_pulse_pct is case (c)'s.
The list of cut widths is the bench's print, which still lists only pulses that began before en fell
(at ss_hot the third, rising after en's crossing and never reaching the lane, is not listed).

**Fix (circuits).** A stop must end ck's pulse whole, in the ring and in the gate:
1. pll_ring: en still stops the stage at once (xne0 opens, so x0 can only rise, and it rises at its
   natural time), but the restorers' NANDs now take enr = en OR (en delayed about 2 ns, res_high_po and a
   small MIM), so they hold ck low only after the stage has stopped with ck low; a start is not delayed.
2. pll_gate: its rstn (the ring's en) still clears the synchroniser at once, but the gate latch's clear
   device is in series with one on ckd, so the latch clears only in ck's low phase (where the latch is
   transparent and takes the cleared synchroniser's level anyway). A first try delayed the whole clear
   by the same ~2 ns, and a stop of 1.7 ns then left the gate uncleared, so the ring's uneven first
   periods after the restart reached the lane with gate_en low (a 23.2 % low pulse at ss_cold,
   `signoff sim signoff/jampll.toml gate --corner ss_cold`, schematic, 2026-12-21): dropped.

With both (`signoff sim signoff/jampll.toml gate --corner C`, schematic, 2026-12-21): no ck pulse cut by
the ring's stop at any corner, failures 0, start-up pulses 0, and min_pulse_pct 48.81 (tt), 46.07
(ss_hot), 46.76 (ss_cold), 47.17 (ff_hot); ff_cold and the CI run's figures are in the README.
