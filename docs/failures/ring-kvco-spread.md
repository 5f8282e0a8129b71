# ring: Kvco falls with band (spread beyond +-20 %)

What failed: benches/ring.sp at tt (signoff sim of a scratch configuration with the same cell and deck as signoff/jampll.toml, ring bias then ideal 10 uA) gives Kvco at the band
middles from 236 MHz/V (band 7) to 475 MHz/V (band 0); the target is alike within +-20 %. The same spread
shows at every corner (ss_hot 128..360, ff_cold 331..617 MHz/V). Band 0 at 0.45 V is 0.62 GHz at tt
against a plan of about 0.55 GHz.

Cause: the current-fed ring's frequency is sub-linear in its current (f ~ I/(3*C*Vtop), and Vtop rises
with f toward the starvers' headroom), so the same V-to-I current step gives less frequency in high bands.

Fix (not done in the first cut): make the V-to-I gain grow with the band (a fraction of each band unit
modulated by vctrl, or a V-to-I mirror scaled by b), or widen the starvers and the stage devices so that
vtop stays lower at 1.9 GHz; then lower the keep-alive to put band 0 at 0.55 GHz. Still open: fed by pll_bias the ring bench gives 229..470 MHz/V at tt (signoff sim signoff/jampll.toml ring --corner tt, 2026-12-20).
