# jitter: the starving current's flicker noise puts the ring over 12 ps

What failed: the jitter bench at tt (`signoff sim signoff/jampll.toml jitter --corner tt`, schematic,
2026-12-20; an estimate from the ring's ISF and .noise at the cycle's bias points, loop gain from the
fitted model at 1.78 MHz, 54.8 deg) gives 15.49 ps rms from 10 kHz to 25 MHz at 1.2 GHz, against a limit
of 12 ps. 95.7 % of the variance (15.15 ps alone) is the starving current made inside pll_ring; the
ring's own stage devices give 2.59 ps, pll_bias through the band filter 1.29 ps, the pump 1.05 ps, the
filter resistors 0.92 ps, the edge estimate 0.15 ps.

Cause: the starving current (113 uA in the three starvers, band 2) carries S_I/I^2 = 2.5e-12 /Hz at
10 kHz and 2.3e-14 /Hz at 1 MHz, nearly all flicker, and the rail's measured sensitivity df/dI =
6.46 MHz/uA (0.61 x f/I) turns it into frequency noise that the loop does not suppress above about
1 MHz. Device by device (each alone, through the loop): the band unit b1 sink xmu1 9.2 ps, the keep-alive
sink xmka 8.1 ps, the summing diode xmps 7.4 ps, each starver xmst0..2 2.3 ps, the band filter's
resistor 2.0 ps and the V-to-I's degeneration resistor 1.7 ps. The band units and the keep-alive are
W = 1 um, L = 2 um NFET sinks: only their gate is behind the band filter, their own channel flicker
goes straight into the starving node.

Fix: the ring's redesign for noise (pll_ring: every current into the rail is a degenerated PFET unit
straight from vdda, no summing diode or mirror; wider stages). The same bench on an earlier cut of that
redesign gave 3.48 ps at tt and 3.72 ps at ss_cold (same command, schematic, 2026-12-20, its own copy of
the model's fit, the band nearest the window's middle).

On the ring as it now stands (3.33 uA units, stopped-state clamp), the bench fitting its loop through the
model's own fit (fit_corner without the start-up decks) and estimating in the band that the controller's
search picks, `signoff sim signoff/jampll.toml jitter --corner C`, schematic, 2026-12-21, gives (ps rms,
10 kHz to 25 MHz at 1.2 GHz; an estimate from simulated sensitivities and device noise; shares of the
variance):

| corner | band, vctrl | loop (model) | rms_ps | starving current | ring stages | pump | filter | pll_bias | edges | S_I/I^2 at 1 MHz | bench wall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4, 0.827 V | 2.16 MHz, 54.1 deg | 3.58 | 2.56 (51.2 %) | 1.59 (19.8 %) | 1.32 (13.7 %) | 0.99 (7.6 %) | 0.99 (7.6 %) | 0.16 (0.2 %) | 6.0e-16 /Hz | 749 s |
| ss_hot | 6, 0.898 V | 1.86 MHz, 52.9 deg | 3.96 | 2.69 (46.2 %) | 1.92 (23.5 %) | 1.56 (15.5 %) | 1.08 (7.4 %) | 1.07 (7.3 %) | 0.17 (0.2 %) | 6.0e-16 /Hz | 698 s |
| ss_cold | 5, 0.896 V | 2.41 MHz, 50.4 deg | 3.48 | 2.52 (52.3 %) | 1.49 (18.3 %) | 1.53 (19.2 %) | 1.00 (8.2 %) | 0.46 (1.8 %) | 0.15 (0.2 %) | 4.8e-16 /Hz | 842 s |
| ff_hot | 3, 0.900 V | 1.76 MHz, 54.2 deg | 4.13 | 2.76 (44.6 %) | 2.23 (29.2 %) | 1.30 (9.9 %) | 1.04 (6.3 %) | 1.30 (9.9 %) | 0.17 (0.2 %) | 6.9e-16 /Hz | 682 s |
| ff_cold | 2, 0.952 V | 2.32 MHz, 54.7 deg | 3.39 | 2.51 (54.8 %) | 1.49 (19.4 %) | 1.14 (11.3 %) | 0.97 (8.2 %) | 0.85 (6.2 %) | 0.15 (0.2 %) | 6.0e-16 /Hz | 947 s |

ss_hot ran on the tree before the pump's vlo comparator ladder was re-cut (its ladder and the
controller's byp release and BIAS wait only; the loop filter, the ring and the pump's output stage are
the same); the other corners ran after it. tt ran on both: 3.5803 ps before, 3.5801 ps after (pump
1.3219 and 1.3215 ps; bench wall 749 and 780 s), so the change does not move the estimate. The edges
column is a stated kT/C estimate, not a simulation. The largest single devices are the
band bank's degeneration resistors (xru2, xrvd, xrv: about 0.8 to 1.1 ps each alone, through the loop).
The worst corner is ff_hot (4.13 ps), the corner of the lowest loop bandwidth (1.76 MHz); the row
(at most 12 ps) holds at every corner with about three times margin.
