# logic bench: the controller's cold start and the model's differ

**What failed.** The review of the drawn ring's landing (finding X17): the model's cold start was
11.30 µs where the RTL on the same parameters took 12.14 to 12.16 µs from the CTRL write. The first lock
window's base is taken on a held divider, and lockdet's synchronised count lags 1.5 reference cycles, so
the first window counts 30 and lock needs three windows. CLOSE lasts 4 reference cycles in the RTL and 2
in the model.

**Check.** The logic bench's cold-start cases (N = 16, 20, 24) now compare the sequencer's cold start,
from bias_en to the declaration of lock, with `model.loop.cold_start` at the same ratio, and fail when the
two differ by more than 2 reference cycles. The bench prints both. The CTRL write's own latency (the
register hand-over) and the lock pin's synchroniser are left out of the comparison, since the model
starts at bias_en and ends at the declaration.

**The controller's timing**, which the model must follow: BIAS 250 cycles, SEARCH 3 × (5 + 32), PICK
2 × (5 + 64), CLOSE 4 (2 with the divider running, 2 with it held), ACQUIRE three windows of 32, 599
cycles (11.98 µs) from bias_en to lock at every ratio. The repairs of refloss, BIAS and the buses leave
these counts as they were. A RATIO write that reaches the sequencer in BIAS's last cycle lengthens BIAS
by one cycle.

**Results** (`signoff sim signoff/jampll.toml logic --corner tt`, model fitted to the extracted ring,
2026-12-22): RTL 11.980 µs, model 11.300 µs at N = 16, 20 and 24, a difference of 34 reference cycles
(one lock window and two cycles of CLOSE). The three cold-start cases fail on it until the model runs the
controller's windows and CLOSE.
