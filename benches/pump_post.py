"""Figures of the pump bench (benches/pump.sp), computed from the raw data that the deck writes.

The deck only simulates and writes its data with wrdata into the run folder ($SIGNOFF_DIR); this script
(the bench's `post`) reads those files, computes every figure and prints it as `name = value`, in the
rows' units. It also prints the pump's up and down currents over the control window as data lines, which
carry no '=' and are not judged:

    cur p P vctrl V up_ua U dn_ua D          (one line a vctrl step of 20 mV, for P = 4, 5, 6)

A file that is missing, empty, garbled or short of the expected columns stops the script with an error
(exit status 1); a figure that cannot be computed is never printed as a number.

Figures
    window_error_pct      largest |I - P x 40 uA| / (P x 40 uA) of the up and the down current over
                          vctrl = 0.45 V .. vdd - 0.45 V, P = 4, 5, 6 (row pump_window)
    window_worst_p        the ratio P where that largest error sits
    updn_mismatch_pct     largest |I_up - I_dn| / (P x 40 uA) over the window
    dummy_offset_mv       largest |v(dummy) - vctrl| with DN alone on, over the window, at every P
    dummy_offset_up_mv    the same with UP alone on
    tristate_ns           worst of four cases (UP or DN on at N = 24, vctrl at either end of the window):
                          hold crossing vdd/2 -> the current into vctrl falls for good below 1 % of
                          P x 40 uA (row hold_tristate)
    tristate_<up|dn>_<lo|hi>_ns   each case
    net_charge_ps         worst over P = 4, 5, 6 of |Q| / (P x 40 uA), Q the net charge into vctrl from 1 ns
                          before to 3.8 ns after matched 450 ps UP and DN pulses, vctrl at vdd/2
    net_charge_p<P>_fc, net_charge_p<P>_ps   signed, each ratio (positive = net UP)
    gain_up_ratio_p<P>    (Q(UP 100 ps wider) - Q(matched)) / (100 ps x P x 40 uA): the detector-to-pump gain
                          just above zero phase error, as a share of the setting (1 is ideal)
    gain_dn_ratio_p<P>    (Q(matched) - Q(DN 100 ps wider)) / (100 ps x P x 40 uA): just below zero
    gain_min_ratio, gain_max_ratio   the least and greatest of those six
    vlo_threshold_v, vhi_threshold_v   comparator thresholds (vlo falling, vhi rising, through vdd/2)
    power_mw              the pump's supply power at N = 24, hold low, no pulses, vctrl = vdd/2
    idle_vctrl_current_na current into vctrl in that state
    preset_settle_ns      preset crossing vdd/2 -> vctrl within 10 mV of vdd/2 for good, the real pll_lf
                          charged from 0 V; preset_c2_settle_ns the same for the C2 node behind R2
    preset_drive_ma       the largest preset drive current; preset_final_v, vctrl at the end of the run
    preset_release_step_mv   vctrl 20 ns after preset and hold fall together (the preset input crossing vdd/2)
                          less vctrl 1 ns before it, the filter settled under the preset; the preset figures
                          above are read on the record up to that 1 ns mark
"""

import os
import sys

import numpy as np

UNIT_A = 40e-6                 # one pump unit, each way
RATIOS = (4, 5, 6)
WINDOW_MARGIN_V = 0.45         # the control window is 0.45 V .. vdd - 0.45 V
TRISTATE_FRACTION = 0.01       # tristate: current below 1 % of P x 40 uA
TRISTATE_P = 6                 # tristate is timed at N = 24
PULSE_DT_S = 100e-12           # the deck widens one pulse by 100 ps for the gain
PERIOD_S = 20e-9               # one reference period
CHARGE_WINDOW_S = (1e-9, 5.8e-9)   # from 1 ns before the pulse at 2 ns to 3.8 ns after it (the record ends at 6 ns)
PRESET_TOL_V = 0.01
RELEASE_BEFORE_S = 1e-9        # the release step: vctrl 1 ns before the preset input falls through vdd/2
RELEASE_AFTER_S = 20e-9        # and 20 ns after it
RELEASE_HOLD_S = 1e-9          # hold must fall within this of the preset input (the controller's CLOSE)


class DataError(Exception):
    """A data file is missing, garbled or does not hold what the figure needs."""


def load_columns(path, ncols):
    """Read a wrdata file (one header line of names, then numbers) and return its first ncols columns
    as a 2-D array (rows x ncols). Anything else is a DataError."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) < ncols:
            raise DataError(f"{path}:{k}: {len(parts)} columns, {ncols} expected")
        try:
            rows.append([float(x) for x in parts[:ncols]])
        except ValueError:
            raise DataError(f"{path}:{k}: not a number: {ln.strip()[:60]}")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise DataError(f"{path}: non-finite value")
    return a


def window_error(curves, vdd):
    """curves: {(P, 'up'|'dn'): (vctrl array, current array in A, positive into vctrl)}.
    Returns (worst error in %, P at the worst, {(P, dir): error %}). The window is 0.45 .. vdd - 0.45 V;
    a sweep that does not cover it is a DataError. UP current counts positive, DN negative."""
    lo, hi = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    per = {}
    for p in RATIOS:
        for d in ("up", "dn"):
            if (p, d) not in curves:
                raise DataError(f"window: no sweep for P = {p}, {d}")
            v, i = curves[(p, d)]
            if v.min() > lo + 1e-6 or v.max() < hi - 1e-6:
                raise DataError(f"window: P = {p} {d} sweep covers {v.min():.3f}..{v.max():.3f} V, not the window")
            sel = (v >= lo - 1e-9) & (v <= hi + 1e-9)
            iset = p * UNIT_A
            sign = 1.0 if d == "up" else -1.0
            per[(p, d)] = float(np.max(np.abs(sign * i[sel] / iset - 1.0)) * 100.0)
    worst_key = max(per, key=lambda k: per[k])
    return per[worst_key], worst_key[0], per


def updn_mismatch(curves):
    """Largest |I_up - I_dn| / (P x 40 uA) in % over the common sweep points of each ratio."""
    worst = 0.0
    for p in RATIOS:
        vu, iu = curves[(p, "up")]
        vd, idn = curves[(p, "dn")]
        if len(vu) != len(vd) or np.max(np.abs(vu - vd)) > 1e-6:
            raise DataError(f"mismatch: P = {p} up and dn sweeps do not share their points")
        worst = max(worst, float(np.max(np.abs(iu - (-idn))) / (p * UNIT_A) * 100.0))
    return worst


def dummy_offset(v, vdm, vdd):
    """Largest |v(dummy) - vctrl| in mV over the control window."""
    sel = (v >= WINDOW_MARGIN_V - 1e-9) & (v <= vdd - WINDOW_MARGIN_V + 1e-9)
    if not np.any(sel):
        raise DataError("dummy offset: no point in the window")
    return float(np.max(np.abs(vdm[sel] - v[sel])) * 1e3)


def crossing(x, y, level, rising, after=None):
    """First x where y crosses level in the given direction (linear interpolation), at or after `after`.
    No crossing is a DataError."""
    start = 0
    if after is not None:
        start = int(np.searchsorted(x, after, side="right"))
    for k in range(max(start, 1), len(x)):
        a, b = y[k - 1], y[k]
        if (rising and a < level <= b) or ((not rising) and a > level >= b):
            return float(x[k - 1] + (level - a) * (x[k] - x[k - 1]) / (b - a))
    raise DataError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def settle_time(t, y, target, tol, t0):
    """Time from t0 after which |y - target| stays within tol to the end of the record. A record that
    ends outside the band, or whose start (at t0) is already the last point, is a DataError."""
    err = np.abs(y - target) > tol
    sel = t >= t0
    if not np.any(sel):
        raise DataError("settle: nothing after the start")
    if err[-1]:
        raise DataError("settle: not settled by the end of the record")
    idx = np.where(err & sel)[0]
    if len(idx) == 0:
        return 0.0
    k = idx[-1]
    # the band is re-entered between sample k and k+1: interpolate on |y - target| = tol
    e0, e1 = abs(y[k] - target), abs(y[k + 1] - target)
    tk = t[k] + (e0 - tol) * (t[k + 1] - t[k]) / (e0 - e1) if e0 != e1 else t[k + 1]
    return float(tk - t0)


def tristate_time(t, hold, i, vdd, icp):
    """hold crossing vdd/2 (rising) -> the last time |i| is above TRISTATE_FRACTION x icp; the current must
    be above that level before hold (else the case tests nothing) and below it at the end."""
    th = crossing(t, hold, vdd / 2, rising=True)
    thr = TRISTATE_FRACTION * icp
    before = np.abs(i[t < th])
    if len(before) == 0 or np.max(before) < 0.5 * icp:
        raise DataError("tristate: the pump was not on before hold")
    if abs(i[-1]) >= thr:
        raise DataError("tristate: still on at the end of the record")
    above = np.where((np.abs(i) >= thr) & (t >= th))[0]
    if len(above) == 0:
        return 0.0
    k = above[-1]
    a, b = abs(i[k]), abs(i[k + 1])
    tk = t[k] + (a - thr) * (t[k + 1] - t[k]) / (a - b)
    return float(tk - th)


def charge(t, i, t0, t1):
    """Integral of i over [t0, t1] (trapezoid on the samples, ends interpolated). The record must cover
    the whole interval."""
    if t[0] > t0 + 1e-15 or t[-1] < t1 - 1e-15:
        raise DataError(f"charge: record {t[0]:.3g}..{t[-1]:.3g} s does not cover {t0:.3g}..{t1:.3g} s")
    tt = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    ii = np.interp(tt, t, i)
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def pulse_figures(q):
    """q: {(P, 'm'|'u'|'d'): net charge in C}. Returns a dict of figures (see the module's text)."""
    out = {}
    worst = None
    gains = []
    for p in RATIOS:
        for c in ("m", "u", "d"):
            if (p, c) not in q:
                raise DataError(f"pulses: no run for P = {p}, case {c}")
        icp = p * UNIT_A
        qm = q[(p, "m")]
        ps = qm / icp * 1e12
        out[f"net_charge_p{p}_fc"] = qm * 1e15
        out[f"net_charge_p{p}_ps"] = ps
        if worst is None or abs(ps) > worst:
            worst = abs(ps)
        gu = (q[(p, "u")] - qm) / (PULSE_DT_S * icp)
        gd = (qm - q[(p, "d")]) / (PULSE_DT_S * icp)
        out[f"gain_up_ratio_p{p}"] = gu
        out[f"gain_dn_ratio_p{p}"] = gd
        gains += [gu, gd]
    out["net_charge_ps"] = worst
    out["gain_min_ratio"] = min(gains)
    out["gain_max_ratio"] = max(gains)
    return out


def comparator_threshold(v, out, vdd, falling):
    return crossing(v, out, vdd / 2, rising=not falling)


def preset_release(t, pre, hold, vcp, vdd):
    """The preset's release: (release time, vctrl step in V). The release is the preset input's first
    falling crossing of vdd/2 after its rise; hold must fall through vdd/2 within RELEASE_HOLD_S of it, and
    the record must reach RELEASE_AFTER_S past it."""
    t_rise = crossing(t, pre, vdd / 2, rising=True)
    t_rel = crossing(t, pre, vdd / 2, rising=False, after=t_rise)
    t_hold = crossing(t, hold, vdd / 2, rising=False, after=t_rise)
    if abs(t_hold - t_rel) > RELEASE_HOLD_S:
        raise DataError(f"release: hold falls {(t_hold - t_rel) * 1e9:.3g} ns from the preset, not with it")
    if t_rel - RELEASE_BEFORE_S <= t_rise:
        raise DataError("release: the preset falls before it has been on")
    if t[-1] < t_rel + RELEASE_AFTER_S:
        raise DataError(f"release: the record ends {(t[-1] - t_rel) * 1e9:.3g} ns after the release")
    v0 = float(np.interp(t_rel - RELEASE_BEFORE_S, t, vcp))
    v1 = float(np.interp(t_rel + RELEASE_AFTER_S, t, vcp))
    return t_rel, v1 - v0


def preset_figures(a, vdd):
    """The preset run's figures from its record (columns: time, preset input, vctrl, C2 node, preset drive
    current, hold input): the release step, then the preset's own figures on the record up to
    RELEASE_BEFORE_S before the release."""
    t, pre, vcp, vc2, ipre, hold = (a[:, k] for k in range(6))
    figs = {}
    t_rel, step = preset_release(t, pre, hold, vcp, vdd)
    keep = t <= t_rel - RELEASE_BEFORE_S
    t, pre, vcp, vc2, ipre = (x[keep] for x in (t, pre, vcp, vc2, ipre))
    tp = crossing(t, pre, vdd / 2, rising=True)
    figs["preset_settle_ns"] = settle_time(t, vcp, vdd / 2, PRESET_TOL_V, tp) * 1e9
    figs["preset_c2_settle_ns"] = settle_time(t, vc2, vdd / 2, PRESET_TOL_V, tp) * 1e9
    figs["preset_drive_ma"] = float(np.max(ipre)) * 1e3
    figs["preset_final_v"] = float(vcp[-1])
    figs["preset_release_step_mv"] = step * 1e3
    return figs


def main(run_dir, vdd):
    def f(name):
        return os.path.join(run_dir, name)

    figs = {}
    curves, dmy = {}, {}
    for p in RATIOS:
        for d in ("up", "dn"):
            a = load_columns(f(f"win_p{p}_{d}.dat"), 3)
            curves[(p, d)] = (a[:, 0], a[:, 1])
            dmy[(p, d)] = a[:, 2]
    worst, worst_p, _ = window_error(curves, vdd)
    figs["window_error_pct"] = worst
    figs["window_worst_p"] = worst_p
    figs["updn_mismatch_pct"] = updn_mismatch(curves)
    figs["dummy_offset_mv"] = max(dummy_offset(curves[(p, "dn")][0], dmy[(p, "dn")], vdd) for p in RATIOS)
    figs["dummy_offset_up_mv"] = max(dummy_offset(curves[(p, "up")][0], dmy[(p, "up")], vdd) for p in RATIOS)

    a = load_columns(f("cmp_lo.dat"), 2)
    figs["vlo_threshold_v"] = comparator_threshold(a[:, 0], a[:, 1], vdd, falling=True)
    a = load_columns(f("cmp_hi.dat"), 2)
    figs["vhi_threshold_v"] = comparator_threshold(a[:, 0], a[:, 1], vdd, falling=False)

    a = load_columns(f("idle.dat"), 3)
    figs["power_mw"] = a[0, 1] * vdd * 1e3
    figs["idle_vctrl_current_na"] = a[0, 2] * 1e9

    tri = {}
    for d in ("up", "dn"):
        for e in ("lo", "hi"):
            a = load_columns(f(f"tri_{d}_{e}.dat"), 3)
            tri[(d, e)] = tristate_time(a[:, 0], a[:, 1], a[:, 2], vdd, TRISTATE_P * UNIT_A) * 1e9
            figs[f"tristate_{d}_{e}_ns"] = tri[(d, e)]
    figs["tristate_ns"] = max(tri.values())

    q = {}
    for p in RATIOS:
        for c in ("m", "u", "d"):
            a = load_columns(f(f"mp_p{p}_{c}.dat"), 2)
            q[(p, c)] = charge(a[:, 0], a[:, 1], *CHARGE_WINDOW_S)
    figs.update(pulse_figures(q))

    figs.update(preset_figures(load_columns(f("preset.dat"), 6), vdd))

    # data lines: the up and down currents over the window, per ratio
    for p in RATIOS:
        vu, iu = curves[(p, "up")]
        _, idn = curves[(p, "dn")]
        for k in range(len(vu)):
            print(f"cur p {p} vctrl {vu[k]:.3f} up_ua {iu[k] * 1e6:.3f} dn_ua {-idn[k] * 1e6:.3f}")
    for name, val in figs.items():
        print(f"{name} = {val:.6g}")


if __name__ == "__main__":
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"pump_post: SIGNOFF_DIR and SIGNOFF_VDD must be set ({e})", file=sys.stderr)
        sys.exit(1)
    try:
        main(run_dir, vdd)
    except DataError as e:
        print(f"pump_post: {e}", file=sys.stderr)
        sys.exit(1)
