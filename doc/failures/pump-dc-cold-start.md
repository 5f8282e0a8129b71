# Pump deck: every DC point started cold

**What failed.** Each point of the pump deck's DC sweeps (the control window, six sweeps of 46 points,
and the comparator thresholds) cost a dynamic gmin stepping, about 0.35 s a point. The deck logged 341
gmin steppings and took 227 CPU-s (`signoff sim signoff/jampll.toml pump --corner tt`, schematic,
2026-12-22). More iterations, nodesets on every node, KLU and the gmin options had not removed the
stepping (failure note "CI: the whole run did not finish within its two hours").

**Cause.** signoff runs ngspice with `ngbehavior=hsa`. Under the hs compatibility mode, ngspice's DC
sweep solves every point as a new operating point from the junction's initial guesses, not by Newton
from the previous point. From that start, plain Newton does not converge on the pump's dummy buffer
(a two-stage op-amp in unity gain), so every point falls through to gmin stepping. Cut-down decks at tt
showed it: without the buffer each point converged directly in about 20 iterations, and with hs off the
same sweep needed gmin stepping only at its first three points.

**Fix.** The pump deck unsets `ngbehavior` for its DC sweeps and sets it back before the operating
point and the transients. ngspice reads the mode when it reads a file, so an empty file
(`source /dev/null`) follows each change. The kit's models have already been read under hsa by then.
The window sweep needs three gmin steppings instead of 46, and the deck 40 in all. The points are the
same. Every DC value agrees with the old deck's to 2e-6 of its column's largest value at tt and to 2e-5
at ss_cold (7e-5 on a comparator's output at its trip point). No circuit changed.

**Measured.** The pump bench, schematic, 2026-12-22 (`/usr/bin/time` around `signoff sim
signoff/jampll.toml pump --corner tt`, and `--corner ss_cold`, with other benches running beside it):

| deck | CPU-s at tt | CPU-s at ss_cold |
|---|---|---|
| before | 227 | 212 |
| DC sweeps without hs | 82 | |
| and KLU | 62 | |
| and DUT 1's pulses stopped before the preset run | 59 | 57 |

Stopping DUT 1's pulses took the 3 us preset run alone from 18.8 to 8.3 CPU-s (the deck by hand at
tt), with the preset figures the same to 0.001 %. Every printed figure stayed within 0.11 % at tt
and unchanged at ss_cold, except idle_vctrl_current_na, the solver's residual at the operating point
(34 fA against 34 fA at tt, 0.08 aA against 0.21 aA at ss_cold). The planted fault (group C's UP
mirror halved) still reads window_error_pct 18.64 % at ss_hot.
