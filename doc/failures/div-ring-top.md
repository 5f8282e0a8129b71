# div: the ring cannot be driven to 1.15 × its own top

**What failed.** The divider row `divider_count` spans the ring's range up to 1.15 × f_top (band 7 at
vctrl = vdd). The div bench's first ring-driven form reached the points above f_top by raising the pump
node past vdd (band 7, through the same loop filter and V-to-I), trimmed until ck reached the point. At
tt it stopped short: ck ran at 2.0197 GHz with the pump node at 2.14 V and 2.0245 GHz at 3.96 V, against
f_top = 2.0088 GHz from the ring deck and a point of 2.0691 GHz to reach (`signoff sim
signoff/jampll.toml div --corner tt`, schematic, 2026-12-20, at commit f6a1b2d; the bench ended with
"the ring stops speeding up").

**Cause.** At band 7 the ring already runs near its own limit: more starving current no longer makes it
faster (about 3 MHz/V between those two settings), so no control voltage gives 1.15 × f_top. The
first-loop bench had used an ideal 50 % pulse there, which the divider never sees from the ring.

**Fix.** The div bench (benches/divrange.py, benches/div.sp) counts on the ring itself from band 0 at 0 V
to band 7 at vdd (six points), and only above the ring's top (1.075 and 1.15 × f_top) on a stand-in: a
pulse through 100 Ω whose duty and 20-80 % edges are those measured on the ring's ck at band 7, vdd in
the same run, with the same loads on ck; each point prints its ck duty and edges beside the ring's.

**On this tree** (the ring with its slicer restorers; `signoff sim signoff/jampll.toml div --corner C`,
schematic, 2026-12-21): count_errors = 0 at every corner, each with f_max_ghz equal to the highest point
tested (1.15 × f_top):

| corner | f_bot (GHz) | f_top (GHz) | highest tested (GHz) | count_errors | bench_wall_s |
|---|---|---|---|---|---|
| tt | 0.4130 | 1.9573 | 2.2509 | 0 | 458 |
| ss_hot | 0.3402 | 1.5540 | 1.7871 | 0 | 387 |
| ss_cold | 0.3363 | 1.8500 | 2.1275 | 0 | 513 |
| ff_hot | 0.5050 | 2.0907 | 2.4043 | 0 | 451 |
| ff_cold | 0.5206 | 2.4923 | 2.8662 | 0 | 560 |

The tt, ss_hot, ff_hot and ff_cold runs counted between the divider's own edges, before the count
moved to anchors half a ck period away (div-count-latency.md); the ss_cold run is with the anchors.
Each point's ck duty on the ring stayed within 45.7 … 52.1 % (45.66 % at band 0, ff_hot) in the tt,
ss_cold, ff_hot and ff_cold runs (the ss_hot run's per-point lines were not kept), and the stand-in's
duty matched the ring's top to 0.01 point.
