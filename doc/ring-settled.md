# Ring deck against the settled ring

The ring bench reads each point of the tuning curves a few nanoseconds after it starts the ring from its
stopped state, and the start kicks the band units' filtered gate by up to 3 mV. The ring bench therefore
measures that kick at every point, and `make ring-settled` checks that its readings are the settled
ring's.

## What the check runs

At each corner the check runs the ring deck, then three of its points for 12 us each:
- the 1.2 GHz lock point, in the band and at the vctrl that the ring deck's figures pick;
- range_high's point, band 7 at vdd - 0.45 V;
- the point with the largest start step on the band gate (when it is range_high's point, that run serves
  both, as high+step).

Each point is started as the controller starts the ring. bias_en, ring_en and byp rise together, so
pll_bias and the ring start at once. byp is released 4 us later, the band and vctrl are held, and ck's
frequency is read over the last 50 ns of the 12 us. Each point must be within 0.5 % of the ring deck's
figure at that point.

You run it with `make ring-settled`. It is outside CI because it runs for about three hours on two cores.
Its configuration is `settled/ring_settled.toml`, which includes the locked corners, and its bench is
`benches/ring_settled.py` with the deck `benches/ring_settled.sp`. The logs and the table go to
`build/ring-settled/`.

## Results

Runs: `make ring-settled` (the corners run as `signoff sim settled/ring_settled.toml settled --corner C -D
corner=C`), 2026-12-22, extracted ring, pll_bias as its schematic before its ring output was widened
(commit 5484fa3 with the ring deck of this change). The
table is formed from the runs' logs (`benches/ring_settled.py summary`).

| corner | point | band | vctrl (V) | ring deck (GHz) | settled (GHz) | difference (%) | gate (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.2 GHz lock | 5 | 0.8250 | 1.200000 | 1.202817 | −0.234 | 0.015 |
| tt | range_high | 7 | 1.3500 | 1.637224 | 1.643659 | −0.392 | 0.017 |
| tt | largest step | 7 | 1.8000 | 1.749579 | 1.755676 | −0.347 | 0.017 |
| ss_hot | 1.2 GHz lock | 7 | 0.9267 | 1.200000 | 1.205059 | −0.420 | 1.338 |
| ss_hot | range_high and largest step | 7 | 1.2600 | 1.305357 | 1.310826 | −0.417 | 1.398 |
| ss_cold | 1.2 GHz lock | 7 | 0.7550 | 1.200000 | 1.203007 | −0.250 | −0.108 |
| ss_cold | range_high | 7 | 1.2600 | 1.428061 | 1.428974 | −0.064 | −0.110 |
| ss_cold | largest step | 7 | 0.6750 | 1.166796 | 1.172074 | −0.450 | −0.108 |
| ff_hot | 1.2 GHz lock | 4 | 0.7730 | 1.200000 | 1.202092 | −0.174 | −0.080 |
| ff_hot | range_high and largest step | 7 | 1.4400 | 1.791113 | 1.798127 | −0.390 | −0.079 |
| ff_cold | 1.2 GHz lock | 3 | 0.9348 | 1.200000 | 1.202371 | −0.197 | −0.105 |
| ff_cold | range_high | 7 | 1.4400 | 2.047829 | 2.053943 | −0.298 | −0.108 |
| ff_cold | largest step | 7 | 1.8900 | 2.176639 | 2.182244 | −0.257 | −0.107 |

Every point of the five corners lies within 0.5 % of the ring deck, the worst being 0.450 % (ss_cold).

The gate column is the band gate's mean over the settled run's last 50 ns, against its level in the ring
deck before the ring starts. Note that it is a rectified offset of the running ring at the hot corner, not a
start that has not decayed.
