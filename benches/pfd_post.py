"""Figures of the pfd bench (benches/pfd.sp), computed from the waveforms that the deck writes.

The deck writes, in its run folder ($SIGNOFF_DIR), one wrdata file per transient (columns: time, v(up),
time, v(dn)) and pfd_runs.txt, one line per run:

    pfd_runs 1
    run FILE KIND x X tref S tdiv S tr S td S tstop S vdd V
    ...
    end N

KIND is offset, static or transfer; tr and td are the first ref and div rising edges, tref and tdiv
their periods, tstop the end of the transient (seconds). This module prints:

    offset x_pct X cycles N wrong W worst_ps P      one line per offset run (data, no '=')
    static dly_ns D cycles N wrong W worst_ps P settled_ps S
                                                     one line per static run (data); S is worst_ps
                                                     without the first cycle (the held level)
    transfer dphi_ns X net_ps Y                      one line per transfer run (data, for the model)
    wrong_sign_cycles = N     wrong cycles over every offset and static run (row no_gain_inversion)
    wrong_offset_cycles = N, wrong_static_cycles = N
    reset_up_ps, reset_dn_ps, reset_ps = ...         UP and DN widths at vdd/2 at zero phase error
    dead_ps = 0, 10 or 40
    gain_err_pct = ...

Cycle k of a run is the window [tr + k tref - 0.5 ns, tr + (k+1) tref - 0.5 ns); every window wholly
inside [0, tstop] counts. Its net on-time is the integral of (v(up) - v(dn)) / vdd over the window
(trapezoids on the simulator's own time points). Its phase error is (td + k tdiv) - (tr + k tref). A
cycle is wrong when sign(net) differs from the sign of its phase error, or when its net is exactly 0; a
cycle whose phase error is exactly 0 is a tie and is not counted. worst_ps is the smallest
sign(phase error) x net over a run's counted cycles: negative means wrong-sign charge.

Any missing file, unparsable line, short or non-finite waveform, or missing run kind is an error: the
script prints no figure and exits non-zero.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

WINDOW_LEAD = 0.5e-9      # a cycle's window starts this long before its ref edge
FIELDS = ("x", "tref", "tdiv", "tr", "td", "tstop", "vdd")
KINDS = ("offset", "static", "transfer")


class BenchError(Exception):
    """The bench's output cannot be read or does not hold what the figures need."""


def read_manifest(path, need=None):
    """Runs listed in pfd_runs.txt, as dicts with file, kind and the float FIELDS. Every kind in need
    (default: all of KINDS) must have a run; the model's fit runs the transfer runs alone."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if not lines or lines[0] != ["pfd_runs", "1"]:
        raise BenchError(f"{path}: no 'pfd_runs 1' header")
    runs = []
    end = None
    for words in lines[1:]:
        if end is not None:
            raise BenchError(f"{path}: text after the end line: {' '.join(words)}")
        if words[0] == "end":
            if len(words) != 2:
                raise BenchError(f"{path}: garbled end line: {' '.join(words)}")
            end = int(float(words[1]))
            continue
        if words[0] != "run" or len(words) != 3 + 2 * len(FIELDS):
            raise BenchError(f"{path}: garbled line: {' '.join(words)}")
        run = {"file": words[1], "kind": words[2]}
        if run["kind"] not in KINDS:
            raise BenchError(f"{path}: unknown run kind {run['kind']}")
        pairs = words[3:]
        for i, name in enumerate(FIELDS):
            if pairs[2 * i] != name:
                raise BenchError(f"{path}: expected {name}, read {pairs[2 * i]}")
            try:
                value = float(pairs[2 * i + 1])
            except ValueError as exc:
                raise BenchError(f"{path}: {name} is not a number: {pairs[2 * i + 1]}") from exc
            if not math.isfinite(value):
                raise BenchError(f"{path}: {name} is not finite")
            run[name] = value
        if run["tref"] <= 0 or run["tdiv"] <= 0 or run["vdd"] <= 0 or run["tstop"] <= 0:
            raise BenchError(f"{path}: {run['file']}: periods, tstop and vdd must be positive")
        runs.append(run)
    if end is None:
        raise BenchError(f"{path}: no end line (the deck did not finish)")
    if end != len(runs):
        raise BenchError(f"{path}: end line says {end} runs, {len(runs)} listed")
    for kind in (KINDS if need is None else need):
        if not any(r["kind"] == kind for r in runs):
            raise BenchError(f"{path}: no {kind} run")
    return runs


def read_record(path, columns, tstop):
    """The columns of a wrdata record, time first, which must rise and cover [0, tstop]."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"{path}: garbled: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BenchError(f"{path}: expected {columns} columns and at least 2 rows, read {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: non-finite values")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise BenchError(f"{path}: time does not increase")
    if t[0] > 1e-15 or t[-1] < tstop * (1 - 1e-9):
        raise BenchError(f"{path}: covers {t[0]:.4g} .. {t[-1]:.4g} s, the run was to {tstop:.4g} s")
    return data.T


def read_wave(path, tstop):
    """Time, v(up), v(dn) from a wrdata file (time, up, time, dn); must cover [0, tstop]."""
    t, up, t2, dn = read_record(path, 4, tstop)
    if not np.array_equal(t, t2):
        raise BenchError(f"{path}: the two time columns differ")
    return t, up, dn


def integral(t, v, a, b):
    """Integral of the piecewise-linear v(t) from a to b (a < b inside t's range)."""
    if not (t[0] <= a < b <= t[-1]):
        raise BenchError(f"integral window {a:.4g} .. {b:.4g} outside the data")
    inner = (t > a) & (t < b)
    ts = np.concatenate([[a], t[inner], [b]])
    vs = np.concatenate([[np.interp(a, t, v)], v[inner], [np.interp(b, t, v)]])
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)))


def time_above(t, v, level, a, b):
    """Time that the piecewise-linear v(t) spends above level between a and b."""
    if not (t[0] <= a < b <= t[-1]):
        raise BenchError(f"window {a:.4g} .. {b:.4g} outside the data")
    inner = (t > a) & (t < b)
    ts = np.concatenate([[a], t[inner], [b]])
    vs = np.concatenate([[np.interp(a, t, v)], v[inner], [np.interp(b, t, v)]]) - level
    total = 0.0
    for i in range(ts.size - 1):
        v0, v1, dt = vs[i], vs[i + 1], ts[i + 1] - ts[i]
        if v0 > 0 and v1 > 0:
            total += dt
        elif v0 > 0 >= v1:
            total += dt * v0 / (v0 - v1)
        elif v1 > 0 >= v0:
            total += dt * v1 / (v1 - v0)
    return total


def cycle_windows(run):
    """(k, start, end) of every cycle window wholly inside the run."""
    out = []
    k = 0
    while True:
        a = run["tr"] + k * run["tref"] - WINDOW_LEAD
        b = a + run["tref"]
        if b > run["tstop"]:
            break
        if a >= 0:
            out.append((k, a, b))
        k += 1
    return out


def cycle_nets(run, t, up, dn):
    """Per counted cycle: (phase error s, net on-time s). Ties (phase error exactly 0) are left out."""
    rows = []
    nd = (up - dn) / run["vdd"]
    for k, a, b in cycle_windows(run):
        err = (run["td"] + k * run["tdiv"]) - (run["tr"] + k * run["tref"])
        if err == 0:
            continue
        rows.append((err, integral(t, nd, a, b)))
    return rows


def judge(rows):
    """(counted cycles, wrong cycles, worst signed net in s) of a run's (phase error, net) rows."""
    if not rows:
        raise BenchError("a run has no counted cycle")
    wrong = 0
    worst = math.inf
    for err, net in rows:
        signed = math.copysign(1.0, err) * net
        if signed <= 0:
            wrong += 1
        worst = min(worst, signed)
    return len(rows), wrong, worst


def transfer_point(run, t, up, dn):
    """Static phase (s, div minus ref) and the mean net on-time per cycle (s) over cycles 2 and 3."""
    wins = {k: (a, b) for k, a, b in cycle_windows(run)}
    if 2 not in wins or 3 not in wins:
        raise BenchError(f"{run['file']}: transfer run shorter than 4 cycles")
    nd = (up - dn) / run["vdd"]
    net = (integral(t, nd, *wins[2]) + integral(t, nd, *wins[3])) / 2
    return run["td"] - run["tr"], net


def reset_widths(run, t, up, dn):
    """Mean UP and DN time above vdd/2 per cycle over cycles 2 and 3 (s)."""
    wins = {k: (a, b) for k, a, b in cycle_windows(run)}
    if 2 not in wins or 3 not in wins:
        raise BenchError(f"{run['file']}: transfer run shorter than 4 cycles")
    half = run["vdd"] / 2
    w_up = sum(time_above(t, up, half, *wins[k]) for k in (2, 3)) / 2
    w_dn = sum(time_above(t, dn, half, *wins[k]) for k in (2, 3)) / 2
    return w_up, w_dn


def dead_ps(points):
    """0 if +-10 ps give at least half the offset on the right side, 10 if only +-20 ps do, else 40.

    points: {phase s: net s}; needs +-10 and +-20 ps."""
    def near(target):
        keys = [p for p in points if abs(p - target) < 0.5e-12]
        if len(keys) != 1:
            raise BenchError(f"transfer point at {target * 1e12:+.0f} ps missing")
        return points[keys[0]]

    ok = {}
    for off in (10e-12, 20e-12):
        ok[off] = near(off) >= 0.5 * off and near(-off) <= -0.5 * off
    if ok[10e-12] and ok[20e-12]:
        return 0.0
    if ok[20e-12]:
        return 10.0
    return 40.0


def gain_err_pct(points, tref):
    """Worst |net(p) - net(0) - p| / |p| over the phases p = k tref / 10, 0 < |k| <= 8 (percent)."""
    def near(target):
        keys = [p for p in points if abs(p - target) < 1e-12]
        if len(keys) != 1:
            raise BenchError(f"transfer point at {target * 1e9:+.3f} ns missing")
        return points[keys[0]]

    zero = near(0.0)
    worst = 0.0
    for k in range(-8, 9):
        if k == 0:
            continue
        p = k * tref / 10
        worst = max(worst, abs(near(p) - zero - p) / abs(p) * 100)
    return worst


def analyse(folder, need=None):
    """Every figure and data line of the bench, as a list of lines to print (need: see read_manifest)."""
    folder = Path(folder)
    runs = read_manifest(folder / "pfd_runs.txt", need)
    out = []
    wrong = {"offset": 0, "static": 0}
    points = {}
    zero_run = None
    for run in runs:
        t, up, dn = read_wave(folder / run["file"], run["tstop"])
        if run["kind"] == "transfer":
            phase, net = transfer_point(run, t, up, dn)
            if phase in points:
                raise BenchError(f"{run['file']}: transfer phase {phase} twice")
            points[phase] = net
            out.append(f"transfer dphi_ns {phase * 1e9:.4f} net_ps {net * 1e12:.2f}")
            if phase == 0:
                zero_run = (run, t, up, dn)
            continue
        n, w, worst = judge(cycle_nets(run, t, up, dn))
        wrong[run["kind"]] += w
        if run["kind"] == "offset":
            out.append(f"offset x_pct {run['x'] * 100:.2f} cycles {n} wrong {w} worst_ps {worst * 1e12:.1f}")
        else:
            settled = judge(cycle_nets(run, t, up, dn)[1:])[2]
            out.append(f"static dly_ns {(run['td'] - run['tr']) * 1e9:.3f} cycles {n} wrong {w} "
                       f"worst_ps {worst * 1e12:.1f} settled_ps {settled * 1e12:.1f}")
    if zero_run is None:
        raise BenchError("no transfer run at zero phase")
    w_up, w_dn = reset_widths(*zero_run)
    tref = zero_run[0]["tref"]
    out.append(f"wrong_offset_cycles = {wrong['offset']}")
    out.append(f"wrong_static_cycles = {wrong['static']}")
    out.append(f"wrong_sign_cycles = {wrong['offset'] + wrong['static']}")
    out.append(f"reset_up_ps = {w_up * 1e12:.1f}")
    out.append(f"reset_dn_ps = {w_dn * 1e12:.1f}")
    out.append(f"reset_ps = {(w_up + w_dn) / 2 * 1e12:.1f}")
    out.append(f"dead_ps = {dead_ps(points):.0f}")
    out.append(f"gain_err_pct = {gain_err_pct(points, tref):.3f}")
    return out


def read_transfer(folder):
    """The transfer curve of a finished bench run: (phase ns, net ps) arrays, sorted by phase."""
    pairs = []
    for line in analyse(folder):
        words = line.split()
        if words[0] == "transfer":
            pairs.append((float(words[2]), float(words[4])))
    pairs.sort()
    return np.array([p for p, _ in pairs]), np.array([n for _, n in pairs])


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pfd_post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = analyse(folder)
    except BenchError as exc:
        print(f"pfd_post: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
