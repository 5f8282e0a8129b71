"""jampll measurement code for the clock chain's benches (gate and div): pulses of the lane clock,
duty, the phase of an asynchronous edge against the clock, and the divider's count.

Product code with its own tests (tests/test_gate_measure.py, tests/test_div_measure.py). The decks
only write waveforms (ngspice `write`); every figure of the gate and div benches is formed here.
Every function fails loudly (ChainMeasureError) when its input is missing or cannot give the figure.
"""

import numpy as np


class ChainMeasureError(RuntimeError):
    """A waveform that cannot give the asked figure."""


def _wave(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ChainMeasureError("a waveform needs a time vector and a value vector of equal length (>= 2)")
    if not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise ChainMeasureError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(t) < 0):
        raise ChainMeasureError("the time vector is not in order")
    return t, v


def crossings(t, v, level):
    """(rising, falling) times at which v crosses level, linearly interpolated between samples."""
    t, v = _wave(t, v)
    a, b = v[:-1], v[1:]
    up = np.nonzero((a < level) & (b >= level))[0]
    down = np.nonzero((a >= level) & (b < level))[0]

    def at(k):
        return t[k] + (level - a[k]) / (b[k] - a[k]) * (t[k + 1] - t[k])

    return at(up), at(down)


def pulses(t, v, level):
    """Every whole pulse of v about level, as (start, width, high) tuples in time order: a high pulse
    runs from a rising to the next falling crossing, a low pulse from a falling to the next rising one.
    The parts before the first and after the last crossing are not whole pulses and are left out."""
    rise, fall = crossings(t, v, level)
    edges = sorted([(x, 1) for x in rise] + [(x, 0) for x in fall])
    out = []
    for (t0, k0), (t1, _k1) in zip(edges, edges[1:]):
        out.append((t0, t1 - t0, bool(k0)))
    return out


def min_pulse_pct(t, v, level, period, t_from=None, t_to=None):
    """The shortest whole pulse (high or low) of v about level that starts in [t_from, t_to], as a
    share of period (%). Returns (pct, start time, 'high' or 'low'). No whole pulse fails."""
    if not period > 0:
        raise ChainMeasureError(f"the period {period!r} is not positive")
    found = [p for p in pulses(t, v, level)
             if (t_from is None or p[0] >= t_from) and (t_to is None or p[0] <= t_to)]
    if not found:
        raise ChainMeasureError("no whole pulse in the window: the clock never toggled")
    start, width, high = min(found, key=lambda p: p[1])
    return 100.0 * width / period, start, "high" if high else "low"


def duty_pct(t, v, level, t0, t1):
    """Mean high share (%) of the whole periods (rising edge to rising edge) that lie inside [t0, t1].
    Fewer than two whole periods fail."""
    rise, fall = crossings(t, v, level)
    rise = rise[(rise >= t0) & (rise <= t1)]
    if rise.size < 3:
        raise ChainMeasureError(f"{max(rise.size - 1, 0)} whole periods in {t0:.4e} .. {t1:.4e} s; duty needs 2")
    shares = []
    for r0, r1 in zip(rise, rise[1:]):
        f = fall[(fall > r0) & (fall < r1)]
        if f.size != 1:
            raise ChainMeasureError(f"the period from {r0:.4e} s holds {f.size} falling edges, not one")
        shares.append((f[0] - r0) / (r1 - r0))
    return 100.0 * float(np.mean(shares))


def mean_period(t, v, level, t0, t1):
    """Mean rising-edge period (s) of v inside [t0, t1]; fewer than two whole periods fail."""
    rise, _ = crossings(t, v, level)
    rise = rise[(rise >= t0) & (rise <= t1)]
    if rise.size < 3:
        raise ChainMeasureError(f"{max(rise.size - 1, 0)} whole periods in {t0:.4e} .. {t1:.4e} s; need 2")
    return float((rise[-1] - rise[0]) / (rise.size - 1))


def edge_rate_ps(t, v, vdd, t0, t1):
    """Mean 20-80 % rise and fall times (ps) of v over [t0, t1], each edge paired with the crossing of
    the other level that follows it."""
    r20, f20 = crossings(t, v, 0.2 * vdd)
    r80, f80 = crossings(t, v, 0.8 * vdd)
    rises, falls = [], []
    for a in r20[(r20 >= t0) & (r20 <= t1)]:
        b = r80[r80 > a]
        if b.size:
            rises.append(b[0] - a)
    for a in f80[(f80 >= t0) & (f80 <= t1)]:
        b = f20[f20 > a]
        if b.size:
            falls.append(b[0] - a)
    if not rises or not falls:
        raise ChainMeasureError("no whole rising or falling edge in the window")
    return 1e12 * float(np.mean(rises)), 1e12 * float(np.mean(falls))


def chain_delay(in_rises, out_rises, t0, t1):
    """Median delay (s) from each input rising edge in [t0, t1] to the first output rising edge after
    it; an input edge with no output edge within the window fails."""
    a = np.sort(np.asarray(in_rises, float))
    b = np.sort(np.asarray(out_rises, float))
    a = a[(a >= t0) & (a <= t1)]
    if a.size == 0:
        raise ChainMeasureError("no input edge in the delay window")
    d = []
    for x in a:
        later = b[b > x]
        if later.size == 0:
            raise ChainMeasureError(f"no output edge after the input edge at {x:.4e} s")
        d.append(later[0] - x)
    return float(np.median(d))


def phase_to_edges(times, edges, period):
    """Phase of each time against the nearest of the given clock edges (s), in [-period/2, period/2):
    positive when the time comes after the edge. An empty edge list fails."""
    edges = np.sort(np.asarray(edges, float))
    if edges.size == 0:
        raise ChainMeasureError("no clock edge to measure a phase against")
    out = []
    for x in np.asarray(times, float):
        j = np.searchsorted(edges, x)
        near = [edges[i] for i in (j - 1, j) if 0 <= i < edges.size]
        e = min(near, key=lambda y: abs(x - y))
        d = x - e
        if abs(d) > period / 2 * 1.05:
            raise ChainMeasureError(f"the time {x:.4e} s lies {d:.3e} s from the nearest clock edge, over half a period")
        out.append(d)
    return np.array(out)


def phase_after(times, edges, period):
    """Time of each given instant after the last clock edge at or before it (s), in [0, period): the
    phase at which it lands in a running clock. An instant with no edge within a period before fails."""
    edges = np.sort(np.asarray(edges, float))
    out = []
    for x in np.asarray(times, float):
        before = edges[edges <= x]
        if before.size == 0 or x - before[-1] >= period * 1.05:
            raise ChainMeasureError(f"no clock edge within a period before {x:.4e} s")
        out.append(min(x - before[-1], period * (1 - 1e-9)))
    return np.array(out)


def largest_gap(phases, lo, hi):
    """Largest step between sorted phases that covers [lo, hi], counting the gaps at both ends of that
    span; a span with no phase in it returns hi - lo."""
    p = np.sort(np.asarray(phases, float))
    inside = p[(p >= lo) & (p <= hi)]
    points = np.concatenate([[lo], inside, [hi]])
    return float(np.max(np.diff(points)))


def burst_failures(out_rises, windows, period, lo=3, hi=5):
    """Bursts of the gated clock that went wrong: for each window (t0, t1) in which the output must give
    lo..hi pulses, one failure if the count of output rising edges in it lies outside, and one for each
    gap between successive output rising edges in it that is over 1.5 periods (a missing pulse)."""
    rises = np.sort(np.asarray(out_rises, float))
    fails = 0
    for t0, t1 in windows:
        r = rises[(rises >= t0) & (rises < t1)]
        if not lo <= r.size <= hi:
            fails += 1
        fails += int(np.sum(np.diff(r) > 1.5 * period))
    return fails


def count_errors(ck_rises, div_rises, n, t_from, need):
    """Divider periods that are not n input periods: each divider period after t_from must hold exactly
    n rising edges of the input clock. The divider's latency is the same at both ends of a period, so it
    drops out; but where it lies within a step of a whole number of ck periods, a count taken between
    the divider's edges themselves would flip on which side of an edge a step fell. So each period is
    counted between anchors placed half a ck period away from the ck edges: the divider's edges moved by
    one common shift, s = T/2 - phi (mod T), with phi the divider edges' mean phase after the last ck
    rising edge (a circular mean) and T the ck period (median over the span). Returns (errors, periods
    checked); fewer than `need` whole divider periods after t_from count one error for each one missing."""
    if n <= 0 or need <= 0:
        raise ChainMeasureError("the ratio and the number of periods to check must be positive")
    ck = np.sort(np.asarray(ck_rises, float))
    d = np.sort(np.asarray(div_rises, float))
    d = d[d >= t_from]
    if ck.size == 0:
        raise ChainMeasureError("no rising edge of the input clock")
    errors, checked = 0, 0
    if d.size >= 2:
        span = ck[(ck >= d[0]) & (ck <= d[-1])]
        if span.size < 2:
            raise ChainMeasureError("too few input clock edges between the divider's edges to give a period")
        per = float(np.median(np.diff(span)))
        j = np.searchsorted(ck, d, side="right") - 1
        if np.any(j < 0):
            raise ChainMeasureError("a divider edge comes before the input clock's first rising edge")
        phi = d - ck[j]
        ang = np.angle(np.mean(np.exp(2j * np.pi * phi / per)))
        shift = (per / 2 - ang / (2 * np.pi) * per) % per
        anchors = d + shift
        for a, b in zip(anchors, anchors[1:]):
            k = int(np.sum((ck > a) & (ck <= b)))
            checked += 1
            if k != n:
                errors += 1
    if checked < need:
        errors += need - checked
    return errors, checked


def f_max(results):
    """Highest tested frequency below which (and at which) every tested point counted right.
    results: (f, errors) pairs in any order. Returns 0 if the lowest point already fails."""
    if not results:
        raise ChainMeasureError("no divider result to read")
    best = 0.0
    for f, errors in sorted(results):
        if errors:
            break
        best = f
    return best


def stopped_input_failures(ck_pulses, out_rises, windows, delay, whole):
    """Case (c) of the gate bench, the ring stopped under an open gate: output pulses that are missing
    or extra. ck_pulses: the ring's ck high pulses as (start, width) in s; windows: (t0, t_stop, t1)
    with the gate open from t0, the ring's en falling (its mid-level crossing) at t_stop, and the gate
    cleared at t1; delay: the chain's delay from ck to the output; whole: the shortest ck pulse that
    counts as whole.

    Each ck pulse that starts in [t0, t1) is paired with the output rising edges within whole/2 of its
    start plus the chain's delay. A whole pulse must have exactly one; so must a short pulse that the
    stop did not cut. A pulse that the ring's stop itself cut (the window's last ck pulse, falling at or
    after t_stop and shorter than `whole`: the ring's en forces ck low through a NAND, so a stop in ck's
    high phase ends that pulse early, and a pulse that rises within the NAND's delay after t_stop is cut
    too) may have none or one; where it reaches the output, its width is the
    shortest-pulse figure's to judge. An output rising edge in [t0 + delay, t1 + delay) paired with no
    ck pulse is an extra one. Returns (failures, ck pulses, cut pulses, cut pulses that reached the
    output, output pulses)."""
    if not whole > 0 or not delay >= 0:
        raise ChainMeasureError("the whole-pulse width must be positive and the chain's delay not negative")
    ck = sorted((float(s), float(w)) for s, w in ck_pulses)
    rises = np.sort(np.asarray(out_rises, float))
    fails = n_ck = n_cut = n_cut_out = n_out = 0
    for t0, t_stop, t1 in windows:
        if not t0 < t_stop < t1:
            raise ChainMeasureError(f"the window {t0:.4e} .. {t_stop:.4e} .. {t1:.4e} s is not in order")
        inside = [(s, w) for s, w in ck if t0 <= s < t1]
        if not inside:
            raise ChainMeasureError(f"no ck pulse in the open gate's window from {t0:.4e} s")
        out = rises[(rises >= t0 + delay) & (rises < t1 + delay)]
        used = np.zeros(out.size, bool)
        for idx, (s, w) in enumerate(inside):
            near = np.abs(out - (s + delay)) <= whole / 2
            k = int(np.sum(near))
            used |= near
            if idx == len(inside) - 1 and t_stop <= s + w and w < whole:
                n_cut += 1
                n_cut_out += min(k, 1)
                fails += max(k - 1, 0)
            else:
                fails += abs(k - 1)
        fails += int(np.sum(~used))
        n_ck, n_out = n_ck + len(inside), n_out + out.size
    return fails, n_ck, n_cut, n_cut_out, n_out
