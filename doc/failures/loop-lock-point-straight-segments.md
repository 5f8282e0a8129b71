# Loop bench: the lock point and the behavioural ring on straight segments

**Seen (1):** the first two-run form at tt (`signoff sim signoff/jampll.toml loop --corner tt`,
2026-12-22) started its transistor loop in lock at 0.8074 V, where straight segments between the band's
curve points cross 1.2 GHz. The whole transistor loop from the preset start had settled at 0.8103 V. In
the 20 cycles after CLOSE the phase error moved from 0 to 54 ps and back to 9 ps, vctrl drifted by
6.6 mV/µs, and spur_dbc read −63.81 dBc against −89.84 in the whole run.

**Cause:** the settled curve is read at the ring deck's points, 0.1 to 0.45 V apart (0.675 and 0.9 V
around the lock point at tt), and the band's curve bends between them, so a straight line misses its
crossing by a few mV. The spur's rectangular window then reads the loop's pull-in as a sideband.

**Fix:** the transistor loop starts at the crossing on a monotone cubic (PCHIP) through the points,
`measure.lock_vctrl` (0.8106 V at tt). The same run then read −80.55 dBc and −0.74 mV/µs. Its spur and
power window now begins 11 cycles after CLOSE, once the first few ps of pull-in have passed.

**Seen (2):** the behavioural settling run at ss_cold read a residual of 0.848 %, its phase error
wandering by 17 ps over its last 20 cycles, with its lock point 28 mV from the segment point at 0.9 V.

**Cause:** the behavioural ring followed the same straight segments, whose slope steps at each point.

**Fix:** the behavioural ring follows the cubic, sampled every 10 mV (`smooth_curve` in
`benches/pll.py`). The settling run alone at ss_cold then read 0.341 %.
