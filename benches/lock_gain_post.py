"""Lock gain figures: the detector and pump's charge per reference cycle against phase at the balance"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chain_measure import crossings  # noqa: E402
from offset_post import crossing  # noqa: E402
from pfd_post import BenchError, integral, read_record  # noqa: E402

FIELDS = ("p", "tref", "tstop", "vdd", "icp")
UNIT_A = 40e-6           # one pump unit
READ_CYCLES = 3          # the charge and the phase are read over a run's last three whole cycles
LEAST_CYCLES = 5         # so that the two cycles after the detector's clear are never read
WINDOW_LEAD = 0.5e-9     # a cycle window starts this long before the ref pin's edge
PERIOD_TOL = 0.01        # the ref pin's edges must lie one period apart within this share
SPAN = 35e-12            # the slope is fitted to the points this close to the balance


def read_manifest(path):
    """Runs listed in lock_gain_runs.txt, as dicts of file and the FIELDS (p an int, the rest floats).

        lock_gain_runs 1
        run FILE p P tref S tstop S vdd V icp A
        end N

    P is the pump's units at the run's ratio (4, 5 or 6) and icp its setting, P x 40 uA.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines or lines[0] != ["lock_gain_runs", "1"]:
        raise BenchError(f"{path}: no 'lock_gain_runs 1' header")
    runs, end = [], None
    for words in lines[1:]:
        if end is not None:
            raise BenchError(f"{path}: text after the end line: {' '.join(words)}")
        if words[0] == "end" and len(words) == 2:
            try:
                end = int(words[1])
            except ValueError as exc:
                raise BenchError(f"{path}: garbled end line: {' '.join(words)}") from exc
            continue
        if words[0] != "run" or len(words) != 2 + 2 * len(FIELDS):
            raise BenchError(f"{path}: garbled line: {' '.join(words)}")
        run = {"file": words[1]}
        for index, name in enumerate(FIELDS):
            key, text = words[2 + 2 * index], words[3 + 2 * index]
            if key != name:
                raise BenchError(f"{path}: expected {name}, read {key}")
            try:
                run[name] = float(text)
            except ValueError as exc:
                raise BenchError(f"{path}: {name} is not a number: {text}") from exc
            if not math.isfinite(run[name]):
                raise BenchError(f"{path}: {name} is not finite")
        if run["p"] not in (4.0, 5.0, 6.0):
            raise BenchError(f"{path}: {run['file']}: p is {run['p']:g}, not 4, 5 or 6")
        run["p"] = int(run["p"])
        if min(run["tref"], run["tstop"], run["vdd"]) <= 0:
            raise BenchError(f"{path}: {run['file']}: tref, tstop and vdd must be positive")
        if abs(run["icp"] / (run["p"] * UNIT_A) - 1) > 1e-6:
            raise BenchError(f"{path}: {run['file']}: icp {run['icp']:g} A is not {run['p']} x 40 uA")
        runs.append(run)
    if end is None:
        raise BenchError(f"{path}: no end line (the deck did not finish)")
    if end != len(runs):
        raise BenchError(f"{path}: the end line says {end} runs, {len(runs)} are listed")
    return runs


def read_cycles(run, t, ref):
    """(start, end) of the run's last READ_CYCLES whole cycle windows, each from WINDOW_LEAD before a rising
    vdd/2 crossing of the ref pin; the run must hold LEAST_CYCLES whole windows at least."""
    edges = crossings(t, ref, run["vdd"] / 2)[0]
    whole = [edge for edge in edges if edge - WINDOW_LEAD >= t[0] and edge - WINDOW_LEAD + run["tref"] <= run["tstop"]]
    if len(whole) < LEAST_CYCLES:
        raise BenchError(f"{run['file']}: {len(whole)} whole cycles, the read needs {LEAST_CYCLES}")
    read = whole[-READ_CYCLES:]
    if np.any(np.abs(np.diff(read) / run["tref"] - 1) > PERIOD_TOL):
        raise BenchError(f"{run['file']}: the ref pin's last edges are not one period apart")
    return [(edge - WINDOW_LEAD, edge - WINDOW_LEAD + run["tref"]) for edge in read]


def run_point(run, t, current, ref, div, vctrl):
    """(pin phase s, charge per cycle C, mean vctrl V) over the run's last READ_CYCLES whole cycles. The
    phase is the div pin's rising vdd/2 crossing minus the ref pin's, averaged over the cycles read."""
    windows = read_cycles(run, t, ref)
    level = run["vdd"] / 2
    ref_edges, div_edges = crossings(t, ref, level)[0], crossings(t, div, level)[0]
    phases = []
    for start, _ in windows:
        edge = start + WINDOW_LEAD
        near = div_edges[np.abs(div_edges - edge) < run["tref"] / 2]
        if near.size != 1:
            raise BenchError(f"{run['file']}: {near.size} div edges within half a period of the ref edge at "
                             f"{edge * 1e9:.3f} ns, not one")
        phases.append(near[0] - ref_edges[np.argmin(np.abs(ref_edges - edge))])
    start, stop = windows[0][0], windows[-1][1]
    charge = integral(t, current, start, stop) / len(windows)
    return float(np.mean(phases)), charge, integral(t, vctrl, start, stop) / (stop - start)


def slope_at(points, zero, span=SPAN):
    """Least-squares slope (A) of charge per cycle against phase over the points within span of zero."""
    near = [(phase, charge) for phase, charge in points if abs(phase - zero) <= span]
    if len(near) < 3:
        raise BenchError(f"{len(near)} points within {span * 1e12:.0f} ps of the balance, the slope needs three")
    phase, charge = np.array(near).T
    slope = float(np.polyfit(phase, charge, 1)[0])
    if not slope > 0:
        raise BenchError(f"the charge does not rise with phase at the balance ({slope * 1e6:.1f} uA)")
    return slope


def measure(folder):
    """{P: (slope A, balance s, mean vctrl V of the fitted points, setting A, [(phase s, charge C)])} of a
    finished run of the deck, which must hold P = 4, 5 and 6."""
    folder = Path(folder)
    runs = read_manifest(folder / "lock_gain_runs.txt")
    by_p = {}
    for run in runs:
        record = read_record(folder / run["file"], 5, run["tstop"])
        by_p.setdefault(run["p"], []).append((*run_point(run, *record), run["icp"]))
    out = {}
    for p_units, rows in sorted(by_p.items(), reverse=True):
        points = [(phase, charge) for phase, charge, _, _ in rows]
        try:
            zero, _, _, bracketed = crossing(points)
            if not bracketed:
                raise BenchError("no two runs bracket the balance")
            slope = slope_at(points, zero)
        except BenchError as error:
            raise BenchError(f"P = {p_units}: {error}") from None
        level = float(np.mean([v for phase, _, v, _ in rows if abs(phase - zero) <= SPAN]))
        out[p_units] = (slope, zero, level, rows[0][3], sorted(points))
    missing = sorted({4, 5, 6} - set(by_p))
    if missing:
        raise BenchError(f"{folder}: no runs at P = {', '.join(map(str, missing))}")
    return out


def analyse(folder):
    """Every figure and data line of the bench, as lines to print.

    For each P: lock_gain_ua_pP, the least-squares slope of charge per cycle against pin phase within SPAN
    of the balance (uA, that is fC/ps x 1000); lock_gain_ratio_pP, that slope over the pump's setting;
    balance_ps_pP, the pin phase of zero charge; vctrl_v_pP, the mean vctrl over the fitted runs' read
    cycles.
    """
    out = []
    for p_units, (slope, zero, level, setting, points) in sorted(measure(folder).items(), reverse=True):
        out += [f"point p {p_units} phase_ps {phase * 1e12:.3f} charge_fc {charge * 1e15:.4f}" for phase, charge in points]
        out.append(f"lock_gain_ua_p{p_units} = {slope * 1e6:.2f}")
        out.append(f"lock_gain_ratio_p{p_units} = {slope / setting:.4f}")
        out.append(f"balance_ps_p{p_units} = {zero * 1e12:.3f}")
        out.append(f"vctrl_v_p{p_units} = {level:.5f}")
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lock_gain_post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = analyse(folder)
    except BenchError as exc:
        print(f"lock_gain_post: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
