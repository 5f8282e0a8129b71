"""Fit the sampled model at one corner from the project's own block decks.

fit_corner(workdir) runs, inside a signoff run ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER,
$SIGNOFF_VDD), each in its own folder under workdir and nothing shared or cached:
  ring      benches/ring.sp       the eight tuning curves, pll_ring fed by pll_bias
  pump      benches/pump.sp       up and down currents over the window at P = 4, 5, 6; comparator
                                  thresholds; preset settling into pll_lf: the deck without its power,
                                  tristate and matched-pulse runs, read by benches/pump_post.py's own
                                  functions (pump_window)
  pfd       benches/pfd.sp        the detector's static transfer and reset pulse: the deck's transfer
                                  runs within +-0.9 periods only (its sign sweeps and the transfer
                                  beyond are the pfd bench's, not the model's), figures by the bench's
                                  own post script, benches/pfd_post.py
  filter    an AC deck of pll_lf  C1, C2, R2, C3, R3 at the corner (the kit's models at that corner)
  lock_gain benches/lock_gain.sp  (with lock_gain=True, the model bench) the detector and pump's charge per
                                  reference cycle against phase at the balance point, at P = 4, 5, 6,
                                  into pll_lf with real edges, read by benches/lock_gain_post.py: the
                                  gain that the linearised loop takes at lock (pfd_lock_gain)
  ringstart benches/ringstart.sp  the ring's frequency from bias_en, byp released at
                                  BYP_RELEASE_CYCLES, from a step and from a 10 us supply ramp; the
                                  ring is stopped under its clamp until RING_RUN before the release
                                  and runs RING_TAIL after it
and returns Params. Each deck prints its own CPU time. fit_corner(workdir, startup=False) leaves out the
two start-up decks: the Params then carry no start-up record and zero start-up times. The plant reads
the record only once the divider counts, after BIAS. With the package's constants a record ends RING_TAIL
after byp's release, 0.3 us before BIAS does, so a cold start reads it only where an unsettled tail has
been extended along its exponential. With lags=True (the model bench) one more deck runs once the curves
give the lock points:
  lag       lag_deck              the ring's lag behind vctrl at every band's lock point of each ratio:
                                  AC of the stopped ring with its rail held at the ring deck's running
                                  level, for the V-to-I's delay and the rail's pole (ring_lags)

A bench that closes the loop at one ratio fits only what it reads (fit_loop, or loop_parts and
part_params): the eight bands at vdd/2 and the controller's search on them, the band's curve, the pump
at that ratio with its comparators and preset, the detector's transfer and the filter. Its PartParams
refuse a read of anything else. The loop bench reads the band's curve on the settled ring (band_curve:
one run, the ring started under byp, then held at each vctrl level until it has settled), because the
ring deck's reading, 8 ns after each start, lies about 0.4 % below the settled ring in the control
window; the same run gives the ring's lag behind a vctrl step, which part_params puts in the pole in
front of the ring. The parsers and the figures below are pure functions with known-answer
tests (tests/test_model_fit.py); a missing or unparsed line is an error.

Data lines read (no '=' in them):
  ring : curve band B vctrl V f_ghz F                 (and 'f_top_ghz = X')
  pump : cur p P vctrl V up_ua U dn_ua D              (and 'vlo_threshold_v = X', 'vhi_threshold_v = X',
         (both currents positive magnitudes)            'preset_settle_ns = X', 'preset_c2_settle_ns = X')
  pfd  : transfer dphi_ns X net_ps Y                   (and 'reset_ps = X')
"""
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

from .params import RATIOS, T_REF, UNITS, Params, ParamsError
from .pkg import read_pkg

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SETTLE_TOL = 0.01        # the ring has settled when its frequency stays within 1 % of its final value
FINAL_SPAN = 0.5e-6      # the start-up record's last 0.5 us must lie within SETTLE_TOL
BIN = 50e-9              # the start-up record's frequency is read in 50 ns bins
TAU_MAX = 10e-6          # a start-up tail slower than this is no filter's settling: refused
START_TMAX = "2n"        # both start-up decks' largest time step: the ring is stopped under its clamp until
                         # RING_RUN before byp's release, and once it runs the error control sets its step
                         # (against 100 ps at tt, the step case's record within 0.015 % and the deck 54 CPU-s
                         # against 71; doc/failures/model-fit-cost.md)
RING_RUN = 0.5e-6        # the start-up decks run the ring this long before byp's release: its start kick on
                         # the band filter's gate decays through byp with about 0.33 us, and a stopped ring
                         # under the clamp leaves the bias and the gate where a running one would
RING_TAIL = 0.7e-6       # and this long after it: FINAL_SPAN and a tail of 10 bins from 0.2 us after the
                         # release, which startup_settling needs to time a ring that has not yet settled
PFD_TENTHS = 9           # the detector's transfer at -0.9 .. +0.9 periods: fit_transfer reads the line within
                         # +-0.8 periods and checks it within +-1 period
BIAS_MEAN = 20e-9        # pll_bias's current into the ring is timed as its mean over one reference period: the
                         # ring's edges put a ripple of 3-4 % peak to peak at three times its frequency on it


class FitError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set: the model is fitted only inside a signoff run")
    return value


# ------------------------------------------------------------------ running the decks
def ngspice(deck, name, workdir, minutes=30):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / f"{name}.sp").write_text(deck)
    log = workdir / f"{name}.log"
    err = workdir / f"{name}.err"
    # stdout and stderr apart: ngspice's notes on stderr would otherwise split the data lines
    with open(log, "w") as out, open(err, "w") as out_err:
        start = time.time()
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out, stderr=out_err,
                                stdin=subprocess.DEVNULL)
        # reap it with wait4, which gives this child's own CPU time
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.time() - start > minutes * 60:
                proc.kill()
                os.wait4(proc.pid, 0)
                proc.returncode = -9
                raise FitError(f"{name}: ngspice ran past {minutes} minutes")
            time.sleep(0.2)
        code = proc.returncode = os.waitstatus_to_exitcode(status)
    print(f"fit: {name} deck {usage.ru_utime + usage.ru_stime:.0f} CPU-s, {time.time() - start:.0f} s", flush=True)
    text = log.read_text(errors="replace")
    bad = [line for line in (text + "\n" + err.read_text(errors="replace")).splitlines()
           if re.search(r"\berror\b|fatal|aborted|singular matrix|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if code != 0 or bad:
        raise FitError(f"{name}: ngspice failed (exit {code}); see {log}: {bad[:3]}")
    return text


def deck_body(path):
    """A bench deck without its title line and its includes (the header and cells come from signoff)."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def run_bench(name, body, workdir, minutes=30):
    folder = workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(Path(env("SIGNOFF_NETLIST")).read_text())
    deck = "\n".join([f"* {name} for the model at {env('SIGNOFF_CORNER')}", f".include {env('SIGNOFF_HEADER')}",
                      f".include {cells}", body])
    return ngspice(deck, name, folder, minutes)


# ------------------------------------------------------------------ parsers (pure)
def figure(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise FitError(f"the log prints no '{name} = number'")
    try:
        return float(match.group(1))
    except ValueError:
        raise FitError(f"'{name} = {match.group(1)}' is not a number") from None


def data_lines(log, tag, keys):
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        fields = dict(zip(words[1::2], words[2::2]))
        try:
            rows.append({k: (fields[k] if conv is str else conv(fields[k])) for k, conv in keys.items()})
        except (KeyError, ValueError):
            raise FitError(f"unparsed '{tag}' line: {line.strip()!r}") from None
    if not rows:
        raise FitError(f"no '{tag}' line in the log")
    return rows


def parse_ring(log):
    """{band: (vctrl list, f_hz list)} of the ring deck's curve lines."""
    rows = data_lines(log, "curve", {"band": int, "vctrl": float, "f_ghz": float})
    ring = {}
    for r in rows:
        ring.setdefault(r["band"], []).append((r["vctrl"], r["f_ghz"] * 1e9))
    if sorted(ring) != list(range(8)):
        raise FitError(f"ring curves for bands {sorted(ring)}, not 0..7")
    out = {}
    for band, points in ring.items():
        points.sort()
        v = [p[0] for p in points]
        if len(set(v)) != len(v) or len(v) < 3:
            raise FitError(f"ring band {band}: repeated or too few vctrl points {v}")
        out[band] = (v, [p[1] for p in points])
    return out


def run_post(script, folder, vdd):
    """Run a bench's post script (benches/SCRIPT) on a finished deck's folder; its printed lines."""
    env_ = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{vdd}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)], cwd=ROOT, env=env_,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    (Path(folder) / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FitError(f"benches/{script} failed on {folder} (exit {done.returncode}): {done.stderr.strip()[:300]}")
    return done.stdout


def pfd_transfer_lines(folder):
    """The detector bench's transfer and reset lines (benches/pfd_post.py's analysis) from a run of
    pfd_transfer_deck(), which has transfer runs only."""
    sys.path.insert(0, str(ROOT / "benches"))
    import pfd_post  # the detector bench's own figures (tested in tests/test_pfd_post.py)
    try:
        lines = pfd_post.analyse(folder, need=("transfer",))
    except pfd_post.BenchError as error:
        raise FitError(f"the detector's transfer runs in {folder}: {error}") from None
    text = "\n".join(lines) + "\n"
    (Path(folder) / "post.log").write_text(text)
    return text


def pfd_transfer_deck(tenths=None):
    """The detector deck with its transfer runs only: the blocks from '* ---------- frequency offsets'
    up to '* ---------- transfer' (the sign sweeps) are left out. With tenths set, the transfer's phases
    of whole tenths of a period run from -tenths to +tenths only (the +-10 and +-20 ps runs stay)."""
    body = deck_body(ROOT / "benches/pfd.sp")
    start = body.find("* ---------- frequency offsets")
    end = body.find("* ---------- transfer")
    if start < 0 or end < 0 or end < start:
        raise FitError("benches/pfd.sp lacks its '* ---------- frequency offsets' or '* ---------- transfer' block")
    body = body[:start] + body[end:]
    if tenths is None:
        return body
    # the transfer's phase vector: 31 tenths from -15, then the four ps points, in one loop of 35 runs
    count = 2 * tenths + 1
    edits = [(r"^let ph = vector\(35\)$", f"let ph = vector({count + 4})"),
             (r"^while ii < 31$", f"while ii < {count}"),
             (r"^  let ph\[ii\] = \(ii - 15\) \* 0\.1$", f"  let ph[ii] = (ii - {tenths}) * 0.1"),
             (r"^let ph\[31\] = 10e-12 / 20e-9$", f"let ph[{count}] = 10e-12 / 20e-9"),
             (r"^let ph\[32\] = -10e-12 / 20e-9$", f"let ph[{count + 1}] = -10e-12 / 20e-9"),
             (r"^let ph\[33\] = 20e-12 / 20e-9$", f"let ph[{count + 2}] = 20e-12 / 20e-9"),
             (r"^let ph\[34\] = -20e-12 / 20e-9$", f"let ph[{count + 3}] = -20e-12 / 20e-9"),
             (r"^while ii < 35$", f"while ii < {count + 4}")]
    for pattern, line in edits:
        body, n = re.subn(pattern, line, body, flags=re.M)
        if n != 1:
            raise FitError(f"benches/pfd.sp's transfer block has {n} lines matching {pattern!r}, not 1")
    return body


def lock_gain_deck():
    """The lock gain deck with the kit's buffer cells that it names, which the netlist of a command bench
    does not carry."""
    sys.path.insert(0, str(ROOT / "benches"))
    import pll  # the loop bench's reader of the kit's cells
    try:
        cells = pll.kit_cells(["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"],
                              Path(env("SIGNOFF_NETLIST")).read_text())
    except pll.BenchError as error:
        raise FitError(str(error)) from None
    return cells + deck_body(ROOT / "benches/lock_gain.sp")


def lock_gains(folder, grid, up, dn):
    """{P: slope at the balance over the pump's DC current (mean of up and down) at the vctrl read}, and
    the figures' lines, from a run of lock_gain_deck (benches/lock_gain_post.py's analysis)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import lock_gain_post
    try:
        lines = lock_gain_post.analyse(folder)
    except lock_gain_post.BenchError as error:
        raise FitError(f"the lock gain runs in {folder}: {error}") from None
    text = "\n".join(lines) + "\n"
    (Path(folder) / "post.log").write_text(text)
    gains = {}
    for p_units in (4, 5, 6):
        slope = figure(text, f"lock_gain_ua_p{p_units}") * 1e-6
        v = figure(text, f"vctrl_v_p{p_units}")
        dc = 0.5 * (np.interp(v, grid, up[p_units]) + np.interp(v, grid, dn[p_units]))
        gains[p_units] = float(slope / dc)
    return gains, text


def parse_pfd(log):
    """(phase error s, net on-time s) lists of the detector's transfer lines, sorted by the error."""
    rows = data_lines(log, "transfer", {"dphi_ns": float, "net_ps": float})
    pts = sorted((r["dphi_ns"] * 1e-9, r["net_ps"] * 1e-12) for r in rows)
    return [p[0] for p in pts], [p[1] for p in pts]


def fit_transfer(err, net, period=T_REF, span=0.8):
    """Slope and offset (s) of the net on-time against the phase error over |error| <= span periods.
    The slope must be positive and the transfer must not fall anywhere inside +-2 pi (no inversion)."""
    err, net = np.asarray(err, float), np.asarray(net, float)
    inside = np.abs(err) <= span * period + 1e-15
    if inside.sum() < 3:
        raise FitError("fewer than three transfer points inside the linear range")
    slope, offset = np.polyfit(err[inside], net[inside], 1)
    if not slope > 0:
        raise FitError(f"the detector's transfer slope is {slope:.3f}: inverted")
    within = np.abs(err) < period
    if np.any(np.diff(net[within]) < -0.05 * period):
        raise FitError("the detector's measured transfer falls inside +-2 pi")
    return float(slope), float(offset)


def rising_edges(t, v, level):
    """Times at which v rises through level (linear interpolation)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def startup_settling(t, v_ck, level, t0, f_final, tail_from, tol=SETTLE_TOL, bin_s=BIN):
    """The ring's start-up from a record of ck: its frequency in bin_s bins (edges over the bin's time)
    relative to f_final (the ring deck's frequency of the same band and vctrl at this corner).

    Where the record's last FINAL_SPAN lies within tol, the settling time is the end of the last bin
    outside tol. Where it does not, the tail from tail_from (after byp's release, when the band
    mirror's gate settles through its filter alone) must be one exponential, rel = a exp(-t / tau),
    read from a straight-line fit of ln|rel| (its points of one sign, the fit's worst point within
    tol / 4 of the record, its time constant at most TAU_MAX); the settling time is where that exponential falls to tol, and the record
    is extended along it to there. Returns (settle time after t0, bin centres after t0, relative
    errors, tau or 0 when not extrapolated). A ring that never runs, or a tail that is not one
    settling exponential, is an error."""
    edges = rising_edges(t, v_ck, level)
    edges = edges[edges >= t0]
    t_end = float(np.asarray(t)[-1])
    if edges.size < 20 or t_end - t0 < 4 * FINAL_SPAN:
        raise FitError(f"the start-up record holds {edges.size} ck edges over {(t_end - t0) * 1e6:.2f} us")
    starts = t0 + bin_s * np.arange(int((t_end - t0) / bin_s))
    rel = np.empty(starts.size)
    for k, s in enumerate(starts):
        inside = edges[(edges >= s) & (edges < s + bin_s)]
        rel[k] = ((inside.size - 1) / (inside[-1] - inside[0]) if inside.size >= 2 else 0.0) / f_final - 1
    centres = starts + bin_s / 2 - t0
    bad = np.nonzero(np.abs(rel) > tol)[0]
    settle = 0.0 if bad.size == 0 else float(starts[bad[-1]] + bin_s - t0)
    if settle <= t_end - t0 - FINAL_SPAN:
        return settle, centres, rel, 0.0
    tail = centres >= tail_from - t0
    x, y = centres[tail], rel[tail]
    if x.size < 10 or not (np.all(y > 0) or np.all(y < 0)):
        raise FitError(f"the ring is not within {tol * 100:g} % of {f_final / 1e9:.4f} GHz by the record's end, "
                       "and its tail is not of one sign")
    slope, icpt = np.polyfit(x, np.log(np.abs(y)), 1)
    model = np.sign(y[0]) * np.exp(icpt + slope * x)
    if not slope < 0 or np.max(np.abs(model - y)) > tol / 4:
        raise FitError(f"the ring's start-up tail is not one settling exponential (slope {slope:.3e} /s, "
                       f"worst miss {np.max(np.abs(model - y)) * 100:.2f} %); the record ends "
                       f"{rel[-1] * 100:+.2f} % from the ring deck's {f_final / 1e9:.4f} GHz")
    tau = -1 / slope
    if tau > TAU_MAX:
        raise FitError(f"the ring's start-up tail settles with a time constant of {tau * 1e6:.1f} us, beyond "
                       f"{TAU_MAX * 1e6:g} us; the record ends {rel[-1] * 100:+.2f} % from the ring deck's "
                       f"{f_final / 1e9:.4f} GHz")
    settle = float(tau * (icpt - math.log(tol)))
    more = centres[-1] + bin_s * np.arange(1, int((settle + 2 * bin_s - centres[-1]) / bin_s) + 1)
    rel = np.r_[rel, np.sign(y[0]) * np.exp(icpt + slope * more)]
    return settle, np.r_[centres, more], rel, float(tau)


def settle_time(t, y, t0, tol):
    """Time after t0 after which y stays within tol (relative) of its last value; the record's last
    tenth must lie within it."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    final = y[-1]
    if final == 0:
        raise FitError("the record ends at zero")
    bad = np.nonzero((np.abs(y / final - 1) > tol) & (t >= t0))[0]
    if bad.size and t[bad[-1]] > t0 + 0.9 * (t[-1] - t0):
        raise FitError("the record is still moving in its last tenth")
    return 0.0 if bad.size == 0 else float(t[bad[-1] + 1] - t0)


def running_mean(t, y, window):
    """(times, means): y's mean over the window that ends at each time point, from trapezoids on the
    record's own points; points less than one window after the record's start are left out."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise FitError("a record for a running mean needs increasing times, one value each")
    if not window > 0 or t[-1] - t[0] < 2 * window:
        raise FitError(f"the record is shorter than two windows of {window:g} s")
    area = np.r_[0.0, np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)]
    keep = t >= t[0] + window
    start = t[keep] - window
    k = np.searchsorted(t, start, side="right") - 1
    frac = (start - t[k]) / (t[k + 1] - t[k])
    y_start = y[k] + frac * (y[k + 1] - y[k])
    area_start = area[k] + (start - t[k]) * (y[k] + y_start) / 2
    return t[keep], (area[keep] - area_start) / window


def fit_filter(f, z11, z21, v_sh, i_sh):
    """C1, C2, R2, C3, R3 of C1 || (R2 + C2) at cp, R3 to vco, C3 at vco, from AC data: z11 = v(cp),
    z21 = v(vco) for 1 A into cp; v_sh = v(cp) and i_sh = current through a short at vco (second
    copy). Fails if the fitted network misses the data by more than 2 %."""
    f, z11, z21, v_sh, i_sh = (np.asarray(x) for x in (f, z11, z21, v_sh, i_sh))
    w = 2 * math.pi * f
    r3 = float(np.median((v_sh / i_sh).real))
    y = 1 / v_sh - 1 / r3                         # sC1 + sC2 / (1 + s R2 C2)

    def shunt(x, s):
        c1, c2, r2 = np.exp(x)
        return s * c1 + s * c2 / (1 + s * r2 * c2)

    def res(x):
        d = (shunt(x, 1j * w) - y) / np.abs(y)
        return np.r_[d.real, d.imag]

    c_low = float((y[0] / (1j * w[0])).real)
    r_hi = float(1 / y[-1].real) if y[-1].real > 0 else 1e3
    sol = least_squares(res, np.log([c_low / 15, c_low, r_hi]), method="lm", xtol=1e-12, ftol=1e-12)
    c1, c2, r2 = (float(v) for v in np.exp(sol.x))
    # C3: z11 / z21 = 1 + s R3 C3
    ratio = z11 / z21 - 1
    mid = (w * r3 * 1e-12 > 1e-3) & (np.abs(ratio) < 10)
    if mid.sum() < 3:
        raise FitError("too few AC points to read R3 C3")
    c3 = float(np.median(ratio[mid].imag / (w[mid] * r3)))
    # check against the whole record
    s = 1j * w
    y3 = s * c3 / (1 + s * r3 * c3)
    z_fit = 1 / (shunt(np.log([c1, c2, r2]), s) + y3)
    miss = float(np.max(np.abs(z_fit / z11 - 1)))
    if miss > 0.02:
        raise FitError(f"the fitted filter misses the AC data by {miss * 100:.1f} %")
    return {"c1": c1, "c2": c2, "r2": r2, "c3": c3, "r3": r3}


def fit_preset(c1, c2, c3, r2, r3, vdd, settle_s, tol=0.01):
    """Thevenin resistance of the preset driver to vdd/2 at which the network, every node from 0 V,
    brings v1 within tol of vdd/2 after settle_s (the pump deck's preset_settle_ns): the model's preset."""
    from .loop import filter_matrices, step_matrices

    class P:
        pass

    p = P()
    p.c1, p.c2, p.c3, p.r2, p.r3 = c1, c2, c3, r2, r3

    def last_outside(r):
        p.r_preset = r
        a, b = filter_matrices(p, preset=True)
        h = settle_s / 400
        e, g = step_matrices(a, b, h)
        x = np.zeros(3)
        last = 0.0
        for k in range(1, 1601):
            x = e @ x + g * (vdd / 2 / r)
            if abs(x[0] - vdd / 2) > tol:
                last = k * h
        return last - settle_s

    lo, hi = 1.0, 1e6
    if last_outside(lo) > 0 or last_outside(hi) < 0:
        raise FitError(f"no preset resistance gives the measured settling of {settle_s * 1e9:.0f} ns")
    return brentq(last_outside, lo, hi, xtol=0.5)


# ------------------------------------------------------------------ decks of the model
FILTER_DECK = """* pll_lf by AC: 1 A into cp; a second copy with vco shorted through an ammeter
iac1 0 cp1 dc 0 ac 1
xlf1 cp1 vco1 0 pll_lf
cw1 vco1 0 10f
rdc1 cp1 0 1g
iac2 0 cp2 dc 0 ac 1
xlf2 cp2 vco2 0 pll_lf
vsh vco2 0 0
rdc2 cp2 0 1g
.control
set num_threads=1
ac dec 10 10k 300meg
wrdata filter_ac.txt v(cp1) v(vco1) v(cp2) i(vsh)
.endc
.end
"""


def filter_ac(workdir, run=True):
    """Run the filter's AC deck (unless run is False: it has run already); returns the fitted elements.
    (The 1 Gohm DC paths give the deck an operating point; at 10 kHz they are 1e-3 of C1 + C2's
    admittance and below the 2 % check.)"""
    if run:
        run_bench("filter", FILTER_DECK, workdir, minutes=5)
    data = np.loadtxt(workdir / "filter" / "filter_ac.txt")
    if data.ndim != 2 or data.shape[1] != 12 or data.shape[0] < 20:
        raise FitError("filter_ac.txt: not 4 complex vectors (12 columns) over at least 20 frequencies")
    f = data[:, 0]
    col = lambda k: data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]  # noqa: E731  (wrdata: f, re, im per vector)
    return fit_filter(f, col(0), col(1), col(2), col(3))


def startup_deck(pkg, ramp):
    body = deck_body(ROOT / "benches/ringstart.sp")
    tbyp = pkg["BYP_RELEASE_CYCLES"] * T_REF
    t0 = 10e-6 if ramp else 0.1e-6
    stop = t0 + tbyp + RING_TAIL
    for pattern, line in ((r"^\.param ramp = .*$", f".param ramp = {int(ramp)}"),
                          (r"^\.param tbyp = .*$", f".param tbyp = {tbyp:.6e}"),
                          (r"^\.param trun = .*$", f".param trun = {min(RING_RUN, tbyp):.6e}"),
                          (r"^tran .*$", f"tran 20p {stop:.6e} 0 {START_TMAX}")):
        body, n = re.subn(pattern, line, body, flags=re.M)
        if n != 1:
            raise FitError(f"benches/ringstart.sp has {n} lines matching {pattern!r}, not 1")
    return body, t0


def read_raw(path):
    sys.path.insert(0, str(ROOT / "benches"))
    import measure  # the project's raw-file reader (tested in tests/test_measure.py)
    return measure.read_raw(path)


def ring_startup(workdir, pkg, vdd, f_final, run=True):
    """Both start-up cases: {case: (ring settle s, t list, rel list, bias settle s, tail's tau s or 0)};
    f_final is the
    ring deck's band 4 at vdd/2 at this corner."""
    out = {}
    for ramp in (False, True):
        name = "ringstart_ramp" if ramp else "ringstart_step"
        body, t0 = startup_deck(pkg, ramp)
        if run:
            run_bench(name, body, workdir, minutes=40)
        wave = read_raw(workdir / name / "ringstart.raw")
        tail_from = t0 + pkg["BYP_RELEASE_CYCLES"] * T_REF + 0.2e-6
        settle, tc, rel, tau = startup_settling(wave["time"], wave["v(ck)"], vdd / 2, t0, f_final, tail_from)
        bias = settle_time(*running_mean(wave["time"], wave["i(vmib)"], BIAS_MEAN), t0, 0.02)
        out["ramp" if ramp else "step"] = (settle, tc, rel, bias, tau)
    return out


def run_decks(workdir, jobs):
    """Run the fit's decks side by side, each one single-threaded ngspice in its own folder under
    workdir; jobs is {name: (deck body, minutes)}. Returns {name: log}; a deck that fails raises its
    FitError once every deck has ended."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(run_bench, name, body, workdir, minutes)
                   for name, (body, minutes) in jobs.items()}
    return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------ the loop's own parts
GATE_STEP_MAX = 3e-3      # the band-filter gate may sit this far from its stopped value while a point is read


def ring_grid(vdd):
    """The ring deck's vctrl points (benches/ring.sp's 'let vl[k] = ...' lines) at this supply."""
    text = (ROOT / "benches/ring.sp").read_text()
    found = re.findall(r"^let vl\[(\d+)\]\s*=\s*(.+)$", text, re.M)
    if not found:
        raise FitError("benches/ring.sp has no 'let vl[k] = ...' lines")
    grid = {}
    for k, expr in found:
        expr = expr.strip()
        if not re.fullmatch(r"[0-9.\s+-]*(vdd)?[0-9.\s+-]*", expr):
            raise FitError(f"benches/ring.sp: unread vctrl point 'let vl[{k}] = {expr}'")
        grid[int(k)] = float(eval(expr.replace("vdd", repr(vdd)), {"__builtins__": {}}))  # digits, vdd, + and - only
    if sorted(grid) != list(range(len(grid))):
        raise FitError("benches/ring.sp's vctrl points are not numbered 0 .. n-1")
    return [grid[k] for k in range(len(grid))]


def gate_node(netlist):
    """pll_ring's band-filter gate in the cells' netlist: xbank.ngp in the schematic, whose bank is a
    subcircuit, or xbank_ngp in the extracted netlist, which is flat."""
    ring = re.search(r"^\.subckt\s+pll_ring\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not ring:
        raise FitError("the cells' netlist has no pll_ring")
    if re.search(r"(?<![\w.])xbank_ngp(?![\w.])", ring.group(0), re.I):
        return "xbank_ngp"
    if re.search(r"^xbank\s.*\bpll_ring_bank\s*$", ring.group(0), re.I | re.M):
        return "xbank.ngp"
    raise FitError("pll_ring has neither a bank subcircuit xbank nor a net xbank_ngp")


RING_POINTS_HEAD = """* pll_ring fed by pll_bias as in the ring deck: band bits, en and byp through 100 ohm
vdda vdda 0 {vdd}
vb0 b0s 0 0
vb1 b1s 0 0
vb2 b2s 0 0
vbyp byps 0 pwl(0 0 0.2n 0 0.26n {vdd} 6n {vdd} 6.06n 0)
ven ens 0 pulse(0 {vdd} 0.2n 60p 60p 1 2)
rb0 b0s b0 100
rb1 b1s b1 100
rb2 b2s b2 100
rbyp byps byp 100
ren ens en 100
vddb vddb 0 {vdd}
xbias vddb 0 vddb vddb ib vddb vddb pll_bias
vvc vctrl 0 0.9
xr vdda 0 en vctrl b0 b1 b2 ib ck ph1 ph2 byp pll_ring
cck ck 0 15f
cph1 ph1 0 5f
cph2 ph2 0 5f
.options method=trap klu
"""


def ring_points_deck(points, vdd, gate):
    """A deck that reads the ring at the given (band, vctrl) points as the ring deck reads each of its own:
    en and byp rise at 0.2 ns, byp falls at 6 ns, 8 ns are skipped, then f = 5 / (6th - 1st rising ck
    edge). The points run in the order given, each at least as fast as the one before (a higher band,
    or a higher vctrl in one band): the previous frequency sets a point's step and length as in the ring
    deck, and the first point runs 38 ns at 7 ps (0.25 GHz and up). Data lines, as the ring deck's:
    'curve band B vctrl V f_ghz F' and 'gate band B vctrl V before_v G0 release_v G1 read_v G2'."""
    lines = [RING_POINTS_HEAD, ".control", f"let vh = {vdd / 2!r}"]
    for k, (band, vctrl) in enumerate(points):
        bits = [((band >> i) & 1) * vdd for i in range(3)]
        lines += [f"* point {k}: band {band}, vctrl {vctrl:.6f} V"]
        lines += [f"alter vb{i} dc = {bit!r}" for i, bit in enumerate(bits)]
        lines += [f"alter vvc dc = {vctrl!r}"]
        if k == 0:
            lines += ["tran 7p 38n 0 7p"]
        else:
            kf = 2 if points[k - 1][0] == band and points[k - 1][1] < 0.3 <= vctrl else 1.5
            lines += [f"let tmx = 1/(50*{kf}*$fs*1e9)", "if tmx < 7e-12", "  let tmx = 7e-12", "end",
                      "if tmx > 20e-12", "  let tmx = 20e-12", "end",
                      "let tst = 8e-9 + 7.5/($fs*1e9)", "if tst > 38e-9", "  let tst = 38e-9", "end",
                      "tran 7p $&tst 0 $&tmx"]
        lines += [f"meas tran r{j} when v(ck)=$&vh rise={j} td=8n" for j in range(1, 7)]
        lines += [f"meas tran g0 find v(xr.{gate}) at=0.1n", f"meas tran g1 find v(xr.{gate}) at=6n",
                  f"meas tran g2 avg v(xr.{gate}) from=r1 to=r6",
                  "let fq = 5/(r6 - r1)/1e9",
                  f"echo curve band {band} vctrl {vctrl!r} f_ghz $&fq",
                  f"echo gate band {band} vctrl {vctrl!r} before_v $&g0 release_v $&g1 read_v $&g2",
                  'set fs = "$&fq"', "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def parse_points(log, points):
    """{(band, vctrl): f_hz} of a points deck's log, which must hold exactly the given points; every
    point's band-filter gate must be within GATE_STEP_MAX of its stopped value while it is read."""
    rows = data_lines(log, "curve", {"band": int, "vctrl": float, "f_ghz": float})
    gates = data_lines(log, "gate", {"band": int, "vctrl": float, "before_v": float, "release_v": float,
                                     "read_v": float})
    got = [(r["band"], r["vctrl"]) for r in rows]
    if len(got) != len(points) or any(b != pb or abs(v - pv) > 1e-9 for (b, v), (pb, pv) in zip(got, points)):
        raise FitError(f"the points deck read {got}, not {list(points)}")
    for g in gates:
        step = g["read_v"] - g["before_v"]
        if abs(step) > GATE_STEP_MAX:
            raise FitError(f"band {g['band']} at {g['vctrl']:.3f} V: the band-filter gate is {step * 1e3:+.2f} mV "
                           f"from its stopped value while the point is read (limit {GATE_STEP_MAX * 1e3:g} mV)")
    if len(gates) != len(rows):
        raise FitError(f"{len(gates)} gate lines for {len(rows)} points")
    for r in rows:
        if not r["f_ghz"] > 0:
            raise FitError(f"band {r['band']} at {r['vctrl']:.3f} V: f = {r['f_ghz']} GHz")
    return {(pb, pv): r["f_ghz"] * 1e9 for (pb, pv), r in zip(points, rows)}


def pump_parts_deck(p_units=None):
    """The pump deck with the window of one ratio (every ratio when p_units is None), its comparators and
    its preset: the other ratios, the idle power, tristate and matched-pulse runs are left out."""
    body = deck_body(ROOT / "benches/pump.sp")
    codes = "4 5 6" if p_units is None else f"{p_units}"
    body, n = re.subn(r"^foreach code 4 5 6$", f"foreach code {codes}", body, count=1, flags=re.M)
    start = body.find("* ---- power at N = 24")
    end = body.find("* ---- preset: DUT 2 from 0 V")
    if n != 1 or start < 0 or end < start:
        raise FitError("benches/pump.sp lacks its window loop 'foreach code 4 5 6' or its power and preset blocks")
    return body[:start] + body[end:]


def pump_parts(folder, p_units, vdd):
    """(vctrl grid, up A, dn A, vlo threshold V, vhi threshold V, preset settling s, C2's settling s) of
    a run of pump_parts_deck, from its wrdata files (read and timed by benches/pump_post.py's own
    functions)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import pump_post
    try:
        up = pump_post.load_columns(Path(folder) / f"win_p{p_units}_up.dat", 3)
        dn = pump_post.load_columns(Path(folder) / f"win_p{p_units}_dn.dat", 3)
        if up.shape != dn.shape or np.max(np.abs(up[:, 0] - dn[:, 0])) > 1e-9:
            raise FitError(f"the pump's up and down sweeps at P = {p_units} lie on different points")
        lo = pump_post.load_columns(Path(folder) / "cmp_lo.dat", 2)
        hi = pump_post.load_columns(Path(folder) / "cmp_hi.dat", 2)
        vlo = pump_post.comparator_threshold(lo[:, 0], lo[:, 1], vdd, falling=True)
        vhi = pump_post.comparator_threshold(hi[:, 0], hi[:, 1], vdd, falling=False)
        pre = pump_post.load_columns(Path(folder) / "preset.dat", 5)
        t, drive = pre[:, 0], pre[:, 1]
        t_on = pump_post.crossing(t, drive, vdd / 2, rising=True)
        settle = pump_post.settle_time(t, pre[:, 2], vdd / 2, pump_post.PRESET_TOL_V, t_on)
        settle_c2 = pump_post.settle_time(t, pre[:, 3], vdd / 2, pump_post.PRESET_TOL_V, t_on)
    except pump_post.DataError as error:
        raise FitError(f"the pump's parts in {folder}: {error}") from None
    up_a, dn_a = up[:, 1], -dn[:, 1]
    if min(up_a.min(), dn_a.min()) <= 0:
        raise FitError(f"the pump's current at P = {p_units} is not positive over its sweep")
    return list(map(float, up[:, 0])), list(map(float, up_a)), list(map(float, dn_a)), vlo, vhi, settle, settle_c2


def pump_window(folder, vdd):
    """(vctrl grid, {P: up A}, {P: dn A}, vlo V, vhi V, preset settling s, C2's settling s) of a run of
    pump_parts_deck() at every ratio, read by pump_parts at each P."""
    up, dn, rest = {}, {}, set()
    for p_units in (4, 5, 6):
        grid, up[p_units], dn[p_units], *others = pump_parts(folder, p_units, vdd)
        rest.add((tuple(grid), *others))
    if len(rest) != 1:
        raise FitError("the pump's ratios were read on different grids")
    grid, *others = rest.pop()
    return (list(grid), up, dn, *others)


class PartParams(Params):
    """The model's parameters for one loop start at one ratio, measured for it alone: one band's curve, the
    other bands at vdd/2 only (what the controller's search reads), and the pump at the ratio's P only.
    Reading any other part raises, so that a consumer cannot use a curve that was not measured."""

    def check(self):
        points = [b for b, (v, _) in self.ring.items() if len(v) == 1]
        curves = [b for b, (v, _) in self.ring.items() if len(v) > 1]
        if sorted(self.ring) != list(range(8)) or not curves:
            raise ParamsError(f"{self.corner}: part parameters need the eight bands and a curve among them")
        for band in points:
            if abs(self.ring[band][0][0] - self.vdd / 2) > 1e-9:
                raise ParamsError(f"{self.corner}: band {band} is read at {self.ring[band][0][0]} V, not vdd/2")
        full = dict(self.ring)
        up, dn = dict(self.icp_up_a), dict(self.icp_dn_a)
        try:
            # Params' own checks, run on a view in which the measured curve and ratio stand for the rest
            self.ring = {b: self.ring[curves[0]] if b in points else c for b, c in full.items()}
            p_units = sorted(up)
            self.icp_up_a = {p: up.get(p, up[p_units[0]]) for p in (4, 5, 6)}
            self.icp_dn_a = {p: dn.get(p, dn[p_units[0]]) for p in (4, 5, 6)}
            super().check()
        finally:
            self.ring, self.icp_up_a, self.icp_dn_a = full, up, dn

    def measured(self, band):
        if len(self.ring[band][0]) == 1:
            raise ParamsError(f"{self.corner}: band {band} was read at vdd/2 only (the search)")

    def f_ring(self, band, vctrl):
        v, f = self.ring[band]
        if len(v) == 1:
            if abs(vctrl - v[0]) > 1e-9:
                raise ParamsError(f"{self.corner}: band {band} was read at {v[0]:.4f} V only, not {vctrl:.4f} V")
            return float(f[0])
        return super().f_ring(band, vctrl)

    def kvco(self, band, vctrl):
        self.measured(band)
        return super().kvco(band, vctrl)

    def vctrl_for(self, band, f_hz):
        self.measured(band)
        return super().vctrl_for(band, f_hz)

    def icp(self, p_units, vctrl):
        if p_units not in self.icp_up_a:
            raise ParamsError(f"{self.corner}: the pump was measured at P = {sorted(self.icp_up_a)} only, not {p_units}")
        return super().icp(p_units, vctrl)


def loop_parts(workdir, n, pkg=None, log=print, search_only=False):
    """What a loop bench at ratio n needs besides its band's curve, measured in folders under workdir: the
    eight bands at vdd/2 and the controller's search on them, the pump at P = n/4 with its comparators
    and preset, the detector's transfer and the filter (the search alone where search_only is set). A
    band that the search picks and CHECK rejects fails, as the controller would."""
    sys.path.insert(0, str(ROOT / "benches"))
    import measure
    from .loop import check_tol
    workdir = Path(workdir)
    vdd = float(env("SIGNOFF_VDD"))
    pkg = pkg or read_pkg()
    p_units = UNITS[n]
    vmid = vdd / 2
    points = [(band, vmid) for band in range(8)]
    gate = gate_node(Path(env("SIGNOFF_NETLIST")).read_text())
    jobs = {"search": (ring_points_deck(points, vdd, gate), 20)}
    if not search_only:
        jobs.update({"pump": (pump_parts_deck(p_units), 30), "pfd": (pfd_transfer_deck(), 40),
                     "filter": (FILTER_DECK, 10)})
    logs = run_decks(workdir, jobs)
    f_mid = parse_points(logs["search"], points)
    band, picks = measure.search_band([(b, v, f / 1e9) for (b, v), f in f_mid.items()], n, 1 / T_REF, vmid,
                                      pkg["SEARCH_COUNT_CYCLES"], pkg["PICK_COUNT_CYCLES"])
    if abs(picks[band] - pkg["PICK_COUNT_CYCLES"]) > check_tol(pkg, n):
        raise FitError(f"the search picks band {band} (pick counts {picks}), which CHECK rejects: CAL_FAIL")
    log(f"fit: the search at vdd/2 picks band {band} (pick counts {picks})")
    record = {"corner": env("SIGNOFF_CORNER"), "vdd": vdd, "n": n, "band": band, "picks": picks,
              "f_mid_hz": {b: f for (b, _), f in f_mid.items()}}
    if search_only:
        return record
    grid, up, dn, vlo, vhi, t_preset, t_preset_c2 = pump_parts(workdir / "pump", p_units, vdd)
    pfd_log = pfd_transfer_lines(workdir / "pfd")
    err, net = parse_pfd(pfd_log)
    reset = figure(pfd_log, "reset_ps") * 1e-12
    lf = filter_ac(workdir, run=False)
    record.update({"pump": (p_units, grid, up, dn), "vlo": vlo, "vhi": vhi, "t_preset": t_preset,
                   "t_preset_c2": t_preset_c2, "pfd": (err, net, reset), "filter": lf})
    return record


# the band's settled curve: one run, the ring started once under byp and then held at each vctrl level
RING_BYP_HOLD = 0.5e-6    # byp falls here, in this run and in the loop deck, once the ring's start kick has
                          # decayed through byp (0.33 us at ss_cold, 0.6 us at ss_hot)
GATE_CARRIED_MAX = 1e-3   # the gate's step carried past byp's release, as the loop deck allows
CURVE_FIRST_S = 0.6e-6    # the first level lasts to here, 0.1 us past byp's release
CURVE_LEVEL_S = 150e-9    # each later level is held this long
CURVE_READ_S = 20e-9      # and read over its last 20 ns
CURVE_SETTLED = 1e-3      # a level whose last 20 ns differ from the 20 ns before by more than this fails
CURVE_RAMP_S = 1e-9       # vctrl moves between levels in this time
CURVE_TAIL_S = 2e-9       # the run goes on this long after the last level, so that ck's edges cover it


def curve_levels(vdd):
    """vctrl levels of the settled curve: the ring deck's points from the control window's foot (0.45 V) up,
    and vdd/2 (the preset start); below 0.45 V the V-to-I is off and settles too slowly to read."""
    return sorted({round(v, 9) for v in ring_grid(vdd) if v >= 0.45 - 1e-9} | {round(vdd / 2, 9)})


def curve_times(levels):
    """(start, end) of each level: the first from t = 0, then CURVE_LEVEL_S each after a ramp of
    CURVE_RAMP_S; a level's step time is the middle of the ramp before it."""
    out, t = [], 0.0
    for k in range(len(levels)):
        end = CURVE_FIRST_S if k == 0 else t + CURVE_RAMP_S + CURVE_LEVEL_S
        out.append((t, end))
        t = end
    return out


def settled_curve_deck(band, levels, vdd, gate, f_mid):
    """The ring fed by pll_bias as in the ring deck, started once as the controller starts it (en and byp
    rise at 0.2 ns, byp falls at RING_BYP_HOLD) at the first level, then vctrl stepped up through the
    levels. Writes curve.raw (ck, the band-filter gate, vctrl). Its step gives 50 a cycle up to twice the
    band's frequency at vdd/2 (f_mid), within 7 .. 20 ps as in the ring deck."""
    times = curve_times(levels)
    t_max = min(max(1 / (100 * f_mid), 7e-12), 20e-12)
    pwl = [f"0 {levels[0]!r}"]
    for k in range(1, len(levels)):
        t = times[k][0]
        pwl += [f"{t:.6e} {levels[k - 1]!r}", f"{t + CURVE_RAMP_S:.6e} {levels[k]!r}"]
    bits = [((band >> i) & 1) * vdd for i in range(3)]
    head = RING_POINTS_HEAD
    head = head.replace("vbyp byps 0 pwl(0 0 0.2n 0 0.26n {vdd} 6n {vdd} 6.06n 0)",
                        f"vbyp byps 0 pwl(0 0 0.2n 0 0.26n {{vdd}} {RING_BYP_HOLD:.6e} {{vdd}} "
                        f"{RING_BYP_HOLD + 60e-12:.6e} 0)")
    head = head.replace("vvc vctrl 0 0.9", "vvc vctrl 0 pwl(" + " ".join(pwl) + ")")
    for i, bit in enumerate(bits):
        head = head.replace(f"vb{i} b{i}s 0 0", f"vb{i} b{i}s 0 {bit!r}")
    if "vvc vctrl 0 pwl(" not in head or f"{RING_BYP_HOLD:.6e}" not in head:
        raise FitError("the ring deck's head has changed: the settled curve's sources were not set")
    return "\n".join([head, ".control", f"save v(ck) v(xr.{gate}) v(vctrl)",
                      f"tran 7p {times[-1][1] + CURVE_TAIL_S:.6e} 0 {t_max:.4e}", "write curve.raw", ".endc",
                      ".end"]) + "\n"


def cycles_between(edges, t0, t1):
    """Ring cycles between t0 and t1 from its rising edges, the phase taken as linear inside a period."""
    edges = np.asarray(edges, float)
    if edges.size < 2 or not edges[0] <= t0 < t1 <= edges[-1]:
        raise FitError(f"the ring's edges do not cover {t0 * 1e9:.1f} .. {t1 * 1e9:.1f} ns")
    phase = np.interp([t0, t1], edges, np.arange(edges.size, dtype=float))
    return float(phase[1] - phase[0])


def settled_curve(t, ck, levels, vdd):
    """[(vctrl, f_hz)] of the levels, each read over its last CURVE_READ_S, and the lag (s) of the ring's
    frequency behind each step into a later level: the area between the level's final frequency and the
    ring's, over the step, from the step's middle to the level's end (a first-order lag of tau gives
    tau, a delay gives the delay). A level not settled to CURVE_SETTLED fails."""
    edges = rising_edges(t, ck, vdd / 2)
    times = curve_times(levels)
    if t[-1] < times[-1][1] + CURVE_TAIL_S - 1e-12:
        raise FitError(f"the settled curve's record ends at {t[-1] * 1e9:.1f} ns, before its last level")
    curve, lags = [], []
    for k, (v, (start, end)) in enumerate(zip(levels, times)):
        f = cycles_between(edges, end - CURVE_READ_S, end) / CURVE_READ_S
        before = cycles_between(edges, end - 2 * CURVE_READ_S, end - CURVE_READ_S) / CURVE_READ_S
        if abs(f / before - 1) > CURVE_SETTLED:
            raise FitError(f"vctrl {v:.3f} V: the ring is still moving at the level's end ({before / 1e9:.5f} then "
                           f"{f / 1e9:.5f} GHz)")
        if k > 0:
            step = start + CURVE_RAMP_S / 2
            change = f - curve[-1][1]
            if abs(change) < 1e-4 * f:
                raise FitError(f"vctrl {curve[-1][0]:.3f} -> {v:.3f} V moves the ring by {change / 1e6:.3f} MHz only")
            lags.append(((curve[-1][0] + v) / 2, (f * (end - step) - cycles_between(edges, step, end)) / change))
        curve.append((v, f))
    return curve, lags


def lag_at(lags, vctrl):
    """The ring's lag (s) at vctrl, from the steps' lags placed at their middles (held beyond the ends)."""
    if not lags:
        raise FitError("no step lag to read")
    v, tau = zip(*sorted(lags))
    return float(np.interp(vctrl, v, tau))


def band_curve(workdir, band, vdd, f_mid):
    """The band's settled curve [(vctrl, f_hz)] on curve_levels and the lags of its steps [(vctrl, s)]:
    one run of settled_curve_deck (f_mid: the band's frequency at vdd/2 from the search), read by
    settled_curve."""
    levels = curve_levels(vdd)
    gate = gate_node(Path(env("SIGNOFF_NETLIST")).read_text())
    run_bench("curve", settled_curve_deck(band, levels, vdd, gate, f_mid), Path(workdir), minutes=40)
    wave = read_raw(Path(workdir) / "curve" / "curve.raw")
    key = f"v(xr.{gate})"
    carried = float(np.interp(RING_BYP_HOLD + 10e-9, wave["time"], wave[key]) - wave[key][0])
    if abs(carried) > GATE_CARRIED_MAX:
        raise FitError(f"the settled curve's run carries the band-filter gate {carried * 1e3:+.3f} mV past byp's "
                       f"release (limit {GATE_CARRIED_MAX * 1e3:g} mV)")
    return settled_curve(wave["time"], wave["v(ck)"], levels, vdd)


def part_params(parts, curve, source, lag=0.0):
    """PartParams of loop_parts' record with the band's curve [(vctrl, f_hz)] (source: where the curve
    comes from, for the notes). The search's vdd/2 point joins the curve where it has no point there.
    lag: the ring's frequency lag behind vctrl (s), which the model's plant has no place for; it is
    added to R3 C3's time constant (R3 + lag / C3), the pole in front of the ring, as a first-order lag
    in series with it is at the loop's frequencies, where both are far shorter than a cycle of the
    loop's bandwidth."""
    band, vdd = parts["band"], parts["vdd"]
    points = sorted(curve)
    if all(abs(v - vdd / 2) > 1e-6 for v, _ in points):
        points = sorted(points + [(vdd / 2, parts["f_mid_hz"][band])])
    ring = {b: ([vdd / 2], [parts["f_mid_hz"][b]]) for b in range(8)}
    ring[band] = ([v for v, _ in points], [f for _, f in points])
    p_units, grid, up, dn = parts["pump"]
    err, net, reset = parts["pfd"]
    gain, offset = fit_transfer(err, net)
    lf = parts["filter"]
    notes = {"parts": f"one loop start at N = {parts['n']}: band {band}'s curve ({source}), the bands at vdd/2, "
                      f"the pump at P = {p_units}", "preset_c2_settle_s": parts["t_preset_c2"],
             "startup": "not measured in this fit: the ring is taken as settled",
             "f_div_max_source": "1.15 x the band's own top: the model's ring never passes its curve's end",
             "ring_lag_s": lag, "r3_filter_ohm": lf["r3"],
             "r3": "R3 + ring_lag_s / C3: the ring's own lag behind vctrl in the pole in front of it"}
    return PartParams(
        corner=parts["corner"], vdd=vdd, ring=ring, icp_vctrl_v=grid, icp_up_a={p_units: up},
        icp_dn_a={p_units: dn}, pfd_err_s=err, pfd_net_s=net, pfd_gain=gain, pfd_offset_s=offset,
        pfd_reset_s=reset,
        c1=lf["c1"], c2=lf["c2"], c3=lf["c3"], r2=lf["r2"], r3=lf["r3"] + lag / lf["c3"],
        f_div_max_hz=1.15 * max(ring[band][1]),
        t_bias_s=0.0, t_ring_settle_s=0.0, t_preset_s=parts["t_preset"],
        r_preset=fit_preset(lf["c1"], lf["c2"], lf["c3"], lf["r2"], lf["r3"], vdd, parts["t_preset"]),
        vlo_v=parts["vlo"], vhi_v=parts["vhi"], notes=notes)


def fit_loop(workdir, n, pkg=None, log=print):
    """(PartParams, loop_parts' record) for a loop start at ratio n: loop_parts, then the band's settled
    curve and the ring's lag at the lock point."""
    parts = loop_parts(workdir, n, pkg, log)
    curve, lags = band_curve(workdir, parts["band"], parts["vdd"], parts["f_mid_hz"][parts["band"]])
    bare = part_params(parts, curve, "settled")
    v_lock = bare.vctrl_for(parts["band"], n / T_REF)
    if v_lock is None:
        raise FitError(f"band {parts['band']}'s settled curve does not reach {n / T_REF / 1e9:.2f} GHz")
    lag = lag_at(lags, v_lock)
    return part_params(parts, curve, "the band's settled curve, read by this fit", lag), parts


# the ring's lag behind vctrl at a lock point, from AC runs of the stopped ring with its rail held
LAG_F_HZ = 100e3          # the V-to-I's delay is read here: its phase is then under 2 deg up to 60 ns
RAIL_F_HZ = 10e6          # the rail's capacitance is read here, above the band filter's slow coupling into it
                          # and below the rail's own pole (about 150 MHz)


def rail_subckt(netlist):
    """pll_ring of the cells' netlist as pll_ring_rail, with its rail vtop brought out as a last port."""
    ring = re.search(r"^\.subckt\s+pll_ring\s.*?^\.ends[^\n]*", netlist, re.M | re.S | re.I)
    if not ring:
        raise FitError("the cells' netlist has no pll_ring")
    text = ring.group(0)
    if not re.search(r"(?<![\w.])vtop(?![\w.])", text.split("\n", 1)[1], re.I):
        raise FitError("pll_ring has no net vtop")
    if re.search(r"^\.subckt\s+pll_ring\s[^\n]*\bvtop\b", text, re.I | re.M):
        raise FitError("pll_ring already has vtop among its ports")
    text = re.sub(r"^(\.subckt\s+)pll_ring(\s[^\n]*?)\s*$", r"\1pll_ring_rail\2 vtop", text, count=1, flags=re.M | re.I)
    return re.sub(r"^\.ends[^\n]*$", ".ends pll_ring_rail", text, flags=re.M | re.I)


def rail_levels(ring_log):
    """{band: (vctrl list, vtop list)} of the ring deck's edges lines (benches/ring_post.py's parser):
    the running ring's mean rail at each point."""
    sys.path.insert(0, str(ROOT / "benches"))
    import ring_post
    try:
        _, points = ring_post.parse(ring_log)
    except ring_post.RingDataError as error:
        raise FitError(f"the ring deck's log: {error}") from None
    out = {}
    for (band, vctrl), point in sorted(points.items()):
        out.setdefault(band, ([], []))
        out[band][0].append(vctrl)
        out[band][1].append(point["vtop_v"])
    for band, (v, vtop) in out.items():
        if len(v) < 3:
            raise FitError(f"band {band}: the rail is read at {len(v)} points only")
    return out


def rail_at(levels, band, vctrl):
    """(vtop V, dvtop/dvctrl) of the running ring at vctrl in the band, on a monotone cubic through the
    ring deck's points."""
    if band not in levels:
        raise FitError(f"band {band}: no rail level in the ring deck's log")
    curve = PchipInterpolator(*levels[band], extrapolate=False)
    v = min(max(vctrl, levels[band][0][0]), levels[band][0][-1])
    return float(curve(v)), float(curve.derivative()(v))


def lag_deck(points, vdd):
    """Two copies of the stopped ring (en low) with the rail held by a source at the running level, each
    fed by its own pll_bias: the first with 1 V of AC on vctrl, the second with 1 V of AC on the rail. At
    each point (band, vctrl, vtop), 'ac dec 1' from LAG_F_HZ to RAIL_F_HZ, written to lag_K.txt
    (frequency, then real and imaginary of each source's current i(vvt1), i(vvt2))."""
    lines = [f"vdda vdda 0 {vdd!r}", "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0", "ven en 0 0", "vbyp byp 0 0",
             f"vddb vddb 0 {vdd!r}"]
    for k, (ac_vctrl, ac_rail) in enumerate(((" ac 1", ""), ("", " ac 1")), 1):
        lines += [f"xbias{k} vddb 0 vddb vddb ib{k} vddb vddb pll_bias",
                  f"vvc{k} vctrl{k} 0 dc {vdd / 2!r}{ac_vctrl}", f"vvt{k} vt{k} 0 dc {vdd / 2!r}{ac_rail}",
                  f"xr{k} vdda 0 en vctrl{k} b0 b1 b2 ib{k} ck{k} ph1{k} ph2{k} byp vt{k} pll_ring_rail",
                  f"cck{k} ck{k} 0 15f"]
    lines += [".control"]
    for k, (band, vctrl, vtop) in enumerate(points):
        lines += [f"* point {k}: band {band}, vctrl {vctrl:.6f} V, rail {vtop:.6f} V"]
        lines += [f"alter vb{i} dc = {((band >> i) & 1) * vdd!r}" for i in range(3)]
        lines += [f"alter vvc{j} dc = {vctrl!r}" for j in (1, 2)]
        lines += [f"alter vvt{j} dc = {vtop!r}" for j in (1, 2)]
        lines += [f"ac dec 1 {LAG_F_HZ:g} {RAIL_F_HZ:g}", f"wrdata lag_{k}.txt i(vvt1) i(vvt2)", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def lag_from_ac(f, into_rail, rail_admittance, slope):
    """(lag s, V-to-I's delay s, rail's delay s, V-to-I's gain A/V, rail's capacitance F) from the AC data
    of lag_deck at one point: into_rail, the current into the held rail for 1 V on vctrl, read at f[0];
    rail_admittance, the rail's own admittance, read at f[-1]; slope, dvtop/dvctrl of the running ring
    there. The V-to-I's delay is its phase delay at f[0] (its group delay at DC while its phase is small).
    The running ring loads its rail with the conductance gain / slope, so the rail adds a pole of
    capacitance x slope / gain."""
    w = 2 * math.pi * np.asarray(f, float)
    h, y = complex(into_rail[0]), complex(rail_admittance[-1])
    if not h.real > 0:
        raise FitError(f"the V-to-I's gain is {h.real * 1e6:.2f} uA/V: vctrl must raise the rail's current")
    mirror = -h.imag / (w[0] * h.real)
    capacitance = y.imag / w[-1]
    if not mirror > 0 or not capacitance > 0:
        raise FitError(f"the V-to-I's delay ({mirror * 1e9:.3f} ns) and the rail's capacitance "
                       f"({capacitance * 1e15:.1f} fF) must be positive")
    if not slope > 0:
        raise FitError(f"the running rail falls with vctrl (slope {slope:.4f}): the ring deck's rail is not read")
    rail = capacitance * slope / h.real
    return mirror + rail, mirror, rail, h.real, capacitance


def ring_lags(workdir, points, vdd, ring_log):
    """{(band, vctrl): (lag s, V-to-I's delay s, rail's delay s)} at the given points, from one run of
    lag_deck on the signoff netlist's ring, each rail held at the ring deck's running level there."""
    levels = rail_levels(ring_log)
    rails = [rail_at(levels, band, vctrl) for band, vctrl in points]
    body = rail_subckt(Path(env("SIGNOFF_NETLIST")).read_text()) + "\n"
    body += lag_deck([(b, v, rail[0]) for (b, v), rail in zip(points, rails)], vdd)
    run_bench("lag", body, Path(workdir), minutes=10)
    out = {}
    for k, ((band, vctrl), (_, slope)) in enumerate(zip(points, rails)):
        data = np.loadtxt(Path(workdir) / "lag" / f"lag_{k}.txt", ndmin=2)
        if data.shape[1] != 6 or data.shape[0] < 2 or abs(data[0, 0] / LAG_F_HZ - 1) > 1e-6 \
                or abs(data[-1, 0] / RAIL_F_HZ - 1) > 1e-6:
            raise FitError(f"lag_{k}.txt: not 2 complex vectors (6 columns) from {LAG_F_HZ:g} to {RAIL_F_HZ:g} Hz")
        # ngspice's i(v) flows from the node into the source's positive end: the rail's admittance is its negative
        lag, mirror, rail, _, _ = lag_from_ac(data[:, 0], data[:, 1] + 1j * data[:, 2], -(data[:, 4] + 1j * data[:, 5]),
                                              slope)
        out[(band, vctrl)] = (lag, mirror, rail)
    return out


def lock_points(params):
    """[(band, vctrl)] of every band whose curve reaches 50 MHz x N, at each ratio."""
    out = []
    for n in sorted(RATIOS.values()):
        for band in range(8):
            v = params.vctrl_for(band, n / T_REF)
            if v is not None:
                out.append((band, v))
    return out


def fit_corner(workdir, pkg=None, log=print, startup=True, lags=False, lock_gain=False):
    """Params at the signoff run's corner, measured in folders under workdir (start-up decks left out
    when startup is False; with lags set, notes['ring_lag'] holds [band, vctrl, lag, V-to-I's delay, rail's
    delay] at every lock point, from ring_lags after the other decks; with lock_gain set, the lock gain
    deck runs too and fills pfd_lock_gain). The decks are independent and run side by side (run_decks);
    their figures are read after all have ended."""
    workdir = Path(workdir)
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    pkg = pkg or read_pkg()
    notes = {}
    # the time-outs allow for the decks sharing the cores with each other
    # the ring deck probes the band gate by its schematic name; Magic's flat extraction names it xbank_ngp
    ring_body = deck_body(ROOT / "benches/ring.sp")
    gate = gate_node(Path(env("SIGNOFF_NETLIST")).read_text())
    if "xr.xbank.ngp" not in ring_body:
        raise FitError("benches/ring.sp no longer probes the band gate as xr.xbank.ngp")
    ring_body = ring_body.replace("xr.xbank.ngp", f"xr.{gate}")
    jobs = {"ring": (ring_body, 40), "pump": (pump_parts_deck(), 45),
            "pfd": (pfd_transfer_deck(PFD_TENTHS), 40), "filter": (FILTER_DECK, 10)}
    if startup:
        for ramp in (False, True):
            jobs["ringstart_ramp" if ramp else "ringstart_step"] = (startup_deck(pkg, ramp)[0], 60)
    if lock_gain:
        jobs["lock_gain"] = (lock_gain_deck(), 40)
    logs = run_decks(workdir, jobs)
    ring_log = logs["ring"]
    ring = parse_ring(ring_log)
    f_top = figure(ring_log, "f_top_ghz") * 1e9
    grid, up, dn, vlo, vhi, t_preset, notes["preset_c2_settle_s"] = pump_window(workdir / "pump", vdd)
    pfd_log = pfd_transfer_lines(workdir / "pfd")
    err, net = parse_pfd(pfd_log)
    gain, offset = fit_transfer(err, net)
    lf = filter_ac(workdir, run=False)
    r_pre = fit_preset(lf["c1"], lf["c2"], lf["c3"], lf["r2"], lf["r3"], vdd, t_preset)
    if startup:
        starts = ring_startup(workdir, pkg, vdd, float(PchipInterpolator(*ring[4])(vdd / 2)), run=False)
        worst = max(starts, key=lambda k: starts[k][0])
        settle, t_rel, rel, _, _ = starts[worst]
        t_bias = max(v[3] for v in starts.values())
        notes.update({f"ring_settle_{k}_s": v[0] for k, v in starts.items()})
        notes.update({f"bias_settle_{k}_s": v[3] for k, v in starts.items()})
        notes.update({f"ring_tail_tau_{k}_s": v[4] for k, v in starts.items()})
    else:
        settle, t_rel, rel, t_bias = 0.0, [], [], 0.0
        notes["startup"] = "not measured in this fit (startup=False): the ring is taken as settled"
    notes["f_div_max_source"] = "1.15 x f_top: the divider_count row's tested range (R3)"
    lock = {}
    if lock_gain:
        lock, notes["lock_gain_lines"] = lock_gains(workdir / "lock_gain", grid, up, dn)
    params = Params(
        corner=corner, vdd=vdd, ring=ring, icp_vctrl_v=grid, icp_up_a=up, icp_dn_a=dn,
        pfd_err_s=err, pfd_net_s=net, pfd_gain=gain, pfd_offset_s=offset,
        pfd_reset_s=figure(pfd_log, "reset_ps") * 1e-12, c1=lf["c1"], c2=lf["c2"], c3=lf["c3"], r2=lf["r2"],
        r3=lf["r3"], f_div_max_hz=1.15 * f_top, t_bias_s=t_bias, t_ring_settle_s=settle, t_preset_s=t_preset,
        r_preset=r_pre, vlo_v=vlo, vhi_v=vhi,
        startup_t_s=list(map(float, t_rel)), startup_rel=list(map(float, rel)), pfd_lock_gain=lock, notes=notes)

    # the ring's lag at every lock point, once the curves give them
    if lags:
        found = ring_lags(workdir, lock_points(params), vdd, ring_log)
        params.notes["ring_lag"] = [[band, v, *lag] for (band, v), lag in sorted(found.items())]
    return params
