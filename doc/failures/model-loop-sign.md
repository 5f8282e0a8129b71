# model: a falling tuning curve passed the loop's rows

**What failed.** A band curve that falls with vctrl gives Kvco = −333 MHz/V at its lock point. From it
open_loop returned a crossing at 1.67 MHz with a margin of 234.8°, and both the bandwidth and the
phase-margin rows passed (design review of the drawn ring's landing, X19).

**Cause.** Nothing checked the loop's sign. A negative Kvco turns the feedback positive. The phase at
the crossing is then 180° away from the real loop's, and 180 + phase reads as a margin above 180°.

**Fix.** Three refusals, each a clear error that fails the bench:
- `Params.check` refuses a band whose measured frequency falls at any step, naming the two points.
- `lock_point` refuses a Kvco (or a pump current) that is not positive at the lock point.
- `open_loop` refuses a margin above 180°, which is a gain of the wrong sign.

Each has a test in tests/test_model_loop.py.
