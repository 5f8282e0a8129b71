# ring: 0.8 GHz locked only 28 mV above vlo at ff_cold

**What failed.** At ff_cold the first cut reached 0.8 GHz only in band 0, at vctrl 0.553 V, 28 mV above the
pump's vlo comparator (0.525 V there): a small drift or the pump's ripple would ask for a new search, and
no band held the lock point inside the window with margin (review of the first loop, finding Q8, schematic).

**Cause.** The keep-alive (10 uA x 3.56 through the starving mirror) set band 0's floor at 0.75 GHz at
ff_cold, and the first cut's Kvco fell with the band (229 .. 470 MHz/V at tt) so the bands' spans and
steps did not line up: the range sat too high at fast corners and band 0 barely reached down to 0.8 GHz.

**Fix.** The band bank was re-planned with band 0 lower and every band alike: keep-alive 50 uA straight
into the ring's rail (band 0's foot: f_low_ghz in the table below), a binary step
of 30 uA, and a V-to-I gain that grows as 1 + 0.125 b with the band so that Kvco is alike in every band.
The ring bench now prints `lock_margin_mv`: for 0.8, 1.0 and 1.2 GHz, the band that the search picks (the
one whose frequency at vdd/2 is nearest the target), the lock point in it, and its distance to the nearer of
vlo = 0.5 V and vhi = vdd - 0.5 V; the least of the three is printed. Results below.

Results (`signoff sim signoff/jampll.toml ring --corner C`, schematic, 2026-12-20):
| corner | 0.8 GHz lock | 1.0 GHz lock | 1.2 GHz lock | lock_margin_mv | f_low_ghz |
|---|---|---|---|---|---|
| tt | band 1, 0.976 V | band 2, 1.053 V | band 4, 0.824 V | 247 | 0.423 |
| ss_hot | band 2, 1.025 V | band 4, 0.914 V | band 6, 0.897 V | 185 | 0.354 |
| ss_cold | band 2, 0.893 V | band 4, 0.729 V | band 5, 0.896 V | 229 | 0.338 |
| ff_cold | band 0, 1.034 V | band 1, 0.978 V | band 2, 0.951 V | 356 | 0.527 |
| ff_hot | band 1, 0.711 V | band 2, 0.775 V | band 3, 0.898 V | 211 | 0.529 |
