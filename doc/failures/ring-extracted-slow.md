# The extracted ring ran a fifth slower than its schematic, and missed 1.2 GHz at ss_hot

**What failed.** The first drawn ring (layout/ring.tcl, with the schematic's first-plan currents), extracted
and merged (`make extract`), on the ring bench (`signoff sim signoff/ring.toml ring --corner C`, extracted
layout, 2026-12-21):
- tt: band 0 at vctrl = 0 ran at 0.317 GHz, band 7 at the window top (1.35 V) at 1.444 GHz. The schematic
  with its estimated wire loads gave 0.413 and 1.815 GHz (`signoff sim signoff/jampll.toml ring --corner tt`,
  schematic, 2026-12-21): 0.77 and 0.80 of them.
- ss_hot: f_high_ghz = 1.171, under the 1.2 GHz of extracted_range_high (the schematic's 1.421).
- The ring deck's first run at band 0 (26 ns) held fewer than six ck edges after its 8 ns of settling at
  0.317 GHz, so its measures failed.

**Cause.** The schematic's wire-load estimates were 3 fF on each ring node and 1 fF on each slicer input.
Extracted, the ring nodes carry 16.7 to 17.8 fF of wiring each, the slicer inputs about 7 fF, and the
series switches' source nodes about 7 fF that the schematic did not have. Part of it is the devices' own
metal: a pull-up's drain and source strips, the next stage's gate fingers, the coupling MIM's edge. A
current-fed ring runs at f = Is / (C V), so a quarter more node capacitance at the same starving current
is a fifth less frequency.

**Fix.** Every starving current is about 1.22 times its first plan, so that the drawn ring spans the
frequencies that the schematic was designed for:
- keep-alive 18 units (15 before), band units 11, 22 and 44 (9, 18, 36), each unit still 3.33 uA from
  the same 10 uA diode, with its resistor R_unit/m for the same 0.27 V drop;
- the V-to-I's degeneration xrv at 0.8 times (about 7.4 kohm).

The bank's unit row holds the extra units within its old width.

A first try kept the unit counts and narrowed the diode's units to 4.8 um, for 1.25 times a diode unit's
current in each unit. The ring bench met every row (ss_hot f_high 1.383 GHz). But the narrower diode sat
at a higher current density, so its gate voltage rose. That left pll_bias's output mirror out of
saturation at ss_cold: the ring's bias current read 8.3 uA with a ripple. The model bench's start-up fit
stopped on "the record is still moving in its last tenth" (`signoff sim signoff/jampll.toml model --corner
ss_cold`, extracted, 2026-12-21). With more units of the old size, the diode and pll_bias's headroom are
as before.

The ring deck's first run at each band now lasts 7.5 periods after the settling:
- at 0.25 GHz for band 0 (38 ns);
- at the previous band's frequency at vctrl = 0 for the others.

**Measured after the fix.** `signoff sim signoff/ring.toml ring --corner ss_hot`, extracted, 2026-12-21:
f_high_ghz = 1.395 (extracted_range_high met), f_low_ghz = 0.321, overlap_min_pct = 35.4. The README's
results table gives every corner from the CI run.
