"""Figures of the logic bench (times in ps; a missing or garbled input is an error, never a zero)"""
import bisect
import math
import xml.etree.ElementTree as ET


class MeasureError(ValueError):
    pass


def _times(name, values):
    if values is None:
        raise MeasureError(f"{name}: missing")
    out = [float(v) for v in values]
    if any(b < a for a, b in zip(out, out[1:])):
        raise MeasureError(f"{name}: times not in order")
    return out


def ref_loss_cycles(ref_edges, div_edges, t_flag):
    """Divided-clock cycles from the last reference edge to the loss-of-reference flag: the number of
    divider rising edges after the last reference rising edge (strictly) up to the flag's rising edge
    (inclusive). ref_edges, div_edges: rising-edge times (ps); t_flag: the flag's rise (ps), or None
    when it never rose, which is an error (the flag must come)."""
    ref = _times("reference edges", ref_edges)
    div = _times("divider edges", div_edges)
    if not ref:
        raise MeasureError("no reference edge before the loss")
    if t_flag is None:
        raise MeasureError("the loss-of-reference flag never rose")
    t_flag = float(t_flag)
    last = [t for t in ref if t <= t_flag]
    if not last:
        raise MeasureError("the flag rose before any reference edge")
    t_last = last[-1]
    return bisect.bisect_right(div, t_flag) - bisect.bisect_right(div, t_last)


def high_between(changes, t_start, t_end, initial=None):
    """Whether a signal, given by its changes [(t_ps, value 0/1), ...] in time order, is high at any
    time in [t_start, t_end). initial: its value before the first change (None: it must be known from
    a change at or before t_start)."""
    if changes is None:
        raise MeasureError("changes: missing")
    if t_end < t_start:
        raise MeasureError("interval ends before it starts")
    value = initial
    for t, v in changes:
        if t <= t_start:
            value = v               # values before the interval only matter as the one in force at its start
            continue
        if t >= t_end:
            break
        if value not in (0, 1) or v not in (0, 1):
            raise MeasureError(f"value {value!r} or {v!r} in the interval (at {t} ps) is not 0 or 1")
        if value == 1 or v == 1:
            return True
        value = v
    if value not in (0, 1):
        raise MeasureError(f"value {value!r} in the interval is not 0 or 1")
    return value == 1


def high_throughout(changes, t_start, t_end, initial=None):
    """Whether a signal, given by its changes [(t_ps, value 0/1), ...] in time order, is high at every
    time in [t_start, t_end)."""
    inverted = None if changes is None else [(t, 1 - v if v in (0, 1) else v) for t, v in changes]
    return not high_between(inverted, t_start, t_end, None if initial is None else 1 - initial)


def unknown_bits(values):
    """Number of bits that are not 0 or 1 (x, z, u, w, -) in {name: binary string} of outputs."""
    if not values:
        raise MeasureError("no outputs sampled")
    count = 0
    for name, text in values.items():
        if not isinstance(text, str) or not text:
            raise MeasureError(f"{name}: no value")
        count += sum(1 for ch in text.lower() if ch not in "01")
    return count


def unknown_outputs(samples):
    """Number of distinct output bits that are unknown in at least one of the samples, each sample a
    {name: binary string} of the outputs (the same names in every sample)."""
    if not samples:
        raise MeasureError("no samples")
    names = set(samples[0])
    bad = set()
    for sample in samples:
        if set(sample) != names:
            raise MeasureError(f"sample with outputs {sorted(sample)} differs from {sorted(names)}")
        unknown_bits(sample)
        for name, text in sample.items():
            bad.update((name, i) for i, ch in enumerate(reversed(text.lower())) if ch not in "01")
    return len(bad)


def cold_start_cycles(states, bias, locked):
    """Reference cycles from the first cycle in state bias to the first later one in state locked,
    from the sequencer's state at each reference cycle."""
    if not states:
        raise MeasureError("no states")
    try:
        k_bias = states.index(bias)
        k_locked = states.index(locked, k_bias)
    except ValueError:
        raise MeasureError(f"state {bias} then {locked} not found") from None
    return k_locked - k_bias


def vctrl_step_mv(vctrl, k_before, k_after):
    """|vctrl[k_after] - vctrl[k_before]| in mV (vctrl in V, one value a reference cycle)."""
    if vctrl is None or not 0 <= k_before < k_after < len(vctrl):
        raise MeasureError(f"cycles {k_before}, {k_after} outside a trace of {0 if vctrl is None else len(vctrl)}")
    step = abs(float(vctrl[k_after]) - float(vctrl[k_before]))
    if math.isnan(step):
        raise MeasureError("vctrl trace holds nan")
    return 1e3 * step


def junit_counts(path):
    """(cases, failures) of a cocotb results file (JUnit XML): a case with a <failure> or <error>
    element counts as failed."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as err:
        raise MeasureError(f"{path}: {err}") from None
    cases = root.findall(".//testcase")
    if not cases:
        raise MeasureError(f"{path}: no test case")
    failed = [c for c in cases if c.find("failure") is not None or c.find("error") is not None]
    return len(cases), len(failed)
