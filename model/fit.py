"""Fit the sampled model at one corner from the project's own block decks.

fit_corner(workdir) runs, inside a signoff run ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_CORNER,
$SIGNOFF_VDD), each in its own folder under workdir and nothing shared or cached:
  ring      benches/ring.sp       the eight tuning curves, pll_ring fed by pll_bias
  pump      benches/pump.sp       up and down currents over the window at P = 4, 5, 6; comparator
                                  thresholds; preset settling into pll_lf (figures by the bench's own
                                  post script, benches/pump_post.py, run on the deck's folder)
  pfd       benches/pfd.sp        the detector's static transfer and reset pulse: the deck's transfer
                                  runs only (its sign sweeps are the pfd bench's, not the model's),
                                  figures by the bench's own post script, benches/pfd_post.py
  filter    an AC deck of pll_lf  C1, C2, R2, C3, R3 at the corner (the kit's models at that corner)
  ringstart benches/ringstart.sp  the ring's frequency from bias_en, byp released at
                                  BYP_RELEASE_CYCLES, from a step and from a 10 us supply ramp
and returns Params. fit_corner(workdir, startup=False) leaves out the two start-up decks (the loop bench's
fit, which starts the loop after CLOSE and needs only the settled ring): the Params then carry no
start-up record and zero start-up times, which only cold_start reads. The parsers and the figures below are pure functions with known-answer tests
(tests/test_model_fit.py); a missing or unparsed line is an error.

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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

from .params import T_REF, Params
from .pkg import read_pkg

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SETTLE_TOL = 0.01        # the ring has settled when its frequency stays within 1 % of its final value
FINAL_SPAN = 0.5e-6      # the start-up record's last 0.5 us must lie within SETTLE_TOL
BIN = 50e-9              # the start-up record's frequency is read in 50 ns bins
TAU_MAX = 10e-6          # a start-up tail slower than this is no filter's settling: refused
START_TMAX = "100p"      # the step start-up deck's largest time step: the ring's edges still get the error
                         # control's own short steps; against 20 ps the ring's frequency reads 0.1-0.2 %
                         # lower and the deck runs in half the time (docs/failures/model-startup-deck-cost.md)
RAMP_TMAX = "2n"         # the ramp deck's: the ring is stopped through the 10 us ramp, and once it runs the
                         # error control sets its step (against 100 ps, model bench at ss_hot and ss_cold:
                         # every figure the same but bias_settle_ramp_us 4.000 -> 4.001, the deck 370 s
                         # against 453 s at ss_hot; docs/failures/ci-run-past-two-hours.md)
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
        try:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out, stderr=out_err,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise FitError(f"{name}: ngspice ran past {minutes} minutes") from None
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


def parse_pump(log):
    """(vctrl grid, {P: up A}, {P: down A}) of the pump bench's 'cur' lines (its post script's output)."""
    rows = data_lines(log, "cur", {"p": int, "vctrl": float, "up_ua": float, "dn_ua": float})
    table = {}
    for r in rows:
        table.setdefault(r["p"], []).append((r["vctrl"], r["up_ua"] * 1e-6, r["dn_ua"] * 1e-6))
    if sorted(table) != [4, 5, 6]:
        raise FitError(f"pump curves for P = {sorted(table)}, not 4, 5, 6")
    grids = set()
    for key in table:
        table[key].sort()
        grids.add(tuple(round(v, 6) for v, _, _ in table[key]))
    if len(grids) != 1:
        raise FitError("the pump's curves are on different vctrl grids")
    grid = list(grids.pop())
    if len(set(grid)) != len(grid):
        raise FitError("the pump's curve repeats a vctrl point")
    up = {p: [u for _, u, _ in table[p]] for p in (4, 5, 6)}
    dn = {p: [d for _, _, d in table[p]] for p in (4, 5, 6)}
    return grid, up, dn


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


def pfd_transfer_deck():
    """The detector deck with its transfer runs only: the blocks from '* ---------- frequency offsets'
    up to '* ---------- transfer' (the sign sweeps) are left out."""
    body = deck_body(ROOT / "benches/pfd.sp")
    start = body.find("* ---------- frequency offsets")
    end = body.find("* ---------- transfer")
    if start < 0 or end < 0 or end < start:
        raise FitError("benches/pfd.sp lacks its '* ---------- frequency offsets' or '* ---------- transfer' block")
    return body[:start] + body[end:]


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
    stop = t0 + tbyp + 1.5e-6
    for pattern, line in ((r"^\.param ramp = .*$", f".param ramp = {int(ramp)}"),
                          (r"^\.param tbyp = .*$", f".param tbyp = {tbyp:.6e}"),
                          (r"^tran .*$", f"tran 20p {stop:.6e} 0 {RAMP_TMAX if ramp else START_TMAX}")):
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


def fit_corner(workdir, pkg=None, log=print, startup=True):
    """Params at the signoff run's corner, measured in folders under workdir (start-up decks left out
    when startup is False). The decks are independent and run side by side (run_decks); their
    figures are read after all have ended."""
    workdir = Path(workdir)
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    pkg = pkg or read_pkg()
    notes = {}
    # the time-outs allow for the decks sharing the cores with each other
    jobs = {"ring": (deck_body(ROOT / "benches/ring.sp"), 40), "pump": (deck_body(ROOT / "benches/pump.sp"), 45),
            "pfd": (pfd_transfer_deck(), 40), "filter": (FILTER_DECK, 10)}
    if startup:
        for ramp in (False, True):
            jobs["ringstart_ramp" if ramp else "ringstart_step"] = (startup_deck(pkg, ramp)[0], 60)
    logs = run_decks(workdir, jobs)
    ring_log = logs["ring"]
    ring = parse_ring(ring_log)
    f_top = figure(ring_log, "f_top_ghz") * 1e9
    pump_log = run_post("pump_post.py", workdir / "pump", vdd)
    grid, up, dn = parse_pump(pump_log)
    pfd_log = pfd_transfer_lines(workdir / "pfd")
    err, net = parse_pfd(pfd_log)
    gain, offset = fit_transfer(err, net)
    lf = filter_ac(workdir, run=False)
    t_preset = figure(pump_log, "preset_settle_ns") * 1e-9
    notes["preset_c2_settle_s"] = figure(pump_log, "preset_c2_settle_ns") * 1e-9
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
    params = Params(
        corner=corner, vdd=vdd, ring=ring, icp_vctrl_v=grid, icp_up_a=up, icp_dn_a=dn,
        pfd_err_s=err, pfd_net_s=net, pfd_gain=gain, pfd_offset_s=offset,
        pfd_reset_s=figure(pfd_log, "reset_ps") * 1e-12, c1=lf["c1"], c2=lf["c2"], c3=lf["c3"], r2=lf["r2"],
        r3=lf["r3"], f_div_max_hz=1.15 * f_top, t_bias_s=t_bias, t_ring_settle_s=settle, t_preset_s=t_preset,
        r_preset=r_pre, vlo_v=figure(pump_log, "vlo_threshold_v"), vhi_v=figure(pump_log, "vhi_threshold_v"),
        startup_t_s=list(map(float, t_rel)), startup_rel=list(map(float, rel)), notes=notes)
    return params
