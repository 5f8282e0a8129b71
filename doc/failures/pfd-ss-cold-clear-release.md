# pll_pfd: the first cut's UP/DN clear released before both flops were clear (ss_cold)

**What failed.** The first cut (four kit sky130_fd_sc_hd__dfrtp_1 flops, reset by one AOI21) gave, in
bench `pfd` through signoff at ss_cold, reset_ps = 770 and a broken transfer curve (net 10249 ps at a
+2 ns offset); at ss_hot reset_ps = 326, above the 300 ps limit. See pfd-ss-cold-reset-too-short.md and
pfd-reset-overlap.md.

**Cause.** The AOI21 made RESET_B = !(qu & qd): the clear was released as soon as the first Q fell.
That time is the clear-to-Q delay plus one gate, and at ss, -40 C, 1.71 V it is shorter than the kit
flop's minimum RESET_B pulse (Liberty: 0.42 ns at ss, -40 C, 1.6 V), so a master latch kept its 1 and
Q came back. A release taken from "one output has fallen" does not prove that the other flop, or the
internal latch of either, is clear. The overlap itself was mostly the kit flop's clear-to-Q time, which
spreads about 2x over the corners, so it could not be held in 150-300 ps either.

**Fix.** circuits/pll_pfd.spice now has its own true-single-phase flops (8 to 10 transistors, no
master latch: one precharged node x and one output node y) and a C-element reset: cb falls when both
flops are set and rises only when both are clear again (ua = qu and da = qd both low, i.e. both y high
after both x have fallen). The release is derived from the cleared state of both flops, so the clear
cannot be too short at any corner. The overlap is about 7 gate delays; a nFET pair at L = 0.18 um in the
C-element (slower when hot) offsets the cold-slow rest, and 2.0/4.0 um output drivers keep the outputs'
rise/fall difference from moving the width. Block: 86 transistors (first cut 178).
Bench `pfd` through signoff, one corner at a time (signoff sim of a scratch configuration with the same cell and deck as signoff/jampll.toml, pfd --corner C; the same figures came from signoff sim signoff/jampll.toml pfd at all five corners on 2026-12-20):
reset_ps tt 208.5, ss_cold 254.5, ss_hot 281.5, ff_cold 164, ff_hot 188; wrong_sign_cycles 0, dead_ps 0
and gain_err_pct 0.55-0.86 at all five corners; 79-104 s of wall time a corner.
