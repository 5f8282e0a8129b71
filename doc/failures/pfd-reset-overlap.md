# pll_pfd: UP/DN reset overlap above 300 ps

**What failed.** The tri-state reset path was NAND(qu, qd) -> inverter with L = 0.5 um (as the delay
element) -> NOR(., rst) -> RESET_B of the two kit dfrtp_1 flops. Transients at tt (scratch decks, not
kept, so their figures are not quoted) gave an overlap (DN pulse width at vdd/2) well above the 150-300 ps
of the architecture; with the inverter at L = 0.15 um the slow corners were still above 300 ps.

**Cause.** Most of the overlap is the kit flop's own clear-to-Q time, which
scales with corner like any gate; every gate added in the reset loop adds its delay on top. No explicit
delay element is needed: the flops' clear time already keeps the pulse long enough to clear both flops.

**Fix.** The NAND, inverter and NOR are one AOI21 gate (rsud = !((qu & qd) | rst)) with a 1.0 um series
pull-down pair. The spread of the flop's clear time over the corners (about 2x) nearly fills the
150-300 ps window, so there is little margin at either end; see the bench figures at every corner.

**Still open (then).** With the 1.0 um pair, bench `pfd` through signoff printed reset_ps = 326 at ss_hot
(above 300; pfd-ss-cold-reset-too-short.md, the same runs). Next step: cut the clear-to-Q part of the loop (own flops with a faster
clear, or taking the reset from an earlier node), since a faster AOI alone pushes ff_cold below 150 ps.
