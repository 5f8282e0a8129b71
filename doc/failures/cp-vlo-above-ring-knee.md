# pump: vlo sat below the ring's V-to-I knee, so a neighbour band locked where Kvco collapses

**What failed.** With the redesigned ring, the model bench at ss_cold (`signoff sim signoff/jampll.toml
model --corner ss_cold`, schematic, 2026-12-21) printed bw_min_mhz = 0.785 (bandwidth_low asks for at
least 1 MHz): at N = 16 the search picks band 2 (lock at 0.893 V, Kvco 440 MHz/V), and its neighbour,
band 3, locks 0.8 GHz at 0.490 V, 16 mV above the comparator's vlo (0.474 V there), where the ring's
gain is 128 MHz/V. The other corners met the row (1.45 to 2.17 MHz at their least).

**Cause.** The ring's V-to-I is an lvt NFET follower; at ss_cold it turns on near 0.55 V, so below that
the band's curve flattens to the keep-alive's and the band units' current alone (the ring's note on its
Kvco spread names this knee). The pump's ladder put vlo at 0.278 vdd, below the knee at the cold slow
corner, so a lock point on the knee still counted as inside the window.

**Fix.** The ladder is 100 : 150 : 110 kohm (was 100 : 160 : 100): vlo = 0.306 vdd (0.55 V at 1.8 V),
vhi unchanged at 0.722 vdd. A lock point below vlo is not held by the controller (vlo for RAIL_CYCLES
asks for a new search), and the model bench leaves such a neighbour out of its cases. The ring bench's
lock margin is now read against these thresholds.
