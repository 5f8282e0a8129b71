# pll_pfd: reset pulse near the bottom of 150-300 ps on the pump's real load

**What failed.** The bench's output load was 30 fF a pin, sized for the pump's switch gates; the pump's
inputs are one NAND2 or NOR2 gate each (pll_cp), 6 to 8 fF, so the bench now loads each output with
15 fF (gate plus wire). With that load and the OR outputs of the pending-edge memories
(pfd-blind-reset-wrong-sign.md), the UP/DN overlap of the first cut's reset path fell close to 150 ps at
tt and below it at ff_cold (intermediate versions, not kept; no figures quoted). The first cut itself had
14 ps of margin at ff_cold and 18.5 ps at ss_hot (pfd-ss-cold-clear-release.md).

**Cause.** The overlap is a chain of gate delays (y fall, ua, C-element, c, x fall, y rise and the
output paths). Any chain of gates spreads about 1.7x from ff, -40 C, 1.89 V to ss, 125 C, 1.71 V, and
the 150-300 ps window is 2x wide, so the best that a gate chain can do is about +-9 % of margin at both
ends, and only if it is centred on the window's geometric middle (212 ps).

**Tried.** A kit resistor (res_high_po) in series with c lengthened the pulse at every corner in the
same ratio (the resistor is high at ss and rises when hot), so it did not help the spread. A weaker c
pull-up pFET alone lengthened the cold corners most (a pFET edge is slower when cold at ss, 1.71 V):
ss_cold became the longest, above 290 ps. Neither was kept.

**Fix.** c's pull-up pFET at W = 0.84 um (slower when cold) and the C-element's series nFET pair at
L = 0.25 um (an nFET stack, slower when hot) balance the hot and cold corners, and their sum centres the
pulse on the window: only the process and supply spread is left.

**Run.** `signoff sim signoff/jampll.toml pfd --corner C`, one corner at a time, schematic, 2026-12-20
(reset_ps, the mean of the UP and DN widths at vdd/2 at zero phase error; wrong_sign_cycles on the
repaired bench; bench wall time with eight workers sharing the machine):

| corner | reset_ps | margin to 150 / 300 | wrong_sign_cycles | dead_ps | gain_err_pct | wall |
|---|---|---|---|---|---|---|
| tt | 208.2 | 58 / 92 | 0 | 0 | 0.432 | 604 s |
| ss_hot | 274.0 | 124 / 26 | 0 | 0 | 0.557 | 632 s |
| ss_cold | 265.0 | 115 / 35 | 0 | 0 | 0.499 | 667 s |
| ff_cold | 163.2 | 13 / 137 | 0 | 0 | 0.402 | 756 s |
| ff_hot | 180.7 | 31 / 119 | 0 | 0 | 0.488 | 666 s |

The margins at the two ends (13 ps at ff_cold, 26 ps at ss_hot, 8.8 % and 8.7 %) are as even as a gate
chain allows; a wider margin needs a delay that does not follow the process corner, which the block,
with no bias input, does not have.
