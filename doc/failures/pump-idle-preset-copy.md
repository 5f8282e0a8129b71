# Pump deck: the preset copy solved in every run

**What failed.** The pump deck took 54 CPU-s at tt (`signoff sim signoff/jampll.toml pump --corner tt`,
2026-12-22), and it runs at five corners and again at five for the planted fault. Timed by section at tt,
the window sweeps took 5.8 s, the comparator sweeps 3.6 s, the tristate runs 7.6 s, the matched pulses
17.3 s and the preset run 4.3 s.

**Cause.** The deck held two copies of the pump, each with its own pll_bias: DUT 1 on vctrl's source for
every run but one, and DUT 2 on the real pll_lf for the preset run. ngspice solves every element at every
DC point and time step, so the idle copy and its filter were solved through all of DUT 1's runs. With
DUT 2 taken out, the same runs took 13.7 s in place of 34.6 s.

**Fix.** One copy. vctrl's source reaches the pump through `rsrc` and the filter through `rfilt`, each
1 mohm when closed and 1e15 ohm when open. The preset run opens the source, closes the filter and sets
the preset's rise to 10 ns (`alterparam`, then `reset`, which reads the netlist again), then sets the
logic inputs as DUT 2 had them. ngspice's `.if` would have been the plainer switch, but any `.if` in a
deck that includes the kit's models stops the netlist with "Undefined parameter [rrdl]".

**Measured.** `signoff sim signoff/jampll.toml pump --corner C`, old deck and new, 2026-12-22, CPU-s by
`/usr/bin/time` on a shared machine:

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| old deck | 54 | 55 | 58 | 50 | 51 |
| one copy | 22 | 22 | 22 | 22 | 25 |

Every figure is the same to 0.1 % at all five corners but idle_vctrl_current_na, the solver's residual
(below 1 fA in both decks). The planted fault (group C's UP mirror halved) still fails pump_window at tt
(13.35 %).

**Still open.** The deck still logs 33 gmin steppings at tt. Each DC sweep needs one at each of its first
three points, and each operating point needs one. Plain Newton from the cold start fails only when pll_bias
and the pump are solved together: the pump fed by an ideal 10 uA sink converged in 19 iterations, and
pll_bias with a diode on ib_cp in 18. A nodeset on the dummy buffer's output removes the stepping only at
the vctrl it was taken at. The cause lies in the two circuits' joint start, not in the deck.
