# pump bench: tristate was timed with UP only

**What failed.** The pump bench timed hold -> tristate with UP on only, at vctrl = vdd/2. A lost reference
leaves the divider's edges, so the detector holds DN on: the case that matters was never timed, nor either
end of the control window.

**Cause.** A bench written for the switch that was easiest to drive.

**Fix.** The bench times four cases at N = 24: UP or DN on, with vctrl at 0.45 V and at vdd - 0.45 V; each
is printed (tristate_<up|dn>_<lo|hi>_ns) and tristate_ns, the row's figure, is the worst of the four.
