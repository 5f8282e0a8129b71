#!/usr/bin/env python3
"""Figures of the ring bench, computed from the data lines that benches/ring.sp writes.

    ring_post.py [LOG]    reads LOG (default: $SIGNOFF_DIR/run.log, the deck's log under signoff's `post`)
                          and prints the ring bench's figures as 'name = number'.
    ring_post.py --high [LOG]
                          the same for the log of benches/ring_high.sp, which runs band 7 at vdd - 0.45 V
                          alone: f_high_ghz and start_step_max_mv, with the same checks.

Figures (the ring bench's rows read the first three):
    f_low_ghz           band 0 at the low end of the control window (0.45 V)
    f_high_ghz          band 7 at the high end of the control window (vdd - 0.45 V)
    overlap_min_pct     least (f_hi(b) - f_lo(b+1)) / (f_hi(b) - f_lo(b)) * 100 over adjacent bands, window ends
    kvco_min_mhz_per_v, kvco_max_mhz_per_v
                        slope (f(1.125 V) - f(0.675 V)) / 0.45 V of each band, least and greatest
    power_mw            mean vdda power of the ring at the window point nearest 1.2 GHz
    duty_pct            ck's duty cycle (high time / period, crossings of vdd/2) at that same point
    lock_margin_mv      least distance, over 0.8, 1.0 and 1.2 GHz, from the lock point to the nearer edge of
                        vlo .. vhi, the pump's comparator thresholds from its ladder (110 : 150 : 100 kohm:
                        vlo = 0.306 vdd, vhi = 0.722 vdd; 0.55 and 1.30 V at 1.8 V), in the band that the search picks (the band whose
                        frequency at vdd/2 is nearest the target); negative where that band does not reach the
                        target inside the pump's window 0.45 .. vdd - 0.45 V
    start_step_max_mv   largest |G2 - G0| over every point: the band units' filtered gate at the read against
                        its value before en rose (the deck's 'gate' lines). Above START_STEP_LIMIT_MV the
                        curve is not the settled ring's, so the bench fails and prints no figure. A point
                        that the deck ran again with byp held longer is listed in a note.
Every input that is missing, garbled or incomplete raises RingDataError (exit 1): no figure is guessed.
"""
import math
import os
import sys
from pathlib import Path

WINDOW_EDGE = 0.45      # the pump's window: 0.45 V .. vdd - 0.45 V
VLO_FRACTION = 110 / 360   # pll_cp's comparator ladder: vlo = 110 / (100 + 150 + 110) of vdd
VHI_FRACTION = 260 / 360   # vhi = (150 + 110) / (100 + 150 + 110) of vdd
KVCO_POINTS = (0.675, 1.125)
TARGETS_GHZ = (0.8, 1.0, 1.2)
BANDS = range(8)
TOL_V = 1e-6
START_STEP_LIMIT_MV = 3.0
SHORT_HOLD_NS = 6.0     # byp's usual hold in the deck; a point held longer is noted


class RingDataError(RuntimeError):
    pass


def _floats(words, what, line):
    try:
        values = [float(w) for w in words]
    except ValueError:
        raise RingDataError(f"unparsed {what} in line: {line.strip()!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise RingDataError(f"non-finite {what} in line: {line.strip()!r}")
    return values


def parse(text):
    """(vdd, points) from a ring bench log. points: {(band, vctrl): dict(rise=[..], fall=[..], power_mw, vtop_v,
    f_curve, gate_v=(before, release, read, byp's hold in ns))}. Each 'edges' line needs its 'curve' and 'gate' lines with the same
    band and vctrl."""
    vdd, points, curves, gates = None, {}, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "ringbench":
            if len(words) != 3 or words[1] != "vdd":
                raise RingDataError(f"unparsed ringbench line: {line.strip()!r}")
            vdd = _floats(words[2:], "vdd", line)[0]
        elif words[0] == "curve":
            if len(words) != 7 or words[1::2] != ["band", "vctrl", "f_ghz"]:
                raise RingDataError(f"unparsed curve line: {line.strip()!r}")
            band, vctrl, f = _floats(words[2::2], "curve", line)
            curves[(int(band), round(vctrl, 6))] = f
        elif words[0] == "gate":
            if len(words) != 13 or words[1::2] != ["band", "vctrl", "hold_ns", "before_v", "release_v", "read_v"]:
                raise RingDataError(f"unparsed gate line: {line.strip()!r}")
            band, vctrl, hold, before, release, read = _floats(words[2::2], "gate", line)
            key = (int(band), round(vctrl, 6))
            if key in gates:
                raise RingDataError(f"two gate lines for band {key[0]} vctrl {key[1]}")
            gates[key] = (before, release, read, hold)
        elif words[0] == "edges":
            try:
                i_rise, i_fall = words.index("rise"), words.index("fall")
                i_pow, i_vt = words.index("power_mw"), words.index("vtop_v")
            except ValueError:
                raise RingDataError(f"unparsed edges line: {line.strip()!r}") from None
            if words[1] != "band" or words[3] != "vctrl" or not (4 < i_rise < i_fall < i_pow < i_vt) \
                    or len(words) != i_vt + 2 or i_pow + 2 != i_vt:
                raise RingDataError(f"unparsed edges line: {line.strip()!r}")
            band, vctrl = _floats(words[2:5:2], "band/vctrl", line)
            rise = _floats(words[i_rise + 1:i_fall], "rise times", line)
            fall = _floats(words[i_fall + 1:i_pow], "fall times", line)
            power, vtop = _floats([words[i_pow + 1], words[i_vt + 1]], "power/vtop", line)
            key = (int(band), round(vctrl, 6))
            if key in points:
                raise RingDataError(f"two edges lines for band {key[0]} vctrl {key[1]}")
            points[key] = dict(rise=rise, fall=fall, power_mw=power, vtop_v=vtop)
    if vdd is None:
        raise RingDataError("no 'ringbench vdd V' line in the log")
    if not points:
        raise RingDataError("no 'edges' line in the log")
    for key, point in points.items():
        if key not in curves:
            raise RingDataError(f"edges line for band {key[0]} vctrl {key[1]} has no curve line")
        point["f_curve"] = curves[key]
        if key not in gates:
            raise RingDataError(f"edges line for band {key[0]} vctrl {key[1]} has no gate line")
        point["gate_v"] = gates[key]
    return vdd, points


def frequency_ghz(rise):
    """Mean frequency from successive rising crossings (s): (n - 1) / (last - first), in GHz."""
    if len(rise) < 2:
        raise RingDataError(f"need two or more rising edges, got {len(rise)}")
    if any(b <= a for a, b in zip(rise, rise[1:])):
        raise RingDataError(f"rising edges not in time order: {rise}")
    return (len(rise) - 1) / (rise[-1] - rise[0]) / 1e9


def duty_pct(rise, fall):
    """Mean high time over mean period, in %: for each rising edge but the last, the first falling edge after it
    and before the next rising edge. A period with no falling edge (or two) is an error."""
    frequency_ghz(rise)
    fall = sorted(fall)
    highs = []
    for r0, r1 in zip(rise, rise[1:]):
        inside = [f for f in fall if r0 < f < r1]
        if len(inside) != 1:
            raise RingDataError(f"{len(inside)} falling edges between rising edges at {r0:.6e} and {r1:.6e} s")
        highs.append(inside[0] - r0)
    period = (rise[-1] - rise[0]) / (len(rise) - 1)
    return 100.0 * sum(highs) / len(highs) / period


def start_steps_mv(points):
    """{(band, vctrl): (release step, read step)} in mV: the filtered gate as byp falls and over the read, each
    against its value before en rose."""
    return {key: (1e3 * (p["gate_v"][1] - p["gate_v"][0]), 1e3 * (p["gate_v"][2] - p["gate_v"][0]))
            for key, p in points.items()}


def worst_start_step(points):
    """(point, release step, read step) of the point whose read step is largest in size (mV)."""
    steps = start_steps_mv(points)
    key = max(steps, key=lambda k: (abs(steps[k][1]), k))
    return key, steps[key][0], steps[key][1]


def curves(points):
    """{band: sorted [(vctrl, f_ghz)]} with the frequency from the edges."""
    out = {}
    for (band, vctrl), point in points.items():
        out.setdefault(band, []).append((vctrl, frequency_ghz(point["rise"])))
    return {band: sorted(c) for band, c in out.items()}


def at(curve, v):
    """f at vctrl v of one band's curve: the grid point at v (the deck sweeps these exactly)."""
    for vc, f in curve:
        if abs(vc - v) < TOL_V:
            return f
    raise RingDataError(f"no point at vctrl {v:.4f} V")


def interpolate(curve, v):
    """f at v by straight lines between grid points (v inside the grid)."""
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v0 - TOL_V <= v <= v1 + TOL_V:
            return f0 + (f1 - f0) * (v - v0) / (v1 - v0)
    raise RingDataError(f"vctrl {v:.4f} V lies outside the curve")


def crossing(curve, f_target, v_low, v_high):
    """vctrl at which the band's curve reaches f_target inside [v_low, v_high] (straight lines between grid
    points, the curve rising), or None."""
    pts = [(v, f) for v, f in curve if v_low - TOL_V <= v <= v_high + TOL_V]
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if f1 <= f0:
            raise RingDataError(f"frequency does not rise from {v0:.3f} to {v1:.3f} V ({f0:.4f}, {f1:.4f} GHz)")
        if f0 <= f_target <= f1:
            return v0 + (f_target - f0) * (v1 - v0) / (f1 - f0)
    return None


def figures(vdd, points):
    """The ring bench's figures (a dict) from parse()'s output. A start step over START_STEP_LIMIT_MV raises."""
    step_point, step_release, step_read = worst_start_step(points)
    if abs(step_read) > START_STEP_LIMIT_MV:
        raise RingDataError(f"the filtered gate moved {step_read:+.3f} mV over the start at band {step_point[0]} "
                            f"vctrl {step_point[1]:g} ({step_release:+.3f} mV as byp fell), over the "
                            f"{START_STEP_LIMIT_MV:g} mV limit: the curve is not the settled ring's")
    c = curves(points)
    missing = [b for b in BANDS if b not in c]
    if missing:
        raise RingDataError(f"bands {missing} have no points")
    for (band, vctrl), point in points.items():
        f_edges = frequency_ghz(point["rise"])
        if abs(f_edges - point["f_curve"]) > 1e-4 * f_edges:
            raise RingDataError(f"band {band} vctrl {vctrl}: curve line {point['f_curve']} GHz disagrees with its "
                                f"edges ({f_edges:.6f} GHz)")
    v_lo, v_hi = WINDOW_EDGE, vdd - WINDOW_EDGE
    out = {"f_low_ghz": at(c[0], v_lo), "f_high_ghz": at(c[7], v_hi)}
    overlaps = []
    for b in BANDS[:-1]:
        lo_b, hi_b, lo_next = at(c[b], v_lo), at(c[b], v_hi), at(c[b + 1], v_lo)
        if hi_b <= lo_b:
            raise RingDataError(f"band {b} spans nothing ({lo_b} .. {hi_b} GHz)")
        overlaps.append(100.0 * (hi_b - lo_next) / (hi_b - lo_b))
    out["overlap_min_pct"] = min(overlaps)
    kv = [(at(c[b], KVCO_POINTS[1]) - at(c[b], KVCO_POINTS[0])) / (KVCO_POINTS[1] - KVCO_POINTS[0]) * 1e3
          for b in BANDS]
    out["kvco_min_mhz_per_v"], out["kvco_max_mhz_per_v"] = min(kv), max(kv)
    window = [(abs(frequency_ghz(p["rise"]) - 1.2), key) for key, p in points.items()
              if v_lo - TOL_V <= key[1] <= v_hi + TOL_V]
    if not window:
        raise RingDataError("no point inside the control window")
    _, near = min(window)
    out["power_mw"] = points[near]["power_mw"]
    out["duty_pct"] = duty_pct(points[near]["rise"], points[near]["fall"])
    out["duty_point"] = near
    margins, locks = [], {}
    for target in TARGETS_GHZ:
        band = min(BANDS, key=lambda b: (abs(interpolate(c[b], vdd / 2) - target), b))
        v = crossing(c[band], target, v_lo, v_hi)
        if v is None:
            margin = -1000.0
        else:
            margin = 1e3 * min(v - VLO_FRACTION * vdd, VHI_FRACTION * vdd - v)
        locks[target] = (band, v, margin)
        margins.append(margin)
    out["lock_margin_mv"] = min(margins)
    out["locks"] = locks
    duties = [duty_pct(p["rise"], p["fall"]) for key, p in points.items() if v_lo - TOL_V <= key[1] <= v_hi + TOL_V]
    out["duty_range"] = (min(duties), max(duties))
    out["kvco_by_band"] = kv
    out["start_step_max_mv"] = abs(step_read)
    out["start_step"] = (step_point, step_release, step_read)
    out["long_holds"] = sorted((key, p["gate_v"][3]) for key, p in points.items() if p["gate_v"][3] > SHORT_HOLD_NS)
    out["overlap_by_band"] = overlaps
    return out


def high_figures(vdd, points):
    """f_high_ghz and start_step_max_mv (a dict) of a log that holds band 7 at the window's high end alone."""
    key = (BANDS[-1], round(vdd - WINDOW_EDGE, 6))
    if list(points) != [key]:
        raise RingDataError(f"expected the one point band {key[0]} vctrl {key[1]:g}, read {sorted(points)}")
    step_point, step_release, step_read = worst_start_step(points)
    if abs(step_read) > START_STEP_LIMIT_MV:
        raise RingDataError(f"the filtered gate moved {step_read:+.3f} mV over the start at band {step_point[0]} "
                            f"vctrl {step_point[1]:g} ({step_release:+.3f} mV as byp fell), over the "
                            f"{START_STEP_LIMIT_MV:g} mV limit: the point is not the settled ring's")
    point = points[key]
    f_edges = frequency_ghz(point["rise"])
    if abs(f_edges - point["f_curve"]) > 1e-4 * f_edges:
        raise RingDataError(f"curve line {point['f_curve']} GHz disagrees with its edges ({f_edges:.6f} GHz)")
    return {"f_high_ghz": f_edges, "start_step_max_mv": abs(step_read), "start_step": (step_point, step_release,
            step_read), "hold_ns": point["gate_v"][3]}


def report_high(text):
    """Lines to print for a log of benches/ring_high.sp."""
    vdd, points = parse(text)
    fig = high_figures(vdd, points)
    (band, vctrl), release, read = fig["start_step"]
    return [f"f_high_ghz = {fig['f_high_ghz']:.6g}", f"start_step_max_mv = {fig['start_step_max_mv']:.6g}",
            f"note start step at band {band} vctrl {vctrl:g}: gate {read:+.3f} mV at the read, {release:+.3f} mV "
            f"as byp fell, byp held {fig['hold_ns']:g} ns"]


def report(text):
    """Lines to print for a log's text."""
    vdd, points = parse(text)
    fig = figures(vdd, points)
    lines = []
    for name in ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "kvco_min_mhz_per_v", "kvco_max_mhz_per_v",
                 "power_mw", "duty_pct", "lock_margin_mv", "start_step_max_mv"):
        lines.append(f"{name} = {fig[name]:.6g}")
    band, vctrl = fig["duty_point"]
    lines.append(f"note power and duty point band {band} vctrl {vctrl:g}")
    for target, (band, v, margin) in fig["locks"].items():
        where = f"vctrl {v:.4f} V" if v is not None else "not reached inside the window"
        lines.append(f"note lock {target:g} GHz band {band} {where} margin {margin:.1f} mV")
    (band, vctrl), release, read = fig["start_step"]
    lines.append(f"note start step worst at band {band} vctrl {vctrl:g}: gate {read:+.3f} mV at the read, "
                 f"{release:+.3f} mV as byp fell")
    for (band, vctrl), hold in fig["long_holds"]:
        lines.append(f"note start at band {band} vctrl {vctrl:g} held byp {hold:g} ns")
    lines.append("note duty over every window point {:.2f} .. {:.2f} %".format(*fig["duty_range"]))
    lines.append("note kvco by band " + " ".join(f"{k:.1f}" for k in fig["kvco_by_band"]) + " MHz/V")
    lines.append("note overlap by band " + " ".join(f"{o:.1f}" for o in fig["overlap_by_band"]) + " %")
    return lines


def main(argv):
    argv = list(argv)
    high = "--high" in argv[1:]
    if high:
        argv.remove("--high")
    if len(argv) > 2:
        sys.exit(__doc__)
    if len(argv) == 2:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("ring_post.py: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 1
        path = Path(folder) / "run.log"
    if not path.is_file():
        print(f"ring_post.py: {path} is missing", file=sys.stderr)
        return 1
    try:
        text = path.read_text(errors="replace")
        lines = report_high(text) if high else report(text)
    except RingDataError as err:
        print(f"ring_post.py: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
