# ctrl: the logic bench's S2 check ended at the lock pin

**Seen.** With the planted fault `refloss_early_release` (refloss releases its override on the first
returning reference toggle) applied to a copy, the reference-stop cases of the logic bench at first still
passed the check "gate_en low from the loss to the relock": the case failed later, only because the state
was not LOCKED when the case ended (development run, model at tt, 2026-12-20).

**Cause.** The check took the relock to be the next rise of the `lock` pin. The fault releases `lock`
together with `gate_en`, so the interval checked ended where the fault opened the gate.

**Fix.** The relock is now the reference edge at which the sequencer, after the reference's return, has
passed CLOSE and is in LOCKED again (its own state), and both gate_en and lock must stay low from the
override until then. With the fault every reference-loss case fails on that check, and the clean design
passes (`signoff sim signoff/jampll.toml logic --corner tt`).
