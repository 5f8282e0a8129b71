# controller: a lock lost to the rail check left no loss of lock in STATUS

**What failed.** The logic bench's case loss_of_lock_sticky (the ring's speed stepped 25 % while locked)
failed on the model fitted at tt with the redesigned ring and the pump's raised vlo: after the relock,
STATUS read 0x11, its sticky loss-of-lock bit clear (cocotb on Icarus around the model formed from the
records of `signoff sim signoff/jampll.toml model --corner tt`, schematic, 2026-12-21; 31 of 32 cases
passed).

**Cause.** In LOCKED, two paths drop lock: the lock detector's window (which toggles lol_tgl, the event
that sets STATUS bit 3) and vctrl held at vlo or vhi for RAIL_CYCLES, which starts a new search. The
second path dropped lock and gate_en without the event. With the raised vlo, the step now drives vctrl
to vlo before the lock detector's window closes, so the second path took it.

**Fix.** jampll_seq toggles lol_tgl on the rail path as well when it leaves LOCKED (the same
assignment as the window's, so both in one cycle still give one event).
