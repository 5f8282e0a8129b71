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
straight from vdda, no summing diode or mirror; wider stages). The same bench on it at tt
(`signoff sim signoff/jampll.toml jitter --corner tt`, schematic, 2026-12-20, band 3 at 1.0624 V, loop
2.08 MHz, 54.3 deg) gives 3.48 ps: starving current 2.56 ps (S_I/I^2 = 6.1e-13 /Hz at 10 kHz, 7.9e-16 /Hz
at 1 MHz, 169 uA, df/dI = 4.13 MHz/uA), ring stages 1.69 ps, pump 1.13 ps, filter 0.89 ps, pll_bias
0.78 ps, edge estimate 0.16 ps. The largest single devices are now the band bank's degeneration resistors
(about 0.8-1.1 ps each). At ss_cold (same command, --corner ss_cold) it gives 3.72 ps. ss_hot, ff_cold and ff_hot were not run on
the redesigned ring by this bench here.
