"""Offset bench figures: the static phase error from the pump's net charge per reference cycle"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pfd_post import BenchError, integral, read_record  # noqa: E402

WINDOW_LEAD = 0.5e-9    # a cycle window starts this long before its ref edge
FIELDS = ("tref", "tr", "td", "tstop", "vdd", "icp")
CROSSING_SPREAD = 1e-12  # crossings closer than this are one crossing split by simulator noise


def read_manifest(path):
    """Runs listed in offset_runs.txt, as dicts of file and the float FIELDS.

    The deck writes one line for each static phase, then the count:

        offset_runs 1
        run FILE tref S tr S td S tstop S vdd V icp A
        end N

    tr and td are the first ref and div edges, so a run's phase is td - tr (positive when div follows
    ref), and icp is the pump's setting.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines or lines[0] != ["offset_runs", "1"]:
        raise BenchError(f"{path}: no 'offset_runs 1' header")
    runs = []
    end = None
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
        if min(run["tref"], run["tstop"], run["vdd"], run["icp"]) <= 0:
            raise BenchError(f"{path}: {run['file']}: tref, tstop, vdd and icp must be positive")
        runs.append(run)
    if end is None:
        raise BenchError(f"{path}: no end line (the deck did not finish)")
    if end != len(runs):
        raise BenchError(f"{path}: the end line says {end} runs, {len(runs)} are listed")
    if len(runs) < 2:
        raise BenchError(f"{path}: {len(runs)} run, the crossing needs two phases at least")
    return runs


def read_wave(path, tstop):
    """Time, current into the filter and vctrl of one run's record, which must cover 0 .. tstop."""
    return read_record(path, 3, tstop)


def read_window(run):
    """The last whole cycle window of a run; the first, right after the detector's clear, is never read."""
    count = math.floor((run["tstop"] - run["tr"] + WINDOW_LEAD) / run["tref"] + 1e-9)
    if count < 2:
        raise BenchError(f"{run['file']}: {count} whole cycle, the read needs two at least")
    start = run["tr"] + (count - 1) * run["tref"] - WINDOW_LEAD
    return start, start + run["tref"]


def run_point(run, t, current, vctrl):
    """(phase s, charge C, mean vctrl V) of one run. In lock the loop settles where the charge is zero."""
    a, b = read_window(run)
    return run["td"] - run["tr"], integral(t, current, a, b), integral(t, vctrl, a, b) / (b - a)


def crossing(points):
    """Where the charge crosses zero, from (phase, charge) points: (phase, first point, second point,
    bracketed). The crossing is interpolated between neighbours of opposite sign, or extrapolated from
    the two points nearest it when no pair brackets it (bracketed False)."""
    points = sorted(points)
    phases = [phase for phase, _ in points]
    if any(b - a < 1e-16 for a, b in zip(phases, phases[1:])):
        raise BenchError("two runs at one phase")
    if points[-1][1] <= points[0][1]:
        raise BenchError("the charge does not rise with phase: the detector and pump have no negative feedback here")
    found = []
    for (p0, q0), (p1, q1) in zip(points, points[1:]):
        if q0 == 0:
            found.append((p0, (p0, q0), (p1, q1)))
        elif q0 < 0 < q1 or q1 < 0 < q0:
            found.append((p0 - q0 * (p1 - p0) / (q1 - q0), (p0, q0), (p1, q1)))
    if points[-1][1] == 0:
        found.append((points[-1][0], points[-2], points[-1]))
    if found:
        spots = [spot for spot, _, _ in found]
        if max(spots) - min(spots) > CROSSING_SPREAD:
            raise BenchError("the charge crosses zero at " + ", ".join(f"{spot * 1e12:.2f}" for spot in spots)
                             + " ps: more than one crossing")
        used = min(found, key=lambda item: item[2][0] - item[1][0])
        return sum(spots) / len(spots), used[1], used[2], True
    first, second = (points[-2], points[-1]) if points[-1][1] < 0 else (points[0], points[1])
    if second[1] <= first[1]:
        raise BenchError("the two phases nearest the crossing do not rise in charge")
    return first[0] - first[1] * (second[0] - first[0]) / (second[1] - first[1]), first, second, False


def analyse(folder):
    """Every figure and data line of the bench, as lines to print.

    static_phase_ps is the crossing's magnitude (row static_phase_error) and static_phase_signed_ps the
    crossing itself. bracket_ps is the phase span of the two points used. charge_gain_ua is the charge per
    phase (uA) from the lowest phase to the highest, and charge_gain_ratio that over the setting. vctrl_v
    is vctrl's mean over the read window of the run nearest the crossing.
    """
    folder = Path(folder)
    runs = read_manifest(folder / "offset_runs.txt")
    if len({run["icp"] for run in runs}) != 1:
        raise BenchError("the runs differ in the pump's setting")
    out = []
    points = []
    for run in runs:
        phase, charge, level = run_point(run, *read_wave(folder / run["file"], run["tstop"]))
        points.append((phase, charge, level))
        out.append(f"point phase_ps {phase * 1e12:.3f} charge_fc {charge * 1e15:.4f} vctrl_v {level:.5f}")
    zero, first, second, bracketed = crossing([(phase, charge) for phase, charge, _ in points])
    low, high = min(points), max(points)
    gain = (high[1] - low[1]) / (high[0] - low[0])
    nearest = min(points, key=lambda point: abs(point[0] - zero))
    out.append(f"static_phase_ps = {abs(zero) * 1e12:.3f}")
    out.append(f"static_phase_signed_ps = {zero * 1e12:.3f}")
    out.append(f"bracketed = {int(bracketed)}")
    out.append(f"bracket_ps = {(second[0] - first[0]) * 1e12:.3f}")
    out.append(f"charge_gain_ua = {gain * 1e6:.2f}")
    out.append(f"charge_gain_ratio = {gain / runs[0]['icp']:.4f}")
    out.append(f"vctrl_v = {nearest[2]:.5f}")
    return out


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset_post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = analyse(folder)
    except BenchError as exc:
        print(f"offset_post: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
