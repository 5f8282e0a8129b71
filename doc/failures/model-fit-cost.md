# model: the fit cost more CPU than CI could give it

**What failed.** The model's fit (`model/fit.py`, `fit_corner`) runs twelve times a CI: the model bench
at five corners, the R2 fault's model bench at five more, and the logic bench and its fault at tt. Each
fit took 720 to 870 CPU-s in the last CI runs, so the fits alone came near 9,000 of the 8,000 CPU-s that
the whole run may use.

**Cause.** Most of the cost sat in decks whose results the model never reads:
- The two start-up decks ran the ring for 2.5 µs each, 1 µs before byp's release and 1.5 µs after it,
  and the step case held its largest step at 100 ps through the 3 µs in which the ring is stopped.
- The pump deck ran its idle power, tristate and matched-pulse cases, and the detector deck its transfer
  out to ±1.5 periods. The model reads neither.
- The logic bench fitted the start-up decks, although its cases never read their record (see below).

**Fix.** No check or step accuracy of a running ring was eased:
- The start-up decks keep the ring stopped under its clamp until 0.5 µs before byp's release, then run
  it for 0.7 µs after the release. That is the 0.5 µs of the record's last span that must lie within
  1 %, plus the ten 50 ns bins from 0.2 µs after the release that the fit needs to time a tail that has
  not yet settled. The ring's start kick decays through byp with about 0.33 µs, so half a microsecond
  before the release is enough. With the ring stopped, the deck takes steps up to 2 ns. While the ring
  runs, the error control sets shorter steps than that, as it already did in the ramp case.
- The fit builds its own pump deck from `benches/pump.sp` (windows at P = 4, 5, 6, comparators,
  preset) and reads it with `benches/pump_post.py`'s own functions. The detector deck runs its transfer
  within ±0.9 periods. The fit reads the transfer within ±0.8 periods and checks it for inversion within
  ±1 period. Each reduction fails if the deck lines that it edits change.
- The logic bench leaves out the start-up decks while their record ends before BIAS does. The record
  now ends 4.7 µs after bias_en, and the plant reads it only while the divider counts, after the 5 µs
  BIAS wait.

**Check.** The start-up records were compared bin by bin with the old decks at tt. In the step case the
ring settles at −0.13 % of the ring deck after the release (−0.11 % with the old deck). In the ramp case
it settles at −0.05 % (−0.04 %). The step case at a 2 ns step reads within 0.015 % of the same deck at
100 ps. Every figure of the model bench at tt is unchanged (`signoff sim signoff/jampll.toml model
--corner tt`, 2026-12-22), with three exceptions. ring_settle_step_us and ring_settle_ramp_us move from
3.05 and 3.00 µs to 3.50 µs. These figures count the stopped ring's bins as unsettled, so they read the
time at which the deck starts the ring. bias_settle_step_us moves from 1.050 to 1.049 µs.

CPU-s of the model bench, `/usr/bin/time` around `signoff sim`, 2026-12-22, on a machine shared with
other runs:

| corner | before | after | ring deck | start-up decks | pump | detector |
|---|---|---|---|---|---|---|
| tt | 407 | 280 | 100 | 47 + 50 | 22 | 31 |
| ff_cold | | 326 | 109 | 66 + 67 | 24 | 31 |
| ss_cold | | 470 | 313 | 39 + 42 | 21 | 28 |
| ff_hot | | 395 | 224 | 49 + 52 | 13 | 29 |

The start-up decks took 211 and 201 CPU-s at ff_cold before, the pump deck 80 and the detector's
transfer 60 (the last CI run). What is left above 300 CPU-s is the ring deck. At ss_cold it reruns band 7
at 1.26 V and 1.71 V with byp held 1 µs, and at ff_hot band 7 at 1.89 V, because the band gate was still
more than 3 mV from its stopped level at the read. Those reruns cost about 100 CPU-s each. That deck is
the ring bench's own, and the fit runs it unchanged.
