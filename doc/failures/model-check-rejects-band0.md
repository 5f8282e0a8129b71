# model: CHECK rejected the only band that reaches 0.8 GHz at ff_cold (R1)

**What failed.** The model bench at ff_cold (`signoff sim signoff/jampll.toml model --corner ff_cold`,
model fitted to the schematic's block decks, 2026-12-20) ended the N = 16 cold start in CAL_FAIL: the
search kept band 0, whose count over the 64 PICK cycles read 82 (band 1: 100), and CHECK, with
CHECK_TOL_COUNTS = 12, refused it. Band 0 does reach 0.8 GHz there: its lock point is vctrl = 0.579 V,
above the pump's vlo threshold of 0.526 V. Over ring curves shifted across one band step the same run
counted 20 CAL_FAILs in 63 cold starts.

**Cause.** The tolerance of 12 counts was typed in, not taken from the ring's reach. The reach of a band,
from vdd/2 to the comparators' thresholds, is far from symmetric and far from equal across bands: at
ff_cold band 0 reaches 20 counts down and 12 up, band 7 only 3.6 either way (model bench, same run,
check_reach_counts and the per-band reach). The lowest band, whose count at vdd/2 lies far above 64 at
N = 16 at the fast corners, needs the most.

**Fix.** CHECK_TOL_COUNTS = 21 in the controller's package: at least the largest reach of any band at
any corner (19.95 counts at ff_cold, band 0, `check_reach_max_counts`), so that CHECK rejects no band
that can reach the target; a band that CHECK passes but that cannot reach ends in CAL_FAIL through the
rail comparators and the acquisition's tries. The bench now prints `check_rejects_reachable_count`
(CHECK rejections of a ring that reaches, R1's test: 0) apart from `cal_fail_reachable_count`. Rerun on
the same record (`python -m model.bench` on that run's params.json): N = 16 locks in band 0, 8.78 us;
the shifted rings give 7 CAL_FAILs, none by CHECK; the two in which a band still reaches (shifts +0.20
and +0.25 of a band step) fail on the vlo rail, their lock points 0.545 and 0.535 V, within 0.02 V of the threshold (the
ring's low end at ff_cold, not the search).

On the extracted ring the largest reach grew to 21.47 counts (ff_cold, band 0), above 21, so the
package now holds CHECK_TOL_COUNTS = 22 (22, 17 and 14 counts at N = 16, 20 and 24). The model bench at
ff_cold then read check_rejects_reachable_count = 0 and cold_start_us = 12.11, and the logic bench passed
its 38 cases with failures = 0 (`signoff sim signoff/jampll.toml model --corner ff_cold` and
`signoff sim signoff/jampll.toml logic`, 2026-12-22).
