# pll_bias: the ring's output in triode at ss_cold

**What failed.** At ss_cold (1.71 V, -40 °C) the ring's own ib diode (pll_ring's xmr, three pfet_01v8
units W 6 µm, L 2 µm behind the degeneration resistor xrr) held pll_bias's ib_ring pin at 0.130 V. The
output device xorg (nfet_01v8 16/8) needs a Vdsat of 0.140 V there, so it sat in triode and gave 8.47 µA
against 9.26 µA at 0.6 V. In triode its output conductance was 17.5 µS, so the ring's bias moved with
vdda. The bias bench did not show it, because it loaded ib_ring with a plain pfet_01v8 diode (W 2 µm,
L 1 µm) that left 0.25 V.

**Cause.** The 16/8 unit (W/L = 2) was sized for the plain diode. The ring's degenerated diode drops
about 0.27 V more across xrr, which leaves only 0.12 to 0.13 V for the sink at slow silicon and low supply.

**Fix.** The ring's pair (xmns, xorg) is now nfet_01v8 64/4 (W/L = 16, 256 µm²), and the gate-only dummy
on ns was removed. Near weak inversion its Vdsat at ss_cold is 61 mV. The bias bench now loads ib_ring with
the ring's own diode path and logs each output device's Vds and Vdsat. Its post script
(benches/bias_post.py) prints the margins and fails the run when one is negative.

The figures below come from `signoff sim signoff/jampll.toml bias --corner C` on the schematic of pll_bias,
2026-12-22. The "before" column is the same deck run on the earlier pll_bias.

| corner | ib_ring before (µA) | ib_ring after (µA) | ring margin before (mV) | ring margin after (mV) | least margin after (mV) | start-up after (µs) |
|---|---|---|---|---|---|---|
| tt | 10.26 | 10.30 | 76.6 | 180.0 | 180.0 (ring) | 0.303 |
| ss_hot | 9.13 | 9.24 | 61.0 | 183.6 | 179.0 (div, pfd) | 0.237 |
| ss_cold | 8.47 | 8.77 | -9.3 | 55.9 | 55.9 (ring) | 0.233 |
| ff_hot | 12.50 | 12.64 | 161.7 | 305.7 | 233.8 (div, pfd) | 0.841 |
| ff_cold | 11.79 | 11.75 | 116.2 | 206.7 | 206.7 (ring) | 0.309 |

Start-up did not change at any corner. With the ring's diode as the load, I(125 °C)/I(-40 °C) - 1 of
ib_ring is 5.0 % (tt), 5.4 % (ss) and 7.6 % (ff), where the earlier pll_bias gave 4.0, 7.8 and 6.1 %.
The row is ±10 %.

At ss_cold the output conductance is now 5.2 µS. The sink still sits near its knee there: it gives 8.77 µA
against 9.37 µA at 0.6 V. About 0.4 µA of that gap comes from the channel-length modulation between the diode
(0.65 V) and the output (0.12 V). A wider or longer pair hardly lowers it (5.3 µS for 128/8), while 128/8
slowed the start-up at ss_cold from 0.23 to 0.69 µs.

**Noise.** A sink that is saturated no longer shunts its own noise, which lets more of it into the
ring's diode. `signoff sim signoff/jampll.toml jitter --corner ss_cold` (extracted ring, 2026-12-22) gave a
bias-into-ring share of 0.498 ps before and 0.764 ps after, with a total of 2.944 ps before and 3.025 ps
after. The row is 12 ps. The ring also runs faster at ss_cold now, so that run's lock search picked
band 6 (before: band 7).

**The model's fit of the bias settling.** The model bench times pll_bias's current into the running ring
(its ring start-up decks) against the record's last sample. The ring's edges put a ripple at three times
its frequency (2.8 GHz at ss_cold) on that current. With the widened pair the ripple is 3.6 % peak to
peak, against 2.6 % before, and the fit stopped at ss_cold because the record was still moving in its last
tenth. The current's mean had settled. The fit now times the current's mean over 20 ns (model/fit.py,
tested in tests/test_model_fit.py). At ss_cold it gave bias_settle_step_us = 1.854 and bias_settle_ramp_us
= 0.016 (`signoff sim signoff/jampll.toml model --corner ss_cold`, 2026-12-22). The same mean on the
earlier pll_bias's step record settles at 2.46 µs, because its triode output followed the ring's node
down as the node settled. That record came from the same deck rerun by hand with ngspice.
