# model: vctrl ran past the supply

**What failed.** In the logic bench's case band_override_unreachable, the model fitted at tt gave a vctrl
that climbed from 0.9 V to 16 V (CI pre-run of ed16fc5, 2026-12-21, state trace in a scratch copy of the
bench; doc/failures/logic-override-unreachable-extracted.md).

**Cause.** The pump's currents are measured over its window, 0.45 V to vdd − 0.45 V (pump deck), and the
model held them at the window's end beyond it. A current source that keeps its current at any voltage
integrates into C1 without bound.

**Fix.** Beyond the window the source nearer its rail leaves saturation. Its current falls linearly from
the window end's value to zero at that rail (up at vdd, down at 0 V), and the other source keeps its
window-end value (`Params.icp`). In the plant that taper is a conductance to the rail, advanced by the
same exact exponential as the filter, so vctrl approaches the rail and never crosses it. The tests drive
the model to both rails with the detector held fully on (ring at 0.3 and 3 times its target). vctrl stays
within 0 … vdd and ends within 20 mV of the rail, where the current left is under 5 % of the window's.

The case's steps were rerun on the model fitted at tt (`signoff sim signoff/jampll.toml model --corner tt`,
2026-12-22, its params.json) in a scratch case that records vctrl (Icarus, 2026-12-22). Over the 45 µs
vctrl stays between 0 and 1.62 V. The case still does not reach CAL_FAIL there, because refloss reads
the running reference as lost (the controller's part of the same note).
