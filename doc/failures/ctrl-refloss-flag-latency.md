# ctrl: ref_lost came too late for the 8-cycle row

**Seen.** Reading the first cut of `jampll_refloss` against the row `ref_loss_flag` (divided-clock cycles
from the last reference edge to the flag, at most 8), before the logic bench ran: the flag was set after
REFLOSS_FLAG_DIV (6) missed toggles counted *after* the synchroniser. The reference's toggle is sampled on
div's falling edge through two flops and then compared with the previous sample, so the first missing
toggle can only be counted at the third falling edge of div after the last reference edge. The flag
therefore rose on the 8th falling edge, 8.5 div periods after the last reference edge: 8 divider rising
edges in between at zero skew, 9 when div lags ref by up to 300 ps (design review R2's skew). This is
timing read from the RTL, not a simulated figure.

**Cause.** The constant was treated as a count of misses, while the row counts cycles from the last
reference edge; the synchroniser's lag was not budgeted.

**Fix.** The package states the lag (`REFLOSS_SYNC_LAG_DIV = 3`), and refloss raises ref_lost, while the
loop is closed, after REFLOSS_FLAG_DIV − REFLOSS_SYNC_LAG_DIV missed toggles, i.e. REFLOSS_FLAG_DIV − 0.5
div periods after the last reference edge. With the loop open (SEARCH, PICK, where div may run over three
times faster than ref and a few misses in a row are normal) the flag waits for the miss counter to
saturate. The logic bench's reference-stop cases measure the result (`signoff sim signoff/jampll.toml logic
--corner tt`, model at tt).
