# The lock re-run after each block swap (typical corner)

This record predates the loop bench's preset start (design review of the first loop, Q10) and its
controller levels through kit buffer cells; `make swaps` now starts from the lock point of the band that
the controller's search picks, with those cells, and has not been re-run since.

The loop was first closed on behavioural blocks (`benches/behavioural/blocks.spice`: B-sources, ideal R
and C, an XSPICE detector; the same subcircuit names and ports as `circuits/`), then each block was
swapped for its first-cut transistors, one at a time, and the lock re-run from the same start: band 2,
vctrl 0.9922 V, N = 24, reference about 2 ns early (1.95 ns at the first compared edge), the ring's
behavioural line fitted to the ring bench at tt (1.2 GHz at 0.9922 V, 366.4 MHz/V).

Run: `make swaps` (`JAMPLL_MODE=swaps signoff sim signoff/jampll.toml loop --corner tt`), schematic,
2026-12-20, with the ring bench of that day still fed by an ideal 10 µA source (the ring bench has since
been fed by `pll_bias`). Each run lasts 1.5 µs after the first compared edge (the settling model's 0.80 µs
× 1.25 plus 22 reference cycles, the rule of that run). Residual: peak-to-peak phase error over the last
20 reference cycles as a share of the starting error (the row `lock_typical` allows 1 %).

| blocks on transistors | residual | wall time |
|---|---|---|
| none (all behavioural) | 0.159 % | 8 s |
| + pll_bias | 0.159 % | 45 s |
| + pll_lf | 0.106 % | 48 s |
| + pll_cp | 0.213 % | 185 s |
| + pll_pfd | 0.212 % | 183 s |
| + pll_gate | 0.168 % | 583 s |
| + pll_buf | 0.121 % | 782 s |
| + pll_div | 0.171 % | 1543 s |
| + pll_ring (all eight) | not run in this sequence: it is the `loop` bench itself (README, results) | |

The last swap was ended at its start (its ngspice process was killed), since the whole transistor loop is the loop bench's
own run; its figures are those of the loop bench.
