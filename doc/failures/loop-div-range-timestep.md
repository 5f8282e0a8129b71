# Divider over the ring's range: "timestep too small" at 1.564 GHz

**Seen:** the first `div` command bench at tt (`signoff sim signoff/jampll.toml div --corner tt`) spaced
its eight input frequencies evenly from the ring's f_bot (0.6089 GHz) to 1.15 × f_top (2.2808 GHz), with
all their digits. At 1.564249 GHz two of the three ratios stopped with "Timestep too small ... trouble
with node vp1#branch" and gave no div edge, which the bench counted as errors.

**Cause:** a simulator failure, not a miscount: the deck's ck pulse and the rstn ramp are written from the
frequency, and with an arbitrary frequency two of their breakpoints fell within a rounding error of each
other, where ngspice could not take a step. The same deck at round frequencies (0.3 … 2.7 GHz in
100 MHz steps) had run at every corner.

**Fix:** `benches/pll.py div` rounds the range outward to 10 MHz and each point to 10 MHz. The same run
then counted right at all eight points (0.60 … 2.29 GHz, count_errors = 0 at tt).

**Later.** The `div` mode of benches/pll.py is gone: the div bench (benches/divrange.py) now counts on
the ring's own ck at the ring's own settings and, above its top, on a stand-in at 1.075 and 1.15 × f_top
as measured in the same run (div-ring-top.md); each run's frequency is the one measured on ck.
