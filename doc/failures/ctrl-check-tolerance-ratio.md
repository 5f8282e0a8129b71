# ctrl: a ring too slow for 1.2 GHz passed CHECK and failed only after three acquisitions

**What failed.** The logic bench's case `cal_fail_slow_ring` (the ring at half its fitted speed, N = 24,
so that no band reaches 1.2 GHz) must end in CAL_FAIL with the output closed. With CHECK_TOL_COUNTS
raised from 12 to 21 counts (the largest band reach over the five corners, model bench at ff_cold, R1),
it did not reach CAL_FAIL within the case's 15 us (`signoff run signoff/jampll.toml`, logic bench at tt,
model fitted at tt, schematic, 2026-12-20, run on a clone of the commit before this fix: failures = 1
of 32 cases).

**Cause.** The slow ring's top band counts about 43 of 64 at vdd/2, 21 counts short: inside one fixed
tolerance of 21 counts. CHECK therefore closed the loop, and the search failed only by three acquisition
time-outs (256 reference cycles each, with a new search between them), long after 15 us. One fixed
tolerance has to admit the band with the widest reach, band 0 at N = 16 (about 20 counts at ff_cold,
where the band's relative tuning range is widest); a faster band, as used at N = 24, reaches far less as
a share of its frequency, which is what a count measures.

**Fix.** CHECK's tolerance scales with the ratio in use: CHECK_TOL_COUNTS is the N = 16 figure, and
jampll_seq forms CHECK_TOL_COUNTS x 4 / P (21, 16, 14 counts at N = 16, 20, 24); the model's cold start
forms the same (`model.loop.check_tol`, with a known-answer test). Checked on the same run's fitted
records: the 32 cocotb cases on the tt record all pass (cal_fail_slow_ring ends in CAL_FAIL at 6.22 us),
and `python -m model.bench` on each corner's model record gives check_rejects_reachable_count = 0 at
all five corners (cold_start_us 8.8 at each). A per-band tolerance from each band's measured reach
would be tighter still; it is not built.
