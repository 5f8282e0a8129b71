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
