# pll_pfd: UP/DN reset overlap above 300 ps

**What failed.** The tri-state reset path was NAND(qu, qd) -> inverter with L = 0.5 um (as the delay
element) -> NOR(., rst) -> RESET_B of the two kit dfrtp_1 flops. A scratch transient at tt gave an
overlap (DN pulse width at vdd/2, at a 0.5 ns phase error) of 420 ps, against the 150-300 ps of the
architecture. With the inverter at L = 0.15 um it was 256 ps at tt but 306 ps at ss_cold and 336 ps at
ss_hot (185 ps at ff_cold).

**Cause.** Most of the overlap is the kit flop's own clear-to-Q time (about 200 ps of it at tt), which
scales with corner like any gate; every gate added in the reset loop adds its delay on top. No explicit
delay element is needed: the flops' clear time already keeps the pulse long enough to clear both flops.

**Fix.** The NAND, inverter and NOR are one AOI21 gate (rsud = !((qu & qd) | rst)) with a 1.0 um series
pull-down pair. Bench `pfd` then prints reset_ps = 222.5 at tt; scratch transients gave 154 ps at ff_cold
and 305 ps at ss_hot with a 0.84 um pair, before the pair was widened to 1.0 um. The spread of the flop's
clear time over the corners (about 2x) nearly fills the 150-300 ps window, so there is little margin at
either end; see the bench figures at every corner.

**Still open.** With the 1.0 um pair, bench `pfd` through signoff prints reset_ps = 222.5 at tt but
326 at ss_hot (above 300). Next step: cut the clear-to-Q part of the loop (own flops with a faster
clear, or taking the reset from an earlier node), since a faster AOI alone pushes ff_cold below 150 ps.
