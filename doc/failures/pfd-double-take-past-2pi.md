# pll_pfd: one div edge taken twice just past +2 pi

**What failed.** The first version of the pending-edge memories (pfd-blind-reset-wrong-sign.md), in which
mu was consumed by every div edge pulse pv that found it set, gave no wrong-sign cycle at tt on the
repaired bench, but in the static sweep a div delay just past one period (2 pi + 20 ... 120 ps) gave a
net on-time of about the excess alone (tens of ps a cycle) instead of the held maximum, and its mirror
did the same. The sign was right, but the output fell from its maximum to the small apparent error: a
one-cycle slip inside the range where the detector must hold. That version was not kept, so its figures
are not quoted here.

**Cause.** With the error just past 2 pi, a ref edge sets mu a few tens of ps before the div edge. If mu
has not yet pulled qd's x low when div rises, qd still sets and the reset clears qu (one count), and pv
then also consumed mu (a second count) for the same div edge: the count fell from 2 to 0.

**Fix.** Each div edge is taken once. A free flag fd (precharged while div is low and qd is clear,
pulled low once qd is set, held by charge through div's high phase) is the third input of mu's consume
stack, and pv now starts 6 gate delays after di (a 5-inverter chain), after qd's decision has reached fd
(3 gate delays). So a div edge is either taken by qd (the reset clears qu, mu stays: UP stays on) or
consumes mu (qd held clear, qu stays): never both. fu and pr are the mirror for md. mu's set is no
longer blocked during pv, so a ref edge just after a div edge sets mu at once.

**Run.** `signoff sim signoff/jampll.toml pfd --corner C` at the five corners (schematic, 2026-12-20;
pfd-reset-margin.md): in the static sweep from 2 pi + 20 ps to 2 pi + 1 ns every cycle after the first
(settled_ps of the `static` data lines in the post script's log) gives at least 19760 ps of the 20000 ps
maximum (ss_hot; 19830 tt, 19767 ss_cold, 19880 ff_cold, 19864 ff_hot): what is missing is one DN pulse
of the reset width when qd wins the race, never a slip.
