# lf: filter sized for another ring's gain, and comments that no longer held

**What failed.** pll_lf had been re-sized for the first ring's gain at the typical lock point only
(366 MHz/V, band 2 at 0.99 V), by scaling the first cut; its comments still said "40-unit C2" (the
netlist gave 48 units) and "C3 = C1/10" (one 0.49 pF unit against C1 = 5.88 pF, C1/12). The redesigned
ring's gain at the loop's lock points spans 267 to 496 MHz/V over the five corners (ring deck,
`signoff sim signoff/jampll.toml ring --corner ...`, schematic, 2026-12-20), and R3 had been scaled with
C3 although C3 could not follow (one unit), which left T3 = R3 C3 at 8.0 ns instead of 9.55 ns (less
than the 10 dB at 50 MHz of the loop budget).

**Cause.** A one-corner sizing, and comments written for a sizing before the last one.

**Fix.** model/filter.py sizes the filter by the closed-form equations (Carmo et al., section IV,
equations 1 to 6: `carmo`) at the geometric middle of the measured gains, trims the design's fc and
margin on the sampled model over every corner, ratio and picked band (`resize_from_runs`), and rounds to
the kit's units with R3 recomputed for the C3 that the units give. pll_lf: C1 11 units (5.39 pF), C2 51
units (92.7 pF), R2 3.22 kohm, C3 one unit (0.49 pF, C1/11), R3 19.5 kohm (T3 = 9.55 ns); every
comment restated. The model bench prints bw_min_mhz, bw_max_mhz and pm_min_deg at each corner from the
filter measured by AC at that corner.
