# model: the bandwidth and phase margin left out the ring's lag

**What failed.** The model bench judged bandwidth_low, bandwidth_high and phase_margin on a plant whose
ring follows vctrl at once. The ring's frequency lags vctrl through the V-to-I's mirror: the lvt NFET's
current reaches vtop through the PFET diode xmvd (40 lvt units) and its copies, so the diode's node
carries 115 gates (its own 40 and the 75 of its copies). The loop bench measured that lag on its settled-curve run and put it in the
pole in front of the ring (R3 + lag / C3). At tt that took its model from 57.1° to 50.9° at N = 24. The
model bench reads neighbour bands too, and some of their lock points sit low in the window, where the lag
is longest. Its margin was therefore the least trustworthy where it was smallest.

**Cause.** The model bench's fit had no measurement of the lag. The settled-curve run that gives it in the
loop bench costs about 170 CPU-s a band, and the model bench judges up to three bands at each ratio.

**Fix.** The fit now runs one more deck, `lag`, once the ring deck's curves give the lock points
(`ring_lags` in model/fit.py). It is an AC run of the ring from the signoff netlist, stopped (en low),
with its rail brought out as a port and held by a source at the ring deck's mean vtop for that band and
vctrl. The lag is the sum of two parts:
- The V-to-I's delay is the phase delay at 100 kHz of the current into the held rail for an AC vctrl.
- The rail's pole is the rail's capacitance (a second copy, AC on the rail, read at 10 MHz) times the
  running ring's rail resistance. That resistance is the rise of vtop with vctrl along the ring deck's
  points, divided by the V-to-I's gain.

Every band's lock point at each ratio is read in one run, which costs 1 to 2 CPU-s. The bench adds each
point's lag to R3 as the loop bench does, and prints the figures with and without it
(`pm_min_without_lag_deg` and so on), with the lag at each ratio's searched band (`ring_lag_n24_ns`).
The pure parts have known-answer tests in tests/test_ring_lag.py.

**Check against the settled curve.** The lag deck was run by hand at the loop bench's lock points, on the
model fits of the CI run of 29df6a5. The settled-curve lags come from that run's loop bench
(`ring_lag_ns`).

| corner | band | lock point | settled curve | lag deck (V-to-I + rail) |
|---|---|---|---|---|
| tt | 5 | 0.8074 V | 9.31 ns | 9.16 ns (8.06 + 1.10) |
| ss_hot | 7 | 0.8849 V | 10.89 ns | 10.62 ns (9.02 + 1.60) |
| ss_cold | 6 | 0.9277 V | 8.21 ns | 8.00 ns (7.02 + 0.98) |
| ff_hot | 4 | 0.7413 V | 9.97 ns | 9.72 ns (8.64 + 1.08) |
| ff_cold | 3 | 0.9341 V | 6.41 ns | 6.41 ns (5.59 + 0.81) |

Along band 5 at tt the two agree within 2 % from 0.5 to 1.3 V (29.3 against 29.8 ns at 0.5 V). They
differ at the ends of the window. At ss_cold at 0.5 V the settled curve gives 63.1 ns and the lag deck
76.4 ns, because the settled curve's step runs from 0.45 to 0.55 V, over which the small-signal lag falls
from 235 to 34 ns. The loop needs the small-signal lag at its lock point, which is what the lag deck reads.

**Result.** Every row stays met. The figures come from `signoff sim signoff/jampll.toml model --corner C`
(2026-12-22), without the lag and then with it:

| corner | bw_min_mhz | bw_max_mhz | pm_min_deg | worst point with the lag |
|---|---|---|---|---|
| tt | 1.6132 → 1.5819 | 2.0469 → 2.0239 | 56.881 → 48.476 | N = 20, band 4, 0.595 V, 15.39 ns |
| ss_hot | 1.6438 → 1.6270 | 1.8049 → 1.7824 | 56.361 → 50.453 | N = 16, band 3, 0.840 V, 11.16 ns |
| ss_cold | 1.8459 → 1.8089 | 2.4167 → 2.3799 | 54.203 → 48.859 | N = 24, band 5, 1.179 V, 6.91 ns |
| ff_hot | 1.6129 → 1.5960 | 1.6760 → 1.6614 | 55.275 → 50.048 | N = 24, band 4, 0.753 V, 9.57 ns |
| ff_cold | 1.5747 → 1.5488 | 2.1276 → 2.1041 | 54.062 → 46.254 | N = 24, band 4, 0.582 V, 14.56 ns |

**What it means for the filter.** The lag costs 4 to 8° of margin, and the worst corner keeps only 1.3°.
On ff_cold's fit, with nothing else changed, the margin at that point reaches 45° at a lag of 16.9 ns. The
lag rises steeply below about 0.6 V, where the V-to-I nears cut-off (29.8 ns at 0.5 V at tt), and the
pump's lower comparator sits at 0.55 V. A lock point a little lower in the window would miss, and so may
the crossing corners, which were not rerun. R3 was sized with a ring lag of 5 ns counted towards the
reference attenuation only. If you re-size the filter, count the lag at the lowest lock point that a
band can have inside the comparator window in the phase margin as well.
