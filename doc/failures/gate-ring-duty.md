# gate: the lane clock's shortest pulse is the ring's duty, not the gate's

**What failed.** The first gate bench fed pll_gate an ideal 50 % clock and printed min_pulse_pct 48.6 …
49.7 over the five corners. Driven by the ring itself at its 1.2 GHz lock point (the gate bench as it now
stands: pll_bias → pll_ring → pll_gate → pll_buf into 100 fF, pll_div on ck), the shortest output pulse
at ff_cold is 36.3 % of the period (37.4 % through the enable sweep), with ck's duty 38.2 % and clk_out's
38.0 % (`signoff sim signoff/jampll.toml gate --corner ff_cold`, schematic, 2026-12-20, with the first
loop's ring, before the ring's duty fix was merged): `no_runt` (≥ 40 %) fails on the real chain.

**Cause.** The gate and the buffer pass their input's duty on: they neither make nor mend it. Every
enable, disable and stop came out whole (failures = 0, start-up pulses 0), and the shortest pulse is the
ring's short phase, or the first pulses of a ring that restarts, less up to about one point that the
chain takes off the high phase (clk_out's 20-80 % rise 54.5 ps against a fall of 34.9 ps into 100 fF in
that run). The ring's ck duty at its lock point moves with the corner, from 38 %
at ff_cold to about 60 % at ss_hot (the first loop's review), because its restorer reads a swing that
the starved rail sets.

**Fix.** In the ring (its restorer, for a duty near 50 % by construction at every corner), not in the
gate or the buffer, which stay as they are: a duty-correcting stage in the lane path would add its own
jitter and power and still rest on the ring's duty. The gate bench now runs the ring itself, so the row
holds only when the real chain does. With the ring's AC-coupled slicer restorers merged, the same bench
at ff_cold reads ck's duty 51.2 %, clk_out's 51.0 %, and min_pulse_pct = 47.6 (49.0 through the enable
sweep, 48.5 through the shut-down; failures 0, start-up pulses 0) (`signoff sim signoff/jampll.toml gate
--corner ff_cold`, schematic, 2026-12-20, at commit 366541d with the ring's restorers merged).

**Also seen.** The rebuilt ring's frequency still drifts slowly after its start (1.1996 GHz at the start of
the sweep, 1.1803 GHz at its end, 0.6 µs later, in that run), so the bench reads ck's edges from a pre-run
instead of extrapolating them; and a restarted ring's first few periods are uneven (its slicers re-settle),
which the gate passes only if gate_en is high then: the controller raises gate_en after lock, and the
bench's shut-down case raises it four periods after a restart, still with no pulse under 40 %.

**Examined since.** At ss_hot the same bench read min_pulse_pct = 43.4 (46.5 through the enable sweep,
47.2 through the shut-down), ck's duty 48.7 % and clk_out's 46.8 %, but failures = 1: in case (c), 44 ck
pulses and 43 output pulses while the gate was open (`signoff sim signoff/jampll.toml gate --corner
ss_hot`, schematic, 2026-12-20, the chain line's commit e9bb49b). That pulse was one that the ring's own
stop had cut too short to cross the chain, a count and not a lost pulse; but longer cut pulses do reach
the lane as runts. See gate-ring-stop-runt.md, which also gives the duties of ck and clk_out at all five
corners on this tree.
