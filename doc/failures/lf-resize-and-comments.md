# lf: comments that no longer held, and a filter sized for one corner

**What failed.** pll_lf had been re-sized for the first ring's gain at the typical lock point only
(366 MHz/V, band 2 at 0.99 V), by scaling the first cut; its comments still said "40-unit C2" (the
netlist gives 48 units) and "C3 = C1/10" (one 0.49 pF unit against C1 = 5.88 pF: C1/12). R3 had been
scaled with C3 although C3 could not follow (one unit).

**Cause.** A one-corner sizing, and comments written for a sizing before the last one.

**Fix.** In this tree: the comments are true again (48-unit C2; C3 one unit, C1/12, C3 <= C1/10 kept).
model/filter.py sizes a filter by the closed-form equations (Carmo et al., "A 3.4-mW 2.4-GHz frequency
synthesizer in 0.18 um CMOS", section IV, equations 1 to 6: `carmo`) at the geometric middle of the
measured gains, trims fc and margin on the sampled model over every corner, ratio and picked band
(`resize_from_runs`), and rounds to the kit's units with R3 recomputed for the C3 that the units give.
Its values for the redesigned ring (C1 11 units, C2 51 units, R2 3.22 kohm, C3 one unit, R3 19.5 kohm)
go with that ring, on its own line of work, not in this tree: this tree keeps the filter that the first
ring was locked with, and the model bench prints bw_min_mhz, bw_max_mhz and pm_min_deg at each corner
from the filter measured by AC at that corner.
