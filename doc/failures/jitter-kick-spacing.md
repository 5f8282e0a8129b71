# jitter: closer kicks moved the estimate (the ring has not settled 6 cycles after a kick)

What failed: to cut the jitter bench's CPU, the kicks of its ISF transients were placed 6 cycles apart in
place of 7 (`KICK_SPACING_CYCLES`), which shortens each transient by a seventh. The ISF deck alone, rerun at
6 cycles in the folder of `signoff sim signoff/jampll.toml jitter --corner tt` (2026-12-22, extracted ring)
and read by the bench's own code with that run's noise data, gave rms_ps 3.0958 against 3.1218, ring_ps
1.3747 against 1.4128 and gamma_dc_x1 0.821 against 0.845. That is beyond the 0.5 % that a figure may move.

Cause: a kick's phase shift is still moving 6 cycles after the kick. The rail settles slowly, and the x0
reading takes up what is left of the rail kick just before it. Reading the same tt transients with each
window ended 4, 5, 6 and 7 cycles after its kick (every other setting unchanged) gave rail_df_di_mhz_per_ua
2.7930, 2.8233, 2.8424 and 2.8539, and gamma_dc_x0 0.676, 0.711, 0.733 and 0.748. Each cycle adds about
0.6 times what the cycle before added, so the 7-cycle reading may itself lie about 0.6 % low on the rail.

Fix: the spacing stays at 7 cycles. The CPU was cut instead by dropping the unkicked transient, whose edges
are now read from the +q, -q and +2q runs at zero charge, which leaves every gamma figure within 0.07 % at the
five corners.
