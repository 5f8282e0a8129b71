# duty bench: 50 time steps a cycle scattered each period's duty by 0.15 points

**What failed.** The first duty bench ran at the largest step that the frequency benches use, 50 a cycle of
1.2 GHz (16.7 ps). clk_out's duty then moved from period to period by up to 0.15 points (48.449 to
48.596 % over 24 periods), and the worst period, which is the row's figure, lay 0.10 points below the
settled duty. It was the nominal models at tt, the point of band 5 and 0.8132 V, byp released at 12 ns,
24 periods read from 20 ns. The runs were `signoff sim signoff/jampll.toml duty --corner tt --samples 0`
with `DUTY_STEPS`, on 2026-12-22.

| steps a cycle | duty_pct | clk_out's duty over the 24 periods | CPU-s a run |
|---|---|---|---|
| 50 | 48.449 | 48.449 … 48.596 | 11.7 |
| 200 | 48.544 | 48.544 … 48.546 | 30.6 |

**Cause.** At 50 steps the error control never shortens the step, so the run takes every step at 16.7 ps.
An edge of ck or clk_out into the lane is then only a few steps long, and its crossing of mid-level moves
by about 1 ps from edge to edge. A cubic through the saved points did not help (48.474 to 48.621 %),
because the simulated edges themselves move, not just their reading.

**Fix.** The bench reads at 200 steps a cycle. A period's duty then holds within 0.002 points, so 8
periods are read instead of 24. Its probe runs, which only time ck, stay at 50 steps.

## The start

The ring starts as the controller starts it: byp high from t = 0, ring_en at 0.5 ns. With byp held 0.5 us,
as in the loop bench, one run costs about 290 CPU-s. The duty settles within the AC-coupled restorers'
1.6 ns time constant and the band filter's gate sets only the frequency, so the bench releases byp at
8 ns and reads 8 periods from 15 ns. Both starts were run with the same sample (seed 1) at the corner's
nominal point. Each run read 8 periods from 7 ns after byp's release at 200 steps a cycle, by hand with
the sample's header from `signoff sim signoff/jampll.toml duty --samples 2` (2026-12-22).

| corner | byp held | duty_pct | mean of the 8 periods | f_ck_ghz | byp_release_step_mv | CPU-s |
|---|---|---|---|---|---|---|
| tt | 0.5 us | 48.1860 | 48.1867 | 1.1729 | -0.243 | 294 |
| tt | 8 ns | 48.1880 | 48.1886 | 1.1712 | 0.423 | 18.9 |
| ss_cold | 0.5 us | 45.4175 | 45.4187 | 1.1669 | -0.130 | 285 |
| ss_cold | 8 ns | 45.4271 | 45.4333 | 1.1652 | 0.545 | 15.3 |

The duty agrees within 0.002 points at tt and 0.010 points at ss_cold, inside the 0.05 points allowed, so
the short start is kept. The short runs were repeated on the bench as committed, with the divider
released at 9 ns (below). They read 48.1882 and 45.4272 %. The gate step that the short start carries past byp's release leaves ck
0.15 % slow, and the bench trims that away with the rest (below).

## The frequency

The mismatch sample moves ck by up to about 3 % at the corner's nominal point (1.165 to 1.237 GHz in
the first two samples at tt and ss_cold). At ss_cold the duty moves by about 0.05 points for each
per cent of frequency. These are the nominal models at 200 steps a cycle:

| corner | pump node (V) | f_ck_ghz | duty_pct |
|---|---|---|---|
| tt | 0.718 | 1.1641 | 48.576 |
| tt | 0.8132 | 1.2001 | 48.545 |
| tt | 0.908 | 1.2373 | 48.502 |
| ss_cold | 0.84 | 1.1611 | 45.904 |
| ss_cold | 0.9303 | 1.2000 | 45.741 |
| ss_cold | 1.02 | 1.2395 | 45.567 |

Each sample therefore trims its own pump node. A 50-step probe times ck, and one step along the gain
in the bench's table gives the pump node of the read. The read then has to show ck within 0.5 % of
1.2 GHz, or the bench trims again, up to four reads.

## The operating point

With div_rstn high from t = 0, the operating point needed gmin stepping in every run. In two of the
first 20 samples at tt, gmin and source stepping both failed, and ngspice fell back to a transient for
the operating point. That cost 60 to 80 CPU-s of a run. The bench now holds the divider in reset
until 1 ns after byp's release, as the controller does, and the operating point then takes 49
iterations.

## The divider

The divider stays on ck as its real load. Without it, clk_out read 48.632 % against 48.543 % at the
nominal tt point.
