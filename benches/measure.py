"""jampll measurement code: ngspice raw files, edges, phase error, residual, supply power and CPU time.

Product code with its own tests (tests/test_measure.py). Every function fails loudly, with a
message that names the file or the signal, when its input is missing or cannot give an answer.
"""

import resource
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or a log that cannot give the asked figure."""


def read_raw(path):
    """Read an ngspice raw file (binary or ASCII, real data) into {vector name: numpy array}.

    Names are lower case as ngspice writes them, e.g. 'time', 'v(ref)', 'i(vdda)'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} is missing")
    data = path.read_bytes()
    names, npoints, nvars, flags = [], None, None, ""
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"{path}: raw header ends before its data")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags":
            flags = line.split(":", 1)[1].strip().lower()
        elif key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "variables":
            if nvars is None:
                raise MeasureError(f"{path}: no variable count before the variable list")
            for _ in range(nvars):
                end = data.find(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {fields!r}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if nvars is None or npoints is None or len(names) != nvars:
        raise MeasureError(f"{path}: raw header lacks the variable or point count")
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data (an AC or noise plot), not a transient")
    if key == "binary":
        need = npoints * nvars * 8
        if len(data) - pos < need:
            raise MeasureError(f"{path}: {len(data) - pos} bytes of data where {need} were expected")
        table = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos).reshape(npoints, nvars)
    else:
        numbers = []
        for token in data[pos:].decode("latin-1").split():
            try:
                numbers.append(float(token))
            except ValueError:
                continue  # the point index column is an integer token too: kept; a text token is skipped
        per_point = nvars + 1  # ASCII values carry the point's index first
        if len(numbers) < npoints * per_point:
            raise MeasureError(f"{path}: {len(numbers)} numbers where {npoints * per_point} were expected")
        table = np.array(numbers[: npoints * per_point]).reshape(npoints, per_point)[:, 1:]
    return {name: table[:, i].copy() for i, name in enumerate(names)}


def rising_edges(t, v, level):
    """Times at which v crosses level going up, linearly interpolated between samples."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("rising_edges needs two equal arrays of at least two samples")
    below = v[:-1] < level
    above = v[1:] >= level
    k = np.nonzero(below & above)[0]
    frac = (level - v[k]) / (v[k + 1] - v[k])
    return t[k] + frac * (t[k + 1] - t[k])


def phase_errors(ref_edges, div_edges, period, t_end):
    """Phase error of each reference edge, as div edge time minus ref edge time (s), and the times of
    those reference edges.

    Positive when the reference leads (it came early). Each reference edge is paired with the
    divider edge nearest to it, which must lie within half a reference period. Every reference edge
    from the first to half a period before the run's end (t_end) must be paired, one divider edge
    each, and no divider edge in that span may be left over: a divider that stops, skips or adds an
    edge fails here instead of giving a residual from the cycles that still pair. Reference edges in
    the last half period are not compared (their divider edge may fall after the run's end).
    """
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if ref_edges.size == 0:
        raise MeasureError("no rising edge of the reference")
    if div_edges.size == 0:
        raise MeasureError("no rising edge of the divided clock")
    compared = ref_edges[ref_edges + period / 2 <= t_end]
    if compared.size == 0:
        raise MeasureError("no reference edge lies half a period before the run's end")
    errors = []
    for tr in compared:
        j = np.searchsorted(div_edges, tr)
        candidates = [div_edges[i] for i in (j - 1, j) if 0 <= i < div_edges.size]
        td = min(candidates, key=lambda x: abs(x - tr))
        if abs(td - tr) > period / 2:
            raise MeasureError(f"the reference edge at {tr:.4e} s has no divider edge within half a period "
                               "(a divider that stopped or skipped)")
        errors.append(td - tr)
    paired = compared + np.array(errors)
    if np.any(np.diff(paired) <= 0):
        raise MeasureError("two reference edges paired with one divider edge")
    span = div_edges[(div_edges >= compared[0] - period / 2) & (div_edges <= compared[-1] + period / 2)]
    if span.size != compared.size:
        raise MeasureError(f"{span.size} divider edges against {compared.size} reference edges "
                           "(a divider that adds edges)")
    return compared, np.array(errors)


def counts_per_period(div_edges, fast_edges):
    """Number of rising edges of the fast clock in each period of the divided clock, [div_k, div_k+1):
    the divider's count, read from the clock that it divides."""
    div_edges, fast_edges = np.asarray(div_edges, float), np.asarray(fast_edges, float)
    if div_edges.size < 2:
        raise MeasureError(f"{div_edges.size} divider edges; a count needs at least 2")
    if fast_edges.size == 0:
        raise MeasureError("no rising edge of the divided clock's input")
    if fast_edges[0] > div_edges[0] or fast_edges[-1] < div_edges[-1]:
        raise MeasureError("the fast clock's edges do not span the divider's periods")
    idx = np.searchsorted(fast_edges, div_edges)
    return np.diff(idx)


def step_error_pct(model_errors, transistor_errors):
    """The model's agreement with the transistor loop on a phase step: the largest difference
    |model - transistors| over the compared reference cycles, as a share of the step (the largest
    |phase error| of the transistor run), in %.

    Both arrays are phase errors per reference cycle from the same start (index 0 is the first compared
    edge). The model must give at least as many cycles as the transistor run; every transistor cycle is
    compared.
    """
    model = np.asarray(model_errors, float).ravel()
    tran = np.asarray(transistor_errors, float).ravel()
    if tran.size == 0:
        raise MeasureError("no phase error of the transistor run to compare")
    if model.size < tran.size:
        raise MeasureError(f"the model gives {model.size} cycles where the transistor run has {tran.size}")
    if not (np.all(np.isfinite(model[: tran.size])) and np.all(np.isfinite(tran))):
        raise MeasureError("a phase error that is not a number")
    step = np.max(np.abs(tran))
    if step == 0:
        raise MeasureError("the transistor run has no phase step")
    return 100.0 * np.max(np.abs(model[: tran.size] - tran)) / step


def search_band(points, n, f_ref, v_mid, count_cycles, pick_cycles, bands=8):
    """The controller's band search on a measured ring curve: a SAR over the band bits at v_mid, which
    keeps a bit when the divider's count over count_cycles reference cycles is short of count_cycles
    (that band is too slow), then PICK, which counts the SAR's band c and c + 1 over pick_cycles
    cycles and keeps the one whose count lies nearer pick_cycles (c on a tie). Counts are whole divider
    edges: floor(f / n * cycles / f_ref). Returns (band, {band: pick count}).
    """
    def f_at(band):
        curve = sorted((v, f) for b, v, f in points if b == band)
        if not curve or not curve[0][0] - 1e-9 <= v_mid <= curve[-1][0] + 1e-9:
            raise MeasureError(f"the ring curve of band {band} does not span {v_mid} V")
        return np.interp(v_mid, [v for v, _ in curve], [f for _, f in curve]) * 1e9

    def count(band, cycles):
        return int(np.floor(f_at(band) / n * cycles / f_ref + 1e-9))

    code = 0
    for bit in reversed(range(int(np.log2(bands)))):
        trial = code | (1 << bit)
        if count(trial, count_cycles) < count_cycles:
            code = trial
    picks = {c: count(c, pick_cycles) for c in (code, code + 1) if c < bands}
    band = min(picks, key=lambda c: (abs(picks[c] - pick_cycles), c))
    return band, picks


def residual_pct(errors, last=20):
    """Peak-to-peak phase error over the last `last` cycles as a share of the starting error (%)."""
    errors = np.asarray(errors, float)
    if errors.size < last + 1:
        raise MeasureError(f"{errors.size} phase-error samples; the residual needs at least {last + 1}")
    start = abs(errors[0])
    if start == 0:
        raise MeasureError("the starting phase error is zero, so no residual can be formed")
    tail = errors[-last:]
    return 100.0 * (tail.max() - tail.min()) / start


def settle_time(times, errors, share=0.01, last=20):
    """First reference edge time after which every window of `last` cycles has a peak-to-peak phase
    error within `share` of the starting error; None if the run never gets there."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if errors.size < last + 1:
        raise MeasureError(f"{errors.size} phase-error samples; settling needs at least {last + 1}")
    bound = share * abs(errors[0])
    ok_from = None
    for k in range(errors.size - last, -1, -1):
        window = errors[k : k + last]
        if window.max() - window.min() <= bound:
            ok_from = k
        else:
            break
    return None if ok_from is None else float(times[ok_from])


def mean_power(t, supplies, t0, t1):
    """Mean power (W) drawn from the supplies over [t0, t1].

    supplies: list of (volts, current array) with ngspice's sign for a voltage source's current
    (positive flowing into its + node, so a supply that delivers power shows a negative current).
    """
    t = np.asarray(t, float)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"power window {t0:.3e} .. {t1:.3e} s lies outside the run {t[0]:.3e} .. {t[-1]:.3e} s")
    grid = np.linspace(t0, t1, 20001)
    total = 0.0
    for volts, current in supplies:
        current = np.asarray(current, float)
        if current.shape != t.shape:
            raise MeasureError("a supply current has another length than the time vector")
        total += -volts * np.trapezoid(np.interp(grid, t, current), grid) / (t1 - t0)
    return total


def drift_per_us(t, v, t0, t1, period):
    """Slope of v over [t0, t1] in V per us, from its mean over the window's first and last period (whole
    periods, so that a ripple at that period does not enter)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or not t0 < t0 + period < t1 - period < t1 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"drift window {t0:.3e} .. {t1:.3e} s does not hold two periods inside the run "
                           f"{t[0]:.3e} .. {t[-1]:.3e} s")

    def mean(a, b):
        grid = np.linspace(a, b, 2001)
        return np.trapezoid(np.interp(grid, t, v), grid) / (b - a)

    return (mean(t1 - period, t1) - mean(t0, t0 + period)) / (t1 - t0 - period) * 1e-6


def parse_curve(text, tag="curve"):
    """Data lines 'curve band B vctrl V f_ghz F' of a bench log, as a list of (band, vctrl, f_ghz)."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            fields = dict(zip(words[1::2], words[2::2]))
            points.append((int(fields["band"]), float(fields["vctrl"]), float(fields["f_ghz"])))
        except (KeyError, ValueError):
            raise MeasureError(f"unparsed {tag} line: {line.strip()!r}") from None
    if not points:
        raise MeasureError(f"no '{tag}' line in the ring bench's log")
    return points


def pick_band(points, f_target, v_low, v_high):
    """Band and control voltage that give f_target inside the window [v_low, v_high], choosing the
    band whose crossing lies nearest the window's middle. Returns (band, vctrl, slope in GHz/V)."""
    middle = 0.5 * (v_low + v_high)
    best = None
    for band in sorted({p[0] for p in points}):
        curve = sorted((v, f) for b, v, f in points if b == band)
        for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
            if f0 == f1 or not (min(f0, f1) <= f_target <= max(f0, f1)):
                continue
            v = v0 + (f_target - f0) * (v1 - v0) / (f1 - f0)
            if v_low <= v <= v_high and (best is None or abs(v - middle) < abs(best[1] - middle)):
                best = (band, v, (f1 - f0) / (v1 - v0))
    if best is None:
        raise MeasureError(f"no band reaches {f_target} GHz inside {v_low} .. {v_high} V")
    return best


def lock_vctrl(curve, f_target, v_low, v_high):
    """Control voltage and slope (f's unit per V) at which one band's curve [(vctrl, f)] gives f_target
    inside [v_low, v_high], on a monotone cubic (PCHIP) through the points: between the ring deck's
    points, which lie up to 0.2 V apart, a straight line misses a curved band's crossing by a few mV."""
    from scipy.interpolate import PchipInterpolator
    from scipy.optimize import brentq

    points = sorted(curve)
    v = np.array([p[0] for p in points], float)
    f = np.array([p[1] for p in points], float)
    if v.size < 2 or np.any(np.diff(v) <= 0):
        raise MeasureError("a curve needs two or more points at distinct control voltages")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the curve's frequency does not rise with its control voltage")
    shape = PchipInterpolator(v, f)
    for v0, v1 in zip(v, v[1:]):
        lo, hi = max(v0, v_low), min(v1, v_high)
        if lo < hi and (shape(lo) - f_target) * (shape(hi) - f_target) <= 0:
            vctrl = brentq(lambda x: float(shape(x)) - f_target, lo, hi, xtol=1e-9)
            return float(vctrl), float(shape.derivative()(vctrl))
    raise MeasureError(f"the curve does not reach {f_target} inside {v_low} .. {v_high} V")


def spur_dbc(t, v, f_carrier, f_offset, t0, t1):
    """Largest sideband at f_carrier +- f_offset relative to the carrier (dBc), from the spectrum of v
    over [t0, t1].

    The window must hold a whole number of carrier and offset periods (the settled loop's last
    reference cycles do), so that both tones fall on exact bins and a plain rectangular window
    leaks nothing. v is resampled on a uniform grid of 64 points per carrier period.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t0 < t1 or t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"spur window {t0:.3e} .. {t1:.3e} s lies outside the run {t[0]:.3e} .. {t[-1]:.3e} s")
    span = t1 - t0
    cycles_c, cycles_o = span * f_carrier, span * f_offset
    if abs(cycles_c - round(cycles_c)) > 1e-3 or abs(cycles_o - round(cycles_o)) > 1e-3 or round(cycles_o) < 1:
        raise MeasureError(f"the spur window of {span:.4e} s holds {cycles_c:.3f} carrier and {cycles_o:.3f} "
                           "offset periods; both must be whole")
    n = int(round(cycles_c)) * 64
    grid = t0 + span * np.arange(n) / n
    x = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(x - x.mean()))
    k_c, k_o = int(round(cycles_c)), int(round(cycles_o))
    if k_c + k_o >= spectrum.size or k_c - k_o <= 0:
        raise MeasureError("the sidebands fall outside the spectrum")
    carrier = spectrum[k_c]
    if carrier <= 0:
        raise MeasureError("no carrier in the window")
    side = max(spectrum[k_c + k_o], spectrum[k_c - k_o])
    return 20 * np.log10(max(side, 1e-300) / carrier)


def step_from_start(t, v, t_at):
    """v at t_at less v at the run's first point, linear between samples: how far a node has moved
    from its operating point by t_at (e.g. the ring's band filter gate when byp is released)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("step_from_start needs a time vector and a value vector of equal length (>= 2)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise MeasureError("step_from_start: a value is not a finite number, or the time is out of order")
    if not t[0] < t_at <= t[-1]:
        raise MeasureError(f"step_from_start: {t_at:.4e} s lies outside the run {t[0]:.4e} .. {t[-1]:.4e} s")
    return float(np.interp(t_at, t, v) - v[0])


def cpu_seconds():
    """CPU seconds (user + system) of this process and of every child it has waited for, their own
    waited-for children included: a bench's ngspice runs count once each has ended."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total
