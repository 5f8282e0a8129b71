# ring: Kvco falls with band (spread beyond +-20 %)

What failed: the first cut's ring bench at tt (`signoff sim signoff/jampll.toml ring --corner tt`,
schematic, 2026-12-20, first cut) gave Kvco at the band middles from 229 MHz/V (band 7) to 470 MHz/V
(band 0); the target is alike within +-20 %. The same spread showed at every corner.

Cause: a current-fed ring's frequency rises less than in proportion to its current (f ~ I/(3 C Vtop), and
Vtop rises with f), so the same V-to-I current step gives less frequency in high bands. In the first cut the
summing diode and the starvers' headroom made it worse.

Fix: the band bank now sources its current straight into the ring's rail (no starving mirror), the ring's
stages are wider for their fixed loads, and the V-to-I's mirror into the rail has band-steered shares
(40 units, plus 5, 10 and 20 units on b0, b1 and b2): its gain grows as 1 + 0.125 b, which offsets the
ring's falling df/dI. Results below (kvco_min/max over the eight bands, slope from 0.675 to 1.125 V).

Results (`signoff sim signoff/jampll.toml ring --corner C`, schematic, 2026-12-20):
| corner | kvco (MHz/V, eight bands) | overlap_min_pct |
|---|---|---|
| tt | 408 .. 445 | 45.5 |
| ss_hot | 311 .. 338 | 36.1 |
| ss_cold | 425 .. 673 | 43.5 |
| ff_cold | 524 .. 565 | 51.9 |
| ff_hot | 360 .. 382 | 44.3 |

Still open: at ss_cold the V-to-I's lvt NFET turns on near 0.6 V, so the slope from 0.675 to 1.125 V sits on
its steep part in the top bands (band 7: 672 MHz/V there); the hot corners, where the knee lies below the
window, are alike within a few per cent.
