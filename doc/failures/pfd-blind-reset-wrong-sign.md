# pll_pfd: a ref edge inside the reset was lost, and DN fired alone just below +2 pi

**What failed.** The first cut's detector (kit-free TSPC flops, C-element reset, memories held clear while
their main flop was clear) on the repaired bench `pfd` (offsets down to +-0.5 %, static sweep across
+-(2 pi - 1 ns ... 2 pi + 1 ns) in 20 ps steps; `signoff sim signoff/jampll.toml pfd --corner tt`,
schematic, 2026-12-20, with circuits/pll_pfd.spice as in commit 5a4865c): wrong_sign_cycles = 245 at tt,
32 of them in the small-offset runs (+-0.5 ... +-1.3 %: 1 to 7 a run, worst -616.7 ps at +0.5 %) and 213 in the
static sweep (every div delay from 19.26 to 19.98 ns gave DN-first cycles, and every ref delay from
19.26 to 20.00 ns UP-first ones; worst -750.5 ps at 19.26 ns). The old bench (+-5 ... +-40 % only) stepped over all of them.

**Cause.** When div lands shortly before the next ref edge (error just below +2 pi), the div edge sets qd
and starts the reset; a ref edge that arrives while the reset still clears qu finds qu's x held low and
is absorbed, and the memory mu could not take it either (it was held clear once qu was clear, and its
clear pulse from the div edge was still on). The count then read one less than the truth, so the next
div edge came first and fired DN alone, for as long as the apparent error stayed small: wrong-sign
charge, a gain inversion just below 2 pi (and its mirror just below -2 pi). A static delay up to about
0.75 ns short of a period was enough at tt, because qu's x could not precharge again until the reset
had released and ref was low.

**Fix.** The memories became "one pending edge" (circuits/pll_pfd.spice, header): mu is set by any ref
edge that qu cannot take, i.e. while qu is set or while qu's x is not armed (cleared by the reset), and is
held clear only while qu is clear and armed (or md is set). UP = qu | mu, DN = qd | md, so a ref edge
that lands in the reset keeps UP on. mu is consumed only by a div edge that qd did not take (pv & mu &
fd, see pfd-double-take-past-2pi.md). No main-flop timing changed.

**Run.** `signoff sim signoff/jampll.toml pfd --corner C` for C = tt, ss_hot, ss_cold, ff_cold, ff_hot,
one at a time (schematic, 2026-12-20): wrong_sign_cycles = 0 at all five corners; figures per corner in
pfd-reset-margin.md.
