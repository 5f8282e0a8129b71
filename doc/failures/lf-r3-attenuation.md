# pll_lf: R3 short of the reference attenuation

**What failed.** R3 was 16.4 kΩ. With C3's single unit (0.490 pF) and the vco node's 30 fF of wire, its time
constant was 8.5 ns, which gives 9.1 dB at 50 MHz. The architecture's loop budget asks for at least 10 dB
at the reference.

**Cause.** The filter was re-sized from the first cut by scaling every impedance by 300/366, which took
C3 to 0.598 pF and R3 to 16.4 kΩ. C3 then rounds down to one MIM unit of 0.490 pF, but R3 was left at its
scaled value, so T3 fell by the same factor. The sizing code (`units()` in model/filter.py) keeps T3 on
the rounded C3 and gives 20.0 kΩ.

**Fix.** pll_lf now forms R3 as `units()` does: r3_t × c3_t over the rounded C3, which is 20.0 kΩ. The
res_high_po_0p69 length comes from the kit's model (325 Ω/sq, a body length of l + 0.247 µm on a width of
0.689 µm, and one head of 345.83 Ω/(weff + 0.1558 µm)). That gives 41.3 µm, and an operating point of the
cell read 20.02 kΩ at tt and 30 °C. T3 is 9.81 ns, which gives 10.2 dB on C3 alone and 10.7 dB with the
wire. tests/test_filter.py checks the netlist's R3 against `units()` and the 10 dB budget.

The loop figures below come from `signoff sim signoff/jampll.toml model --corner C`, with the extracted ring
and every other block from its schematic, on 2026-12-22. Both runs also carry the widened ring output of
pll_bias (doc/failures/bias-ring-output-triode.md).

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg | R3 read at the corner | margin that R3 costs against 16.4 kΩ |
|---|---|---|---|---|---|
| ss_cold | 1.822 | 2.379 | 48.74 | 21.77 kΩ | 1.4 to 1.8° |
| ff_hot | 1.605 | 1.668 | 52.76 | 18.37 kΩ | 0.9° |

The rows are a bandwidth of 1 to 3.5 MHz and a phase margin of at least 45°. The last column was computed
by the model's own open-loop function on the fitted models of those runs, with only R3 scaled back to
16.4 kΩ. Before this change, the CI pre-run gave 47.31° at ss_cold with 2.830 MHz. At that corner the ring
now gets 3.6 % more bias current, so the band picks and lock points have moved. Only ss_cold and ff_hot
were run. tt, ss_hot and ff_cold had margins of at least 47.31° before, and R3 is expected to cost about
2° there too.
