# The logic bench's override of an unreachable band no longer ends in CAL_FAIL

**What failed.** CI pre-run of commit ed16fc5 (`.ci/run` on a fresh clone, 2026-12-21). The logic
bench closes the controller around the model that it fits at tt, now on the extracted ring. 31 of its 32
cases pass. The case band_override_unreachable fails with "CAL_FAIL: not within 45.0 us". In that case
CTRL overrides the band with one whose curve cannot reach 1.2 GHz within 10 % anywhere in the control
window, and the controller must give up after three acquisitions. The same case passed on the
schematic's ring (CI pre-run of e8b81f4).

**What is known.** The band the case picks is the first whose fitted curve misses 1.08 to 1.32 GHz: band 0
on both rings. An acquisition ends, and counts as a try, at a 256-cycle time-out or after 32 cycles of vlo
or vhi (rtl/jampll_seq.sv, ACQUIRE). Three tries of either kind take well under 45 µs. So on this ring
the case never counts its third try. The records of that run keep only the case's verdict, and a rerun of
the bench with its state trace was not finished when this note was written.

**Cause.** Not found yet. The row stands in signoff/pending, and so does the logic fault
(refloss_early_release), which can't turn a passing logic_failures into a failing one while this case
fails without it.
