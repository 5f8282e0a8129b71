# div: a count flipped by the divider's latency of one ck period

**What failed.** The div bench driven by the ring read count_errors = 3 at ss_cold, all at one point:
band 6 at vctrl = vdd/2, ck 1.2978 GHz (N = 16: 2 wrong periods, N = 24: 1), while band 4 (1.0544 GHz),
band 7 at vdd (1.8500 GHz) and the stand-in up to 2.1275 GHz counted right (`signoff sim
signoff/jampll.toml div --corner ss_cold`, schematic, 2026-12-21, with the count then between the
divider's own edges). The row `divider_count` read missed.

**Cause.** The measurement, not the divider. The count took the ck rising edges between two successive
rising edges of div. At that corner and frequency the divider's delay from ck's rising edge to div's
is, there, one ck period almost exactly. The waveform of that point, run alone again with the bench's
own code (a check of the cause, not kept, so its figures are not quoted), put each div edge a fraction
of a picosecond after or before a ck rising edge, and the time steps (50 a ck cycle) decided on which
side: the count between div's own edges read N - 1, N + 1 or N, while every div period lasted N ck
periods.

**Fix.** benches/chain_measure.py count_errors counts each divider period between anchors half a ck
period away from any ck edge: the divider's edges moved by one common shift (T/2 less their mean phase
after ck's rising edge, a circular mean). One shift for all edges keeps a true N ± 1 period visible; a
known-answer test puts div's edges 0.3 ps on either side of a ck edge in turn and still catches one
N + 1 period among them (tests/test_div_measure.py).

The same bench at ss_cold with the anchors counted every point right (count_errors = 0, f_max_ghz =
2.1275, band 6 at 1.2978 GHz among them; `signoff sim signoff/jampll.toml div --corner ss_cold`,
schematic, 2026-12-21).
