# ctrl: refloss flagged late, and did not hold, outside the closed loop

**What failed.** The review of the drawn ring's landing (findings X13 and X14), Icarus runs of the RTL:
- With refloss not armed (SEARCH, PICK, STOP and ACQUIRE's first four cycles) ref_lost came 9 to 19 div
  cycles after the last reference edge, past the 8 of the row ref_loss_flag. The logic bench read
  ref_loss_cycles only from stops in LOCKED and CLOSE, with div at ref.
- refloss was armed at ACQUIRE's fourth cycle while CLOSE had already released hold. A reference stop 0
  to 3 cycles into ACQUIRE left hold low through a 2 µs stop, and the pump ran with no reference.

**Cause.** Arming was a workaround for stale samples after a divider hold (the note "ctrl: a false
reference-loss override after the divider was held"). Unarmed, the flag waited for the miss counter to
saturate, and the override was not set at all.

**Fix.** refloss has no arming now. Its thresholds are the same in every state in which the divider runs
(8 misses for hold and ref_lost, 4 for hold while lock is declared), and it is cleared by the sequencer's
divider hold instead, which makes stale samples harmless (see "ctrl: refloss read a running reference
as lost wherever div was far from ref"). Hold is so asserted whenever the reference is lost while the
divider runs.

**Test.** ref_loss_cycles is now the worst over stops in every state in which div runs: LOCKED at three
skews, CLOSE, each of ACQUIRE's first six cycles (each after a fresh search), six points of SEARCH and
PICK, STOP, CAL_FAIL before its divider hold, and 45 divider frequencies in each of the two sweeps. Each
stop also checks that hold rises no later than the flag and stays high to the end of the stop, and for
stops in ACQUIRE and LOCKED that it stays high until the sequencer has entered CLOSE.

**Results** (`signoff sim signoff/jampll.toml logic --corner tt`, model fitted to the extracted ring,
2026-12-22): ref_loss_cycles 7 (the sweeps), 6 in the sequencer's own stops; hold 4 div cycles after the
last reference edge from LOCKED, 6 from ACQUIRE's first cycles.
