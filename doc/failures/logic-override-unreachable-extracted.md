# The logic bench's override of an unreachable band no longer ends in CAL_FAIL

**What failed.** CI pre-run of commit ed16fc5 (`.ci/run` on a fresh clone, 2026-12-21). The logic
bench closes the controller around the model that it fits at tt, now on the extracted ring. 31 of its 32
cases pass. The case band_override_unreachable fails with "CAL_FAIL: not within 45.0 us". In that case
CTRL overrides the band with one whose curve cannot reach 1.2 GHz within 10 % anywhere in the control
window, and the controller must give up after three acquisitions. The same case passed on the
schematic's ring (CI pre-run of e8b81f4).

**What is known.** The band the case picks is the first whose fitted curve misses 1.08 to 1.32 GHz: band 0
on both rings. An acquisition ends, and counts as a try, at a 256-cycle time-out or after 32 cycles of vlo
or vhi (rtl/jampll_seq.sv, ACQUIRE). Three tries of either kind take well under 45 µs.

A rerun of the bench added a state trace to this case, in a scratch copy of tb/ (the logic bench at tt,
2026-12-21, extracted ring; the product's bench is unchanged). It shows two things:
- The controller never counts a try. From CLOSE it reaches ACQUIRE, and 7 to 23 reference cycles later it
  is back in CLOSE, 64 times in 45 µs. ACQUIRE goes back to CLOSE only on refloss's latched flag
  (lost_s). So refloss reports a lost reference while the reference runs. On this ring band 0 spans
  0.37 to 0.78 GHz at tt, so div runs at 15 to 33 MHz. refloss samples ref's toggle flop (25 MHz) on div's
  falling edge, and at that rate it can read the same value several samples in a row. The first loop's
  band 0 reached higher.
- The model's vctrl runs away. Across those 64 rounds it climbs from 0.9 V to 16 V. CLOSE after refloss's flag keeps
  vctrl (no preset), and the model's filter integrates the pump's current with no bound at
  the supply. The silicon's pump cannot drive vctrl past its compliance.

**Cause.** Two gaps, both to mend:
- In the controller: refloss's reading of a lost reference holds only while div is near ref. A ring far
  below its target must count as a failed acquisition, not as a lost reference.
- In the model: vctrl is not bounded by the pump's compliance.

The row stands in signoff/pending, and so does the logic fault (refloss_early_release). That fault can't
turn a passing logic_failures into a failing one while this case fails without it.
