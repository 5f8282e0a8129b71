# gate: the enable sweep's phases drift open at the cold corners

**What failed.** The gate bench ended with "the sweep's phases, measured on the run's own ck, leave a
gap wider than planned" at ss_cold (largest gap 2.05 ps within -20 .. +50 ps of ck's fall, against 2 ps
allowed, and 5.45 ps about its rise, against 5.5 ps; steps planned at 1.6 and 4 ps), and, with the steps
cut to 1.2, 3.6 and 3.5 ps, at ss_cold again (8.59 ps about the rise) and at ff_cold (6.90 ps within
+50 .. +90 ps, against 5 ps; 7.20 ps about the rise) (`signoff sim signoff/jampll.toml gate --corner
ss_cold` and `--corner ff_cold`, schematic, 2026-12-21). No figure was printed: a check that cannot show
its coverage fails.

**Cause.** The sweep places each burst against ck's edges in a pre-run with the gate closed; the sweep
run's own ck drifts from the pre-run's by a few picoseconds over the run (different time steps), and not
evenly, so planned steps came apart in places. Finer planned steps alone did not close the gaps.

**Fix.** The steps stay finer (1.2 ps about ck's fall, 3.5 ps about its rise, 3.6 ps after it), and where
the reached phases, read on the run's own ck, still leave a gap wider than allowed, a second run
places bursts a third of the allowed gap apart across each such gap; the coverage is read again over
both runs, and a gap that is still too wide fails the bench. Both runs' failures, start-up pulses and
shortest pulses count.

With that, ss_cold's first run left 8.59 ps about the rise, the second run added 4 bursts there, and the
two together left 3.59 ps (`signoff sim signoff/jampll.toml gate --corner ss_cold`, schematic,
2026-12-21); at ff_cold 7 bursts more brought 6.90 ps after the fall to 3.79 ps and 7.20 ps about the
rise to 4.16 ps (`... gate --corner ff_cold`, the same day); tt, ss_hot and ff_hot needed no second run.

**Later: the pre-run left out.** The pre-run ran the chain with the gate closed for the sweep's whole
length only to give ck's edges, and cost about a third of the bench. The deck now places each burst
itself: it stops ahead of the burst, reads ck's last six falling and rising edges, and moves gate_en's
pulse to the burst's phase against an edge a few periods on (benches/gate.sp). The phases are then set on
the run's own ck, so the drift between two runs is gone. The reached phases still scatter from burst to
burst by up to about 0.8 ps about the planned ones, in a sawtooth in which both edges of a burst move
together. That points to ck's edges, each read between two time steps of 16.7 ps, rather than to ck. The fine steps
are 1.5 ps about ck's fall and 4 ps about its rise, and the fill run stays. It now puts one or two bursts
in each gap over the limit (0.6 of the limit apart at most), where a third of the limit had put three in
each. The first runs left 2.12 ps within -20 .. +50 ps at tt, 2.10 ps at ss_cold, 2.42 ps at ss_hot and
2.28 ps at ff_cold, and 1.68 ps at ff_hot. The fill runs (11, 2, 6 and 7 bursts) brought them to 1.97,
1.96, 1.89 and 1.74 ps (`signoff sim signoff/jampll.toml gate --corner C`, extracted ring, 2026-12-22;
the ss_hot run still spaced its fill a third of the limit apart).

**Later: one fill was not enough.** In the fresh-clone CI run of 29df6a5 (2026-12-22) the ss_hot fill
put 3 bursts 0.6 of the limit apart and still left 2.36 ps within -20 .. +50 ps, so the bench failed
and no_runt had no figure there. The bursts' own scatter (up to 0.8 ps) can open a gap again beside
them. The bench now runs up to three fill runs, each for the gaps still over their limit, with bursts
at most 0.4 of the limit apart, and fails only when a gap is still open after the third.
