# ctrl: a false reference-loss override after the divider was held

**Seen.** A development run of the logic bench (cocotb on Icarus around the model fitted at tt,
2026-12-20), case `band_override_unreachable`: right after CLOSE released the divider, refloss set its
override (hold, gate_en and lock) in ACQUIRE with the reference running, and the sequencer went back to
CLOSE as for a lost reference.

**Cause.** refloss runs on div's falling edge. While the divider is held (BIAS, PRESET, CLOSE's restart,
CAL_FAIL) its flops keep the reference toggle's samples from before the hold. On the first falling edges
after the restart the two-flop synchroniser and the compare flop still hold equal stale samples, which read
as missed toggles; with `armed` already high from CLOSE they reached the override's two-miss threshold.

**Fix.** The sequencer disarms refloss while CLOSE holds the divider and arms it only
REFLOSS_ARM_CYCLES (4) reference cycles into ACQUIRE, when the synchroniser has been refilled by edges of
the running divider. A real loss in those cycles is still flagged (the flag's open-loop path) and caught
once armed. All 25 cases of the logic bench pass with it (`signoff sim signoff/jampll.toml logic --corner tt`).
