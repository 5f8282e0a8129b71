# model: the cold start was 0.84 µs shorter than the controller's

**What failed.** The model bench gave a cold start of 11.30 µs at every corner and ratio (CI pre-run of
ed16fc5, 2026-12-21), while the logic bench's cold-start cases, the controller's RTL closed around the
same fitted model, took 12.14 to 12.16 µs from the CTRL write at tt (design review of the drawn ring's
landing, X17). The model's figure counted BIAS, SEARCH, PICK, two cycles of CLOSE and two lock windows.

**Cause.** The model counted divider edges over the sequencer's windows as if the count were read at the
edge that closes each window. The controller reads lockdet's Gray count, which is sampled on ref's
falling edge through two flops, so the count it sees at a rising edge holds the divider's edges up to
1.5 reference cycles earlier. The first lock window's base is read while the divider is still held in
CLOSE, and the divider's first edge comes one cycle after its release, so the first window counts 30,
not 31 or 32. It is off by two against LOCK_TOL_COUNTS = 1, and lock needs a third window. CLOSE also
lasts four cycles in jampll_seq (two before the divider is held, then CLOSE_RESTART_CYCLES), not two.
The model also left out the CTRL write's path into the reference domain and lock_req's path to the lock
pin.

**Fix.** `model.loop.cold_start` runs the controller's timing. Every count is lockdet's count at the
sequencer's edge, with its 1.5-cycle lag, and CLOSE takes 2 + CLOSE_RESTART_CYCLES cycles. The rail count
reads vlo and vhi through their two flops, and the time-out wins over a lock in the last window. A failed
acquisition goes through STOP (loop still closed) and PRESET before a new search. The cold start now runs
from the CTRL write to the lock pin. It adds 4 cycles for the write (the first sample comes up to a cycle
after it, then the synchroniser and the sequencer's agreement flop) and the three falling div edges from
lock_req to the pin (2.5 cycles in lock). Its parts are given in reference cycles (`loop.breakdown`).

The parts, on a ring exactly on 1.2 GHz in band 3 (tests/test_model_loop.py):

| part | reference cycles |
|---|---|
| CTRL write to BIAS | 4 |
| BIAS | 250 |
| SEARCH | 111 |
| PICK and CHECK | 138 |
| CLOSE | 4 |
| ACQUIRE before the lock windows (the first window, 30 counts) | 32 |
| lock windows | 64 |
| lock_req to the lock pin | 2.5 |
| total | 605.5 (12.11 µs) |

The controller gives the same edges. Its cocotb cold starts were rerun on the synthetic parameters of
tests/model_cases.py, in a scratch case that logged the sequencer's state and lockdet's count at every
reference edge (Icarus, 2026-12-22). From BIAS to LOCKED they took 599 cycles at N = 16, 20 and 24, as
the model does, and every SAR and PICK count agreed with the model's within one edge. The RTL's first
lock windows read 29 or 30 (the model's 30) and the next two read 32. The harness applies each control
one cycle after the controller sets it, so its divider restarts a cycle later than the model's, which
follows the silicon. From the CTRL register's update to the lock pin the RTL took 604.55 cycles at
N = 16, and the model gives 605.5. The logic bench's own figure also counts the APB transfer (three pclk
edges, 1.95 cycles) and its 20 ns polling of the pin, so it reads 12.139 or 12.159 µs.

On the fitted model at tt (`signoff sim signoff/jampll.toml model --corner tt`, 2026-12-22) the cold
start is 12.11 µs at N = 16, 20 and 24 (605.5 cycles, the parts of the table, the first window short at
every ratio). Bandwidth and margin are unchanged, 1.646 to 2.039 MHz and 54.40°. The same record gives
11.30 µs with the model before this change. The controller's cold starts around that record (the scratch
case above, Icarus, 2026-12-22) reached LOCKED 599 cycles after BIAS at every ratio, with the same bands,
and the logic bench's figure read 12.139 µs.
