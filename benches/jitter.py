#!/usr/bin/env python3
"""jampll jitter bench: integrated jitter at 1.2 GHz (N = 24), 10 kHz to 25 MHz, at one corner.

The figure is an ESTIMATE FROM SIMULATED SENSITIVITIES AND DEVICE NOISE. ngspice has no periodic
noise analysis and its devices are silent in transient, so no transient here carries random noise and
no jitter of a noiseless run is given as random jitter. The estimate is built from four kinds of run:

1. Sensitivity (impulse sensitivity function, ISF). The ring (pll_ring fed by pll_bias, in the band
   that the controller's search picks at this corner from the eight bands at vdd/2, as in the loop
   bench, at the vctrl of its 1.2 GHz point, found by a short secant search of transients from vdd/2;
   each transient starts the ring under byp, as the controller does) runs a transient with KICKS_PER_NODE small charge kicks on each ring node and on
   the ring's supply rail (trapezoid current pulses: KICK_RISE_S up, KICK_FLAT_S flat, KICK_RISE_S down, far shorter than a
   stage delay),
   each at another phase of the cycle, several cycles apart. The shift of ck's rising edges after
   each kick, against the unkicked ring's edges, gives the phase shift per charge h(theta) = dphi/dq
   (rad/C); Gamma(theta) = q_max h(theta). Three transients with the same breakpoints kick with +q,
   -q and +2q: +q and -q give h (their odd part), and +2q checks that the kicks stay linear. The
   unkicked edges are read from the three at zero charge (each edge quadratic in the charge), so no
   fourth, unkicked transient is run.
2. Device noise (.noise at the cycle's bias points). At NOISE_PHASES phases of the unkicked ring's
   cycle (the +q run before its first kick) the ring nodes and the rail are held by voltage sources at
   their values; .noise gives each device's current noise into each held node (a CCVS reads the
   source's current), device by device, flicker and thermal apart. Each device's noise is weighted by
   the ISF of the node(s) it drives:
       baseband (flicker and thermal near dc):  <sum_m s_m h_m(theta) sqrt(S_dm(f, theta))>^2
       thermal folded from the harmonics:       <(sum_m s_m h_m sqrt(S_dm,white))^2>
   S_phi,open(f) = (both) / (2 pi f)^2, where s_m = -1 for the rail end of a device whose drain and
   source are both held (its noise leaves one node and enters the other). This covers the ring's own
   devices and the starving current (band bank, V-to-I, starving mirror, and pll_bias feeding it), which
   reach the frequency through the rail's sensitivity h_rail, i.e. the measured df/dI.
3. The pump (pll_cp fed by pll_bias, N = 24) at vctrl of the lock point: its output current noise with
   up and down both on (the detector's reset pulse, length from the model's detector fit) and both off,
   averaged over the reference cycle (duty d: flicker d^2, white d); referred to the detector's input
   through the loop's Icp and shaped by N G/(1+G).
4. The filter (pll_lf): .noise of v(vco) with the pump's node left open (a noiseless 100 Mohm holds
   its dc), R2's and R3's noise, through Kvco (measured here) and 1/(1+G).
The reference path (100 ohm source and the detector's input), the detector, the divider and the
output path are a stated estimate (kT/C edge noise of EDGE_GATES gate transitions, see edge_sigma_s);
the reference's own phase noise (a crystal outside this IP) is EXCLUDED.
The loop's gain G(f) is the sampled model's (model.loop.loop_gain, with its unity-gain frequency and
phase margin from model.loop.open_loop) at the 1.2 GHz lock point, fitted by this bench in its own folder
at this corner to what the loop gain reads (fit_parts: model.fit.loop_parts' search at vdd/2, then the
fit's own decks for the pump at P = 6, the detector, its transfer cut to +-0.9 periods, and the filter;
the band's curve from this bench's own lock search). The output
phase noise S_phi(f) (rad^2/Hz, one-sided; L(f) = S_phi/2) is integrated from 10 kHz to 25 MHz:
sigma_t = sqrt(int S_phi df) / (2 pi f0).

pll_ring is read by CONNECTIVITY, so that the bench gives the same estimate on the hierarchical schematic
and on the flat netlist of the extracted layout (one subcircuit, devices renumbered X0 .., an m = N group
as N devices, wiring capacitors Cw..; signoff's $SIGNOFF_NETLIST once pll_ring has a layout): its devices
are flattened with their nets (Ring); a ring device has a terminal on a ring node or a drain/source net
shared with such a device, the rest of pll_ring (the rail's sources, what feeds them, the restorers' later
stages, the en logic) is the starving side; the probe copy exposes the ring nodes and the rail as ports of
either form; each noise name is matched to its device by the longest instance path.

Assumptions, beyond those above: the supplies are noiseless; the deck's 100 ohm drivers of the band bits,
en and byp (the controller's outputs) are left out; all offsets (10 kHz .. 25 MHz) are far below f0, so
each device's noise at the offset is up-converted by the ISF's dc term (flicker and thermal alike) and its
thermal noise near the harmonics by the rest of the ISF; a rail kick is read 2.5 cycles after it, by when
the rail has settled (the bench prints the spread of the shift inside each reading window); the pump's
noise between the reset pulses (both switches steered away) counts for the rest of the cycle.

Prints rms_ps (the row's figure), each source's own ps and share_<source>_pct of the variance, the ISF
figures, the starving current's S_I/I^2 and the run's wall time; writes spectra.txt (input of
`jitter.py plot`, which draws doc/plots/phase_noise_by_source_<corner>.png).

    jitter.py run                          under signoff (command bench `jitter`)
    jitter.py plot RUN_DIR OUT.png "caption"
Every simulation that fails and every figure that cannot be formed ends the run with exit 1.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import pll  # noqa: E402  (netlist and env helpers of the loop bench)
from model.fit import (GATE_STEP_MAX, FitError, figure, filter_ac, gate_node, loop_parts, ngspice,  # noqa: E402
                       parse_pfd, part_params, pfd_transfer_deck, pfd_transfer_lines, pump_parts,
                       pump_parts_deck, run_decks)
from model.params import T_REF, UNITS  # noqa: E402
from model.pkg import read_pkg  # noqa: E402

BenchError = pll.BenchError

F0 = 1.2e9                    # output frequency of the row
N_RATIO = 24
F_REF = 50e6
F_LO, F_HI = 1e4, 25e6        # integration band of the row
BOLTZMANN = 1.380649e-23

# the ring's nodes as pll_ring names them (three stages) and its starved supply rail
RING_NODES = ("x0", "x1", "x2")
RAIL = "vtop"
SUPPLY_PORT = "vdda"

KICKS_PER_NODE = 12           # kicks on each ring node and on the rail: 48 in one transient
KICK_SPACING_CYCLES = 7       # whole cycles between kicks (plus a phase step), so each settles
SETTLE_CYCLES = 2.5           # edges read from this long after a kick
KICK_Q_C = 0.4e-15            # charge of one kick (about 2 % of a ring node's q_max)
KICK_RISE_S = 2e-12           # trapezoid: 2 ps rise, 3 ps flat, 2 ps fall (area 5 ps x peak)
KICK_FLAT_S = 3e-12
STEPS_PER_CYCLE = 200         # trap, 200 steps a cycle for jitter
LINEARITY_MAX_PCT = 20.0      # +2q against +q: largest departure of h as a share of max |h|
KICK_RUNS = (("p", 1.0), ("m", -1.0), ("p2", 2.0))   # each kick transient and its charge in units of KICK_Q_C

NOISE_PHASES = 24             # bias points over the cycle for .noise
NOISE_DEC = 10                # .noise points a decade, 10 kHz .. 100 MHz

# stated edge-noise estimate (reference input, detector, divider, ck restorer, gate, buffer)
EDGE_NODE_C = 3e-15           # a gate's output node
EDGE_SLEW = 0.6 * 1.8 / 50e-12  # 20-80 % of the rail in 50 ps
REF_INPUT_C = 5e-15           # the detector's ref input (two gates and wire) behind the 100 ohm source
REF_SLEW = 0.6 * 1.8 / 60e-12   # the reference's 100 ps 0-100 % edge, 20-80 %
EDGE_GATES_LOOP = 4 + 12 + 3  # detector path, divider (TSPC /2, two 2/3 cells, TFF), ck restorer
EDGE_GATES_OUT = 2 + 4        # clock gate and buffer chain after the loop (1.2 GHz edges)

GROUPS = ("ring", "starve", "bias", "pump", "filter", "edges")
GROUP_TEXT = {
    "ring": "ring stages and restorers (pll_ring), ISF-weighted",
    "starve": "band bank, keep-alive, V-to-I and starving mirror (pll_ring)",
    "bias": "pll_bias current into the ring",
    "pump": "pump and its bias (pll_cp, pll_bias), in band",
    "filter": "filter resistors R2, R3 (pll_lf)",
    "edges": "reference input, detector, divider, output path (stated kT/C estimate)",
}


class JitterError(RuntimeError):
    """An input that cannot give the asked figure."""


# ============================================================== measurement code (tested)
def integrate_rms_s(f, s_phi, f0=F0, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of a one-sided phase-noise density s_phi (rad^2/Hz) on the grid f (Hz, rising),
    integrated from f_lo to f_hi: sqrt(int S_phi df) / (2 pi f0) (= sqrt(2 int L df) / (2 pi f0)).
    Between grid points S_phi is a power law (straight in log-log), so a 1/f^2 slope integrates exactly;
    a zero segment integrates as zero. f_lo and f_hi must lie inside the grid."""
    f, s = np.asarray(f, float), np.asarray(s_phi, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise JitterError("integrate_rms_s needs two equal 1-d arrays of at least two points")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise JitterError("phase-noise density has a negative or non-finite value")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise JitterError("frequency grid is not positive and rising")
    if not (f[0] <= f_lo * (1 + 1e-9) and f_hi <= f[-1] * (1 + 1e-9) and f_lo < f_hi):
        raise JitterError(f"integration band {f_lo:g} .. {f_hi:g} Hz lies outside the grid {f[0]:g} .. {f[-1]:g} Hz")
    # cut the grid to the band (log-log interpolation at the ends)
    ends = loglog_interp(np.array([f_lo, f_hi]), f, s)
    inside = (f > f_lo) & (f < f_hi)
    fg = np.r_[f_lo, f[inside], f_hi]
    sg = np.r_[ends[0], s[inside], ends[1]]
    total = 0.0
    for (fa, fb), (sa, sb) in zip(zip(fg[:-1], fg[1:]), zip(sg[:-1], sg[1:])):
        if sa <= 0 or sb <= 0:
            total += 0.5 * (sa + sb) * (fb - fa)
            continue
        k = math.log(sb / sa) / math.log(fb / fa)
        if abs(k + 1) < 1e-9:
            total += sa * fa * math.log(fb / fa)
        else:
            total += sa * fa / (k + 1) * ((fb / fa) ** (k + 1) - 1)
    return math.sqrt(total) / (2 * math.pi * f0)


def loglog_interp(x, xp, fp):
    """Interpolation straight in log-log (zeros kept as zeros by linear interpolation)."""
    xp, fp = np.asarray(xp, float), np.asarray(fp, float)
    x = np.asarray(x, float)
    if np.all(fp > 0):
        return np.exp(np.interp(np.log(x), np.log(xp), np.log(fp)))
    return np.interp(x, xp, fp)


def kick_phase_shifts(ref_edges, run_edges, kick_times, period, settle_cycles=SETTLE_CYCLES):
    """Phase shift (rad) that each kick leaves on ck, from the rising edges of a kicked run against the
    unkicked ring's (same edges, paired in order). An edge that comes earlier is a phase advance
    (positive). Each kick's shift is the mean edge displacement over the window from settle_cycles after
    it to just before the next kick, less that of the window before it. Returns (shifts, largest
    spread of the displacement inside a window, in rad: a settling check)."""
    ref_edges, run_edges = np.asarray(ref_edges, float), np.asarray(run_edges, float)
    kick_times = np.asarray(kick_times, float)
    if ref_edges.size < 4 or run_edges.size < 4:
        raise JitterError("fewer than four ck edges in a kick run")
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise JitterError("kick times missing or not rising")
    if ref_edges.size != run_edges.size:
        raise JitterError(f"the kicked run has {run_edges.size} ck edges, the reference {ref_edges.size}")
    shift = run_edges - ref_edges
    if np.any(np.abs(shift) > period / 4):
        raise JitterError("a kicked edge lies more than a quarter period from its reference edge")

    def window(t0, t1):
        sel = (ref_edges > t0) & (ref_edges < t1)
        if not np.any(sel):
            raise JitterError(f"no ck edge between {t0:.4e} and {t1:.4e} s to read a kick's shift")
        return shift[sel]

    before = window(kick_times[0] - 4 * period, kick_times[0] - 0.3 * period)
    levels = [before.mean()]
    spread = float(np.ptp(before))
    ends = list(kick_times[1:]) + [ref_edges[-1] + 0.5 * period]
    for t, t_next in zip(kick_times, ends):
        w = window(t + settle_cycles * period, t_next - 0.3 * period)
        levels.append(w.mean())
        spread = max(spread, float(np.ptp(w)))
    dt = np.diff(np.array(levels))
    return -2 * math.pi * dt / period, 2 * math.pi * spread / period


def kick_phases(ref_edges, kick_times):
    """Phase (rad, 0 .. 2 pi) of each kick in the reference run's cycle, from the ck rising edge before
    it and the one after."""
    ref_edges = np.asarray(ref_edges, float)
    out = []
    for t in np.asarray(kick_times, float):
        k = np.searchsorted(ref_edges, t) - 1
        if k < 0 or k + 1 >= ref_edges.size:
            raise JitterError(f"kick at {t:.4e} s lies outside the reference run's ck edges")
        out.append(2 * math.pi * (t - ref_edges[k]) / (ref_edges[k + 1] - ref_edges[k]))
    return np.array(out)


def run_sensitivity(ref_edges, run_edges, kick_times, signs, charge, period):
    """One kicked run's sensitivity: (phase of each kick in THIS run's own cycle (rad), h = dphi/dq
    (rad/C), settling spread). Each kick's phase is read from the run's own edges, since the run's
    earlier kicks have moved its phase against the reference run's."""
    signs = np.asarray(signs, float)
    if charge == 0 or signs.shape != np.asarray(kick_times).shape or np.any(np.abs(signs) != 1):
        raise JitterError("kick signs must be +-1, one a kick, and the charge non-zero")
    dphi, spread = kick_phase_shifts(ref_edges, run_edges, kick_times, period)
    return kick_phases(run_edges, kick_times), dphi / (signs * charge), spread


def node_isf(theta_ref, plus, minus, double):
    """A node's h at the reference phases theta_ref from its runs at +q, -q and +2q, each (theta, h) at
    its own phases: h is the mean of the +q and -q runs (their odd part: even terms cancel);
    also the largest departure of +2q from +q as a share of max |h| (linearity, %)."""
    hp = periodic_interp(theta_ref, *plus)
    hm = periodic_interp(theta_ref, *minus)
    h2 = periodic_interp(theta_ref, *double)
    h = 0.5 * (hp + hm)
    peak = np.max(np.abs(h))
    if not peak > 0:
        raise JitterError("the kicks moved no edge")
    return h, 100 * float(np.max(np.abs(h2 - hp))) / peak


def unkicked_edges(plus, minus, double):
    """ck's rising edges of the ring without kicks, from the runs at +q, -q and +2q (edges paired in
    order): each edge's time is taken as quadratic in the kicks' charge, and read at zero charge,
    e(+q) + (e(-q) - e(+2q)) / 3. The odd part e(+q) - e(-q) is the runs' own, so h does not depend on
    the quadratic; the +2q run's departure from it is what node_isf checks."""
    plus, minus, double = (np.asarray(e, float) for e in (plus, minus, double))
    if plus.ndim != 1 or plus.size < 4:
        raise JitterError("fewer than four ck edges in a kick run")
    if minus.shape != plus.shape or double.shape != plus.shape:
        raise JitterError(f"the kick runs have {plus.size}, {minus.size} and {double.size} ck edges")
    return plus + (minus - double) / 3


def periodic_interp(theta, theta_p, values):
    """Linear interpolation of a function of phase (period 2 pi) known at theta_p (any order)."""
    theta_p, values = np.asarray(theta_p, float) % (2 * math.pi), np.asarray(values, float)
    order = np.argsort(theta_p)
    tp, vp = theta_p[order], values[order]
    tp = np.r_[tp[-1] - 2 * math.pi, tp, tp[0] + 2 * math.pi]
    vp = np.r_[vp[-1], vp, vp[0]]
    return np.interp(np.asarray(theta, float) % (2 * math.pi), tp, vp)


def gamma_stats(theta_p, gamma, points=720):
    """(rms, dc) of a periodic ISF known at theta_p, over a uniform grid of its interpolant."""
    grid = np.linspace(0, 2 * math.pi, points, endpoint=False)
    g = periodic_interp(grid, theta_p, gamma)
    return float(np.sqrt(np.mean(g ** 2))), float(np.mean(g))


def device_phase_psd(f, h, s_total, s_flicker, sign):
    """One device's open-loop phase noise (rad^2/Hz) from its cyclostationary noise.

    h[m]: sensitivity (rad/C) of held node m at each of J bias-point phases (uniform over the cycle);
    s_total[m], s_flicker[m]: its current noise density into node m (A^2/Hz), arrays J x F;
    sign[m]: +1 or -1 (opposite for the two ends of a device whose drain and source are both held).
        flicker: (mean over the cycle of sum_m sign h sqrt(S_fl))^2   (slow noise, up-converted by dc)
        white:   mean over the cycle of (sum_m sign h sqrt(S_white))^2 (dc and every harmonic)
    S_phi = (flicker + white) / (2 pi f)^2."""
    f = np.asarray(f, float)
    if not h:
        raise JitterError("a device with no held node")
    amp_fl = 0.0
    amp_w = 0.0
    for m in h:
        hm = np.asarray(h[m], float)[:, None]
        st, sf = np.asarray(s_total[m], float), np.asarray(s_flicker[m], float)
        if st.shape != sf.shape or st.shape != (hm.shape[0], f.size):
            raise JitterError(f"noise arrays of node {m} do not match the phases and frequencies")
        sw = np.clip(st - sf, 0, None)
        amp_fl = amp_fl + sign[m] * hm * np.sqrt(np.clip(sf, 0, None))
        amp_w = amp_w + sign[m] * hm * np.sqrt(sw)
    flicker = np.mean(amp_fl, axis=0) ** 2
    white = np.mean(amp_w ** 2, axis=0)
    return (flicker + white) / (2 * math.pi * f) ** 2


def shaped(s_open, gain, kind):
    """Output phase noise from an open-loop density: kind 'vco' (the ring's own, its bias, the filter:
    |1/(1+G)|^2) or 'ref' (referred to the detector's input and multiplied by N already outside:
    |G/(1+G)|^2)."""
    gain = np.asarray(gain, complex)
    s_open = np.asarray(s_open, float)
    if gain.shape != s_open.shape:
        raise JitterError("loop gain and density on different grids")
    if kind == "vco":
        return s_open * np.abs(1 / (1 + gain)) ** 2
    if kind == "ref":
        return s_open * np.abs(gain / (1 + gain)) ** 2
    raise JitterError(f"unknown shaping {kind!r}")


def output_spectra(f, gain, open_ring, s_cp, icp, s_vco, kvco, sigma_loop, sigma_out, n=N_RATIO,
                   f_ref=F_REF, f0=F0):
    """Each source's phase noise at the output (rad^2/Hz, one-sided), keyed by GROUPS:
        ring, starve, bias: the ring's open-loop densities (open_ring), times |1/(1+G)|^2;
        pump:   its time-averaged output current noise s_cp (A^2/Hz) referred to the detector's input
                through Icp (a phase error theta gives a mean current Icp theta / 2 pi), times N^2 |G/(1+G)|^2;
        filter: the voltage noise s_vco (V^2/Hz) at the ring's control node through Kvco (Hz/V):
                Kvco^2 s_vco / f^2, times |1/(1+G)|^2;
        edges:  white edge jitter sigma_loop at the reference rate (times N^2 |G/(1+G)|^2) and sigma_out
                at the output rate (not shaped)."""
    f = np.asarray(f, float)
    if not icp > 0 or not kvco > 0:
        raise JitterError("Icp and Kvco must be positive")
    for name, arr in [("pump", s_cp), ("filter", s_vco)] + [(g, open_ring.get(g)) for g in ("ring", "starve", "bias")]:
        if arr is None or np.shape(arr) != f.shape or not np.all(np.isfinite(arr)):
            raise JitterError(f"the {name} density is missing, non-finite or on another grid")
    s_pump_in = (2 * math.pi / icp) ** 2 * np.asarray(s_cp, float) * n ** 2
    s_filter_open = kvco ** 2 * np.asarray(s_vco, float) / f ** 2
    s_edges = (n ** 2 * white_edge_psd(sigma_loop, f_ref) * shaped(np.ones_like(f), gain, "ref")
               + white_edge_psd(sigma_out, f0) * np.ones_like(f))
    return {
        "ring": shaped(open_ring["ring"], gain, "vco"),
        "starve": shaped(open_ring["starve"], gain, "vco"),
        "bias": shaped(open_ring["bias"], gain, "vco"),
        "pump": shaped(s_pump_in, gain, "ref"),
        "filter": shaped(s_filter_open, gain, "vco"),
        "edges": s_edges,
    }


def totals(f, out, groups=GROUPS):
    """(each source's rms in s, its share of the variance in %, the summed density, the total rms in s)
    of the output spectra; the sources' rms must add (in quadrature) to the total's within 2 %."""
    missing = [g for g in groups if g not in out]
    if missing:
        raise JitterError(f"no output spectrum for {missing}")
    rms = {g: integrate_rms_s(f, out[g]) for g in groups}
    shares, together = shares_pct(rms)
    total_psd = sum(np.asarray(out[g], float) for g in groups)
    total = integrate_rms_s(f, total_psd)
    if abs(total - together) > 0.02 * total:
        raise JitterError(f"the sources' rms ({together * 1e12:.3f} ps together) do not add up to the total "
                          f"({total * 1e12:.3f} ps) within 2 %")
    return rms, shares, total_psd, total


def white_edge_psd(sigma_s, f_edges):
    """One-sided phase-noise density (rad^2/Hz, flat from 0 to f_edges/2) of white edge jitter sigma_s
    on a clock of f_edges: S = (2 pi f_edges sigma)^2 / (f_edges / 2)."""
    if sigma_s < 0 or f_edges <= 0:
        raise JitterError("edge jitter and frequency must be positive")
    return (2 * math.pi * f_edges * sigma_s) ** 2 / (f_edges / 2)


def edge_sigma_s(temp_c, gates, node_c=EDGE_NODE_C, slew=EDGE_SLEW):
    """Stated estimate of a chain's white edge jitter: each gate's output carries kT/C of noise from its
    pull-up and pull-down (2 kT/C), read through its slew: sigma = sqrt(gates * 2 kT/C) / slew."""
    kt = BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(gates * 2 * kt / node_c) / slew


def pump_average(s_total, s_flicker, duty, on):
    """Time-averaged pump noise (A^2/Hz) from a state that lasts a share `duty` of the reference cycle
    (on: up and down both on) or the rest (off). Slow (flicker) noise gated by a duty d keeps d^2 of its
    density at baseband, white noise keeps d."""
    if not 0 < duty < 1:
        raise JitterError(f"pump duty {duty} is not between 0 and 1")
    s_total, s_flicker = np.asarray(s_total, float), np.asarray(s_flicker, float)
    if on:
        return duty ** 2 * s_flicker + duty * np.clip(s_total - s_flicker, 0, None)
    return (1 - duty) * s_total


def shares_pct(group_rms_s):
    """Each source's share (%) of the total variance; the total rms."""
    if not group_rms_s:
        raise JitterError("no source")
    var = {k: v ** 2 for k, v in group_rms_s.items()}
    total = sum(var.values())
    if not total > 0:
        raise JitterError("every source integrates to zero")
    return {k: 100 * v / total for k, v in var.items()}, math.sqrt(total)


def dominant(group_rms_s):
    """The source with the largest rms (the first such name on a tie)."""
    if not group_rms_s:
        raise JitterError("no source")
    return max(group_rms_s, key=lambda k: group_rms_s[k])


# ---------------------------------------------------------------- noise raw files
MOS_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def noise_contributions(vectors):
    """{device: (total density^2, flicker density^2)} (output units^2/Hz) from an ngspice noise1 plot's
    vectors (read_raw of its raw file): 'onoise.DEV' and 'onoise.DEV.1overf' (MOS), 'onoise_DEV' and
    'onoise_DEV_1overf' (resistors). Fails on a plot with no frequency or no device."""
    if "frequency" not in vectors:
        raise JitterError("noise file has no frequency vector")
    if "onoise_spectrum" not in vectors:
        raise JitterError("noise file has no onoise_spectrum (not a noise1 plot)")
    total, flick = {}, {}
    for name, v in vectors.items():
        if name.startswith("onoise."):
            rest = name[len("onoise."):]
            head, _, tail = rest.rpartition(".")
            if tail in MOS_PARTS and head:
                if tail == "1overf":
                    flick[head] = np.asarray(v) ** 2
            else:
                total[rest] = np.asarray(v) ** 2
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            rest = name[len("onoise_"):]
            if rest.endswith("_1overf"):
                flick[rest[: -len("_1overf")]] = np.asarray(v) ** 2
            elif not rest.endswith("_thermal"):
                total[rest] = np.asarray(v) ** 2
    if not total:
        raise JitterError("noise file names no device contribution")
    f = np.asarray(vectors["frequency"], float)
    out = {}
    for dev, s in total.items():
        if s.shape != f.shape:
            raise JitterError(f"noise of {dev} has another length than the frequency vector")
        out[dev] = (s, flick.get(dev, np.zeros_like(s)))
    return f, out


# ---------------------------------------------------------------- pll_ring's devices by connectivity
# The ring is read as a list of kit devices with the nets on their terminals, whether pll_ring is the
# hierarchical schematic (a bank subcircuit, groups of m units) or the flat netlist of its extracted layout
# (one subcircuit, devices renumbered X0, X1 ..., a group of m units as m devices, wiring capacitors).
# Every grouping below is made from those nets, never from an instance's name.
class Element:
    """One device of pll_ring, flattened: its instance path below pll_ring ('xp0', 'xbank.xmka', 'x12'),
    its kind ('mos', 'res', 'cap', 'diode'), its model and its nets in pll_ring's own namespace (an inner
    net n of a sub-instance xbank is 'xbank_n', as an extraction names it)."""

    __slots__ = ("path", "kind", "model", "nodes")

    def __init__(self, path, kind, model, nodes):
        self.path, self.kind, self.model, self.nodes = path, kind, model, tuple(nodes)

    @property
    def terminals(self):
        """Nets that the device's noise or load reaches directly: d, g, s of a MOS (not its bulk), both
        ends of a resistor (not its body), a capacitor's or a diode's two ends."""
        return self.nodes[:3] if self.kind == "mos" else self.nodes[:2]

    @property
    def channel(self):
        """Nets that the device carries dc current between: a MOS's drain and source, a resistor's ends."""
        if self.kind == "mos":
            return (self.nodes[0], self.nodes[2])
        if self.kind in ("res", "diode"):
            return self.nodes[:2]
        return ()

    def __repr__(self):
        return f"Element({self.path!r}, {self.kind!r}, {self.model!r}, {self.nodes!r})"


KIND_NODES = {"mos": (4,), "res": (2, 3), "cap": (2,), "diode": (2,)}


def model_kind(model):
    """Kind of a kit device from its model name; None for a model that is none of them."""
    m = model.lower()
    for key, kind in (("fet", "mos"), ("res", "res"), ("cap", "cap"), ("diode", "diode")):
        if key in m:
            return kind
    return None


def element_lines(text):
    """The element lines of one subcircuit's text (its .subckt and .ends lines excluded): continuation
    lines joined, comments ('*' lines, '$' tails) dropped, lower case, as lists of words."""
    joined, cur = [], None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if cur is None:
                raise JitterError(f"a continuation line with nothing to continue: {raw.strip()!r}")
            cur += " " + line[1:]
            continue
        if cur is not None:
            joined.append(cur)
        cur = line
    if cur is not None:
        joined.append(cur)
    out = []
    for line in joined:
        words = line.lower().split()
        if words[0].startswith("."):
            if words[0] in (".subckt", ".ends"):
                continue
            raise JitterError(f"a control line inside a subcircuit: {line.strip()!r}")
        out.append(words)
    return out


def subckt_ports(text):
    """The ports of a .subckt block (its header, continuation lines joined), lower case."""
    lines = text.splitlines()
    k = 1
    while k < len(lines) and lines[k].startswith("+"):
        k += 1
    words = " ".join([lines[0]] + [ln[1:] for ln in lines[1:k]]).lower().split()
    if len(words) < 2 or words[0] != ".subckt":
        raise JitterError("a subcircuit's text does not start with .subckt")
    return [w for w in words[2:] if "=" not in w]


def flatten(subckts, top="pll_ring", prefix="", mapping=None, depth=0):
    """[Element] of subcircuit `top` (text blocks by name, as pll.subckts gives them), its instances of
    other subcircuits walked down: each device with its nets in top's namespace. Fails on an unknown
    element, a wrong node count, an unknown model or subcircuit, and on a subcircuit with no device."""
    if top not in subckts:
        raise JitterError(f"no subcircuit {top}")
    if depth > 4:
        raise JitterError("subcircuits nested too deep")
    text = subckts[top]
    ports = subckt_ports(text)
    mapping = mapping or {}

    def net(n):
        if n in mapping:
            return mapping[n]
        if n in ("0", "gnd"):
            return "0"
        return f"{prefix.replace('.', '_')}{n}"

    out = []
    for words in element_lines(text):
        name = words[0]
        args = [w for w in words[1:] if "=" not in w]
        kind, model, nodes = None, "", []
        letter = name[0]
        if letter == "x":
            if len(args) < 2:
                raise JitterError(f"{top}: instance {name} names no nodes or no model")
            model, nodes = args[-1], args[:-1]
            if model in subckts:
                sub_ports = subckt_ports(subckts[model])
                if len(nodes) != len(sub_ports):
                    raise JitterError(f"{top}: {name} has {len(nodes)} nodes, {model} {len(sub_ports)} ports")
                inner = dict(zip(sub_ports, [net(n) for n in nodes]))
                out += flatten(subckts, model, f"{prefix}{name}.", inner, depth + 1)
                continue
            kind = model_kind(model)
            if kind is None:
                raise JitterError(f"{top}: {name}'s model {model} is neither a subcircuit here nor a kit device")
        elif letter in "rcd":
            kind = {"r": "res", "c": "cap", "d": "diode"}[letter]
            if len(args) < 3:
                raise JitterError(f"{top}: element {name} has fewer than two nodes and a value or model")
            nodes, model = args[:2], args[2]
        elif letter == "m":
            if len(args) < 5:
                raise JitterError(f"{top}: MOS {name} has fewer than four nodes and a model")
            nodes, model = args[:4], args[4]
            kind = "mos"
        else:
            raise JitterError(f"{top}: element {name} is of a kind that pll_ring may not hold")
        if len(nodes) not in KIND_NODES[kind]:
            raise JitterError(f"{top}: {name} ({model}) has {len(nodes)} nodes, a {kind} has {KIND_NODES[kind]}")
        out.append(Element(prefix + name, kind, model, [net(n) for n in nodes]))
    if depth == 0:
        if not any(e.kind == "mos" for e in out):
            raise JitterError(f"{top} holds no transistor")
        paths = [e.path for e in out]
        if len(set(paths)) != len(paths):
            raise JitterError(f"{top}: an instance name is used twice")
    return out


class Ring:
    """pll_ring's devices (flatten) and the noise group of each, by connectivity:
    ring   : a terminal on a ring node (a stage, its en switch, a restorer's coupling), or a channel net
             (drain, source, resistor end) shared with such a device, other than the rail and the supplies
             (a stage's series switch);
    starve : the rest of pll_ring: the devices whose drain or source is on the rail (the starving current's
             sources, `starvers`), what feeds them (band bank, V-to-I, filters), and the restorers' later
             stages and the en logic (regroup moves those whose noise reaches a ring node and not the rail
             to the ring)."""

    def __init__(self, subckts, top="pll_ring", ring_nodes=RING_NODES, rail=RAIL):
        self.elements = {e.path: e for e in flatten(subckts, top)}
        self.ring_nodes, self.rail = tuple(ring_nodes), rail
        nets = {n for e in self.elements.values() for n in e.nodes}
        missing = [n for n in self.ring_nodes + (rail,) if n not in nets]
        if missing:
            raise JitterError(f"{top} has no net {missing}: the bench's RING_NODES / RAIL must name its ring nodes")
        touching = set(self.ring_nodes)
        common = {rail, SUPPLY_PORT, "vss", "0"}
        stage = {p for p, e in self.elements.items() if set(e.terminals) & touching}
        shared = set()
        for p in stage:
            shared |= set(self.elements[p].channel) - common - touching
        ring = stage | {p for p, e in self.elements.items() if set(e.channel) & shared}
        self.groups = {p: ("ring" if p in ring else "starve") for p in self.elements}

    def starvers(self):
        """[(path, model)] of the MOS devices whose drain or source is the rail and that are not ring
        devices: the starving current's sources, whose drain currents the noise deck prints."""
        return [(p, e.model) for p, e in self.elements.items()
                if e.kind == "mos" and self.rail in e.channel and self.groups[p] == "starve"]

    def owner(self, dev):
        """The Element of pll_ring that an ngspice device path of the decks (instance xr) names, e.g.
        'm.xr.xbank.xmka.msky130_fd_pr__pfet_01v8' -> xbank.xmka, 'r.xr.x7.x0.r1' -> x7 (the longest
        path that is one of the ring's devices); fails when none is."""
        parts = split_device(dev)
        if parts[0] != "xr" or len(parts) < 2:
            raise JitterError(f"device {dev} is not inside the ring's instance xr")
        for k in range(len(parts) - 1, 0, -1):
            path = ".".join(parts[1:k + 1])
            if path in self.elements:
                return self.elements[path]
        raise JitterError(f"device {dev} is none of pll_ring's devices")


def split_device(dev):
    """An ngspice device path as its instance names: 'm.xr.xp0.msky130_...' -> ['xr', 'xp0', 'msky130_...'];
    a leading one-letter type ('m.', 'r.', 'c.') dropped; 'rb0' -> ['rb0']."""
    parts = dev.lower().split(".")
    if len(parts) >= 2 and len(parts[0]) == 1 and parts[1].startswith("x"):
        parts = parts[1:]
    if not all(parts):
        raise JitterError(f"device path {dev!r} is garbled")
    return parts


def classify(dev, ring):
    """Noise group of a device of the ring-and-bias decks: 'bench' (a top-level element of the deck: the
    100 ohm outputs of the controller's levels, not part of the IP), 'bias' (inside pll_bias, instance
    xbias), or the group that Ring gives its pll_ring device (instance xr): 'ring' or 'starve'."""
    parts = split_device(dev)
    if parts[0] == "xbias":
        return "bias"
    if len(parts) == 1 and not parts[0].startswith("x"):
        return "bench"
    if parts[0] != "xr":
        raise JitterError(f"device {dev} belongs to neither the ring nor its bias")
    return ring.groups[ring.owner(dev).path]


def regroup(group, held):
    """A pll_ring device put in 'starve' by the netlist whose noise reaches the ring nodes and not the rail
    (a restorer hung on a ring node) is a ring device."""
    if group == "starve" and RAIL not in held:
        return "ring"
    return group


def held_signs(dev, ring, held):
    """+1 for each held node of a device; for a MOS of pll_ring whose drain and source are both held
    nodes, one end gets -1 (its channel noise leaves one and enters the other): the rail end where one
    end is the rail (a stage's pull-up), else the source. The rail rule does not depend on the order in
    which a netlist writes a symmetric device's two ends (an extraction writes them in either order)."""
    signs = {m: 1.0 for m in held}
    if split_device(dev)[0] != "xr":
        return signs
    e = ring.owner(dev)
    if e.kind == "mos":
        d, s = e.channel
        if d in held and s in held and d != s:
            signs[ring.rail if ring.rail in (d, s) else s] = -1.0
    return signs


# ============================================================== simulation
def ring_probe(cells_text, nodes):
    """pll_ring's subcircuit copied as pll_ring_probe with the given nets of pll_ring's own level added
    as ports (so that a deck can kick them and hold them); fails when a net is not on an element line of
    pll_ring itself, or is a port already. Works on the schematic and on a flat extracted netlist."""
    ring = pll.subckts(cells_text).get("pll_ring")
    if ring is None:
        raise BenchError("the cells' netlist has no pll_ring")
    try:
        ports = subckt_ports(ring)
        own = {w for words in element_lines(ring) for w in words[1:] if "=" not in w}
    except JitterError as error:
        raise BenchError(f"pll_ring: {error}") from None
    for node in nodes:
        if node.lower() in ports:
            raise BenchError(f"pll_ring's net {node} is a port already")
        if node.lower() not in own:
            raise BenchError(f"pll_ring has no node {node}: the bench's RING_NODES / RAIL must name its ring nodes")
    lines = ring.splitlines()
    k = 1
    while k < len(lines) and lines[k].startswith("+"):
        k += 1
    header = " ".join([lines[0]] + [ln[1:] for ln in lines[1:k]]).split()
    header[1] = "pll_ring_probe"
    if not lines[-1].lower().startswith(".ends"):
        raise BenchError("pll_ring's text does not end with .ends")
    out = [" ".join(header + list(nodes))] + lines[k:-1] + [".ends pll_ring_probe"]
    return "\n".join(out) + "\n"


def write_cells(workdir):
    """cells.spice of this bench: every cell, plus pll_ring_probe. Returns its path and the ring's devices
    (Ring), read from the same netlist."""
    text = pll.netlist([])
    probe = ring_probe(text, RING_NODES + (RAIL,))
    ring = Ring(pll.subckts(text))
    path = workdir / "cells.spice"
    path.write_text(text + probe)
    return path, ring


PFD_SPAN = 0.9                # periods: the fit reads no point at or beyond a whole period


def pfd_span_deck():
    """The model fit's detector deck, its transfer cut to +-PFD_SPAN periods and the four small phases
    (model.fit.pfd_transfer_deck, which fails when the deck's transfer block has changed)."""
    try:
        return pfd_transfer_deck(round(PFD_SPAN * 10))
    except FitError as error:
        raise BenchError(f"benches/pfd.sp's transfer block no longer holds its lines: {error}") from None


def pfd_span_points(err, period=T_REF):
    """Refuses a transfer that does not reach +-PFD_SPAN periods or that passes a whole period."""
    err = np.asarray(err, float)
    if err.size < 3 or err.min() > -PFD_SPAN * period * (1 - 1e-6) or err.max() < PFD_SPAN * period * (1 - 1e-6):
        raise BenchError(f"the detector's transfer reaches {err.min() / period:+.3f} .. {err.max() / period:+.3f} "
                         f"periods, not +-{PFD_SPAN}")
    if np.any(np.abs(err) >= period):
        raise BenchError("the detector's cut transfer holds a point at or beyond a whole period")


def fit_parts(workdir, log):
    """loop_parts' record, measured in folders under workdir: the controller's search on the eight
    bands at vdd/2 (loop_parts itself), then the pump at P = N/4 with its comparators and preset and the
    detector's transfer over +-PFD_SPAN periods, two decks side by side, and the filter."""
    parts = loop_parts(workdir, N_RATIO, read_pkg(), log=log, search_only=True)
    vdd, p_units = parts["vdd"], UNITS[N_RATIO]
    run_decks(workdir, {"pump": (pump_parts_deck(p_units), 30), "pfd": (pfd_span_deck(), 40)})
    grid, up, dn, vlo, vhi, t_preset, t_preset_c2 = pump_parts(workdir / "pump", p_units, vdd)
    pfd_log = pfd_transfer_lines(workdir / "pfd")
    err, net = parse_pfd(pfd_log)
    pfd_span_points(err)
    reset = figure(pfd_log, "reset_ps") * 1e-12
    lf = filter_ac(workdir)
    parts.update({"pump": (p_units, grid, up, dn), "vlo": vlo, "vhi": vhi, "t_preset": t_preset,
                  "t_preset_c2": t_preset_c2, "pfd": (err, net, reset), "filter": lf})
    return parts


BYP_RELEASE_S = 6e-9          # byp falls here in a transient, before the first read, as in the ring deck


def ring_lines(cells, vdd, band, vctrl, en_step):
    """pll_ring (probe copy) fed by pll_bias as in the ring deck: band bits, en and byp through 100 ohm,
    vctrl from a source (the filter's R3/C3 is a low impedance here), ck, ph1, ph2 loaded. A transient
    (en_step) starts the ring as the controller does: en and byp rise at 0.2 ns, byp falls at
    BYP_RELEASE_S; the .noise decks hold the running ring's operating point, byp low."""
    bits = [(band >> i) & 1 for i in range(3)]
    en = f"pulse(0 {vdd} 0.2n 60p 60p 1 2)" if en_step else f"{vdd}"
    byp = (f"pwl(0 0 0.2n 0 0.26n {vdd} {BYP_RELEASE_S:.4e} {vdd} {BYP_RELEASE_S + 60e-12:.4e} 0)"
           if en_step else "0")
    return [
        f".include {pll.env('SIGNOFF_HEADER')}",
        f".include {cells}",
        f"vdda vdda 0 {vdd}",
        "* pll_bias from its own source; its ib_ring output feeds the ring",
        f"vddb vddb 0 {vdd}",
        "xbias vddb 0 vddb vddb ib vddb vddb pll_bias",
        *[f"vb{i} b{i}s 0 {vdd * bit}\nrb{i} b{i}s b{i} 100" for i, bit in enumerate(bits)],
        f"vbyp byps 0 {byp}\nrbyp byps byp 100",
        f"ven ens 0 {en}\nren ens en 100",
        f"vvc vctrl 0 dc {vctrl:.6f} ac 1",
        "xr vdda 0 en vctrl b0 b1 b2 ib ck ph1 ph2 byp " + " ".join(RING_NODES + (RAIL,)) + " pll_ring_probe",
        "cck ck 0 15f\ncph1 ph1 0 5f\ncph2 ph2 0 5f",
        # the sparse solver KLU in transients; .noise runs without it, which it breaks
        ".options method=trap klu" if en_step else ".options method=trap",
    ]


def gate_step(wave, gate):
    """The band-filter gate's step at byp's release (V) in a transient of ring_lines: its value 2 ns after
    BYP_RELEASE_S, once byp's switch has let go, less its value before en rises. Beyond GATE_STEP_MAX the ring's start has not decayed
    and the run fails."""
    key = f"v(xr.{gate})"
    if key not in wave:
        raise BenchError(f"the transient saved no {key}")
    t = wave["time"]
    if t[-1] < BYP_RELEASE_S + 2e-9:
        raise BenchError("the transient ends before byp's release")
    step = float(np.interp(BYP_RELEASE_S + 2e-9, t, wave[key]) - np.interp(0.1e-9, t, wave[key]))
    if abs(step) > GATE_STEP_MAX:
        raise BenchError(f"the band-filter gate is {step * 1e3:+.2f} mV from its stopped value at byp's release "
                         f"(limit {GATE_STEP_MAX * 1e3:g} mV)")
    return step


def ring_frequency(workdir, cells, vdd, band, vctrl, tag, gate):
    """ck's frequency (Hz) at this band and vctrl: a 40 ns transient, mean period over 12 .. 40 ns; and
    the band-filter gate's step at byp's release."""
    period = 1 / F0
    tmax = period / 50
    lines = [f"* ring frequency at band {band}, vctrl {vctrl:.5f} V"] + ring_lines(cells, vdd, band, vctrl, True) + [
        ".control", f"save v(ck) v(xr.{gate})", f"tran {tmax:.4e} 40n 0 {tmax:.4e}", f"write f_{tag}.raw", ".endc",
        ".end"]
    ngspice("\n".join(lines) + "\n", f"f_{tag}", workdir, minutes=10)
    wave = measure.read_raw(workdir / f"f_{tag}.raw")
    edges = measure.rising_edges(wave["time"], wave["v(ck)"], vdd / 2)
    edges = edges[edges > 12e-9]
    if edges.size < 10:
        raise BenchError(f"the ring gave {edges.size} ck edges after 12 ns at band {band}, vctrl {vctrl:.4f} V")
    return (edges.size - 1) / (edges[-1] - edges[0]), gate_step(wave, gate)


def secant_step(v0, f0, v1, f1, target, v_max_step=0.2):
    """The next vctrl of a secant search for target from two points; a step beyond v_max_step or a curve
    that does not rise is an error."""
    if not f1 != f0 or (f1 - f0) / (v1 - v0) <= 0:
        raise BenchError(f"the ring's frequency does not rise from {v0:.4f} V to {v1:.4f} V")
    step = (target - f1) * (v1 - v0) / (f1 - f0)
    if abs(step) > v_max_step:
        raise BenchError(f"the lock search would step {step:+.3f} V from {v1:.4f} V")
    return v1 + step


def lock_point(workdir, cells, vdd, band, f_mid, gate):
    """vctrl at which the ring gives F0 in the given band (the one the controller's search picks): secant
    steps on short transients from vdd/2 (where the search read f_mid) and 50 mV towards F0; Kvco there
    (Hz/V) from +-20 mV. Returns the band, vctrl, f, Kvco and every point read [(vctrl, f)]."""
    points = []

    def read(v, tag):
        f, step = ring_frequency(workdir, cells, vdd, band, v, tag, gate)
        print(f"lock search: band {band} vctrl {v:.5f} V -> {f / 1e9:.5f} GHz (gate step at byp's release "
              f"{step * 1e3:+.3f} mV)")
        points.append((v, f))
        return f

    v0 = vdd / 2
    f0 = read(v0, "s0")
    v1 = v0 + (0.05 if f_mid < F0 else -0.05)
    f1 = read(v1, "s1")
    for k in range(2, 6):
        v0, f0, v1 = v1, f1, secant_step(v0, f0, v1, f1, F0)
        if not 0.3 < v1 < vdd - 0.3:
            raise BenchError(f"the lock search left the control window (vctrl {v1:.3f} V)")
        f1 = read(v1, f"s{k}")
        if abs(f1 / F0 - 1) < 5e-4:
            break
    else:
        raise BenchError(f"the lock search did not reach {F0 / 1e9} GHz within 0.05 % (last {f1 / 1e9:.5f} GHz)")
    f_lo = read(v1 - 0.02, "klo")
    f_hi = read(v1 + 0.02, "khi")
    return band, v1, f1, (f_hi - f_lo) / 0.04, points


def kick_schedule(period, t_first):
    """Kick centres, their nodes and signs: kick i on node i mod 4 (x0, x1, x2, rail), spaced
    KICK_SPACING_CYCLES + 1/(4 K) cycles, so each node's kicks step 1/K of a cycle through the phase;
    the sign alternates every round of four kicks, so that the run's phase does not drift far."""
    nodes = RING_NODES + (RAIL,)
    total = KICKS_PER_NODE * len(nodes)
    step = (KICK_SPACING_CYCLES + 1 / total) * period
    times = t_first + step * np.arange(total)
    signs = np.array([1.0 if (i // len(nodes)) % 2 == 0 else -1.0 for i in range(total)])
    return times, [nodes[i % len(nodes)] for i in range(total)], signs


def kick_pwl(times, signs):
    """PWL of a trapezoid of height sign (+-1) at each kick centre (2 ps rise, 3 ps flat, 2 ps fall)."""
    half = KICK_FLAT_S / 2
    pts = ["0 0"]
    for t, sign in zip(times, signs):
        for dt, v in ((-half - KICK_RISE_S, 0), (-half, sign), (half, sign), (half + KICK_RISE_S, 0)):
            pts.append(f"{t + dt:.6e} {v:g}")
    return "pwl(" + " ".join(pts) + ")"


def isf_runs(workdir, cells, vdd, band, vctrl, period, gate):
    """The kick transients of KICK_RUNS (+q, -q, +2q) in one ngspice run. No unkicked run is made:
    unkicked_edges reads it from these three."""
    t_first = 15e-9
    times, nodes, signs = kick_schedule(period, t_first)
    t_stop = times[-1] + (KICK_SPACING_CYCLES + 1) * period
    tmax = period / STEPS_PER_CYCLE
    gain = KICK_Q_C / (KICK_FLAT_S + KICK_RISE_S)   # A per V of the unit trapezoid
    lines = [f"* ISF kicks at band {band}, vctrl {vctrl:.5f} V"] + ring_lines(cells, vdd, band, vctrl, True)
    for node in RING_NODES + (RAIL,):
        sel = [k for k, n in enumerate(nodes) if n == node]
        lines.append(f"vkw_{node} kw_{node} 0 {kick_pwl(times[sel], signs[sel])}")
        lines.append(f"gk_{node} 0 {node} kw_{node} 0 0")
    lines += [".control", "save v(ck) " + " ".join(f"v({n})" for n in RING_NODES + (RAIL,)) + f" v(xr.{gate})"]
    for tag, scale in KICK_RUNS:
        for node in RING_NODES + (RAIL,):
            lines.append(f"alter @gk_{node}[gain] = {scale * gain:.6e}")
        lines += [f"tran {tmax:.4e} {t_stop:.6e} 0 {tmax:.4e}", f"write isf_{tag}.raw", "destroy all"]
    lines += [".endc", ".end"]
    ngspice("\n".join(lines) + "\n", "isf", workdir, minutes=30)
    waves = {tag: measure.read_raw(workdir / f"isf_{tag}.raw") for tag, _ in KICK_RUNS}
    return times, nodes, signs, waves


def noise_runs(workdir, cells, vdd, band, vctrl, bias_points, starvers):
    """.noise at each bias point with the ring nodes and rail held: for each held node, the current
    noise into it (a CCVS reads the holding source); an AC point reads each ring node's capacitance."""
    held = RING_NODES + (RAIL,)
    lines = [f"* .noise at the cycle's bias points, band {band}, vctrl {vctrl:.5f} V"]
    lines += ring_lines(cells, vdd, band, vctrl, False)
    for m in held:
        lines.append(f"vh_{m} {m} 0 dc {bias_points[0][m]:.6f} ac 0")
        lines.append(f"hh_{m} o_{m} 0 vh_{m} 1")
    lines += [".control", "op"]
    for inst, model in starvers:
        lines.append(f"print @m.xr.{inst}.m{model}[id]")
    for j, point in enumerate(bias_points):
        for m in held:
            lines.append(f"alter vh_{m} dc = {point[m]:.6f}")
        for m in held:
            lines += [f"noise v(o_{m}) vvc dec {NOISE_DEC} 1e4 1e8 1", "setplot previous",
                      f"write n_{j}_{m}.raw", "destroy all"]
        for m in RING_NODES:
            lines += [f"alter @vh_{m}[acmag] = 1", "ac lin 1 1e9 1e9",
                      f"let cn = abs(imag(i(vh_{m})))/(2*pi*1e9)", f"echo cnode {j} {m} $&cn",
                      f"alter @vh_{m}[acmag] = 0", "destroy all"]
    lines += [".endc", ".end"]
    log = ngspice("\n".join(lines) + "\n", "noise", workdir, minutes=30)
    ids = [float(x) for x in re.findall(r"\[id\]\s*=\s*(\S+)", log)]
    if len(ids) != len(starvers):
        raise BenchError(f"the noise deck printed {len(ids)} starver currents, not {len(starvers)}")
    caps = {}
    for j, m, c in re.findall(r"^cnode (\d+) (\S+) (\S+)", log, re.M):
        caps.setdefault(m, []).append(float(c))
    if sorted(caps) != sorted(RING_NODES) or any(len(v) != len(bias_points) for v in caps.values()):
        raise BenchError("the noise deck printed a node capacitance for some bias points only")
    data = {}
    f = None
    for j in range(len(bias_points)):
        for m in held:
            fj, contrib = noise_contributions(measure.read_raw(workdir / f"n_{j}_{m}.raw"))
            if f is None:
                f = fj
            elif fj.shape != f.shape or not np.allclose(fj, f):
                raise BenchError("noise runs on different frequency grids")
            for dev, (st, sf) in contrib.items():
                data.setdefault(dev, {}).setdefault(m, [None] * len(bias_points))[j] = (st, sf)
    return f, data, sum(abs(x) for x in ids), {m: float(np.mean(v)) for m, v in caps.items()}


def pump_noise(workdir, cells, vdd, vctrl):
    """Output current noise density (A^2/Hz) of pll_cp (fed by pll_bias, N = 24) into vctrl held at the
    lock point, with up and down both on and both off: {state: (f, {device: (total, flicker)})}."""
    lines = [f"* pump output current noise at vctrl {vctrl:.5f} V, N = 24",
             f".include {pll.env('SIGNOFF_HEADER')}", f".include {cells}",
             f"vddp vdda 0 {vdd}",
             "* pll_bias: ib_cp feeds the pump; ib_ring, ib_div and ib_pfd sink from the supply",
             "xbias vdda 0 vdda ib_cp vdda vdda vdda pll_bias",
             "* up, dn and their complements, p1 p0 = 10 (N = 24), hold and preset low, through 100 ohm",
             "vup ups 0 0\nrup ups up 100", f"vupb upbs 0 {vdd}\nrupb upbs upb 100",
             "vdn dns 0 0\nrdn dns dn 100", f"vdnb dnbs 0 {vdd}\nrdnb dnbs dnb 100",
             "vp0 p0 0 0", f"vp1 p1 0 {vdd}", "vhold hold 0 0", "vpre pre 0 0",
             "xcp vdda 0 up upb dn dnb hold pre p0 p1 ib_cp vc vlo vhi pll_cp",
             "cvlo vlo 0 5f\ncvhi vhi 0 5f",
             f"vh vc 0 dc {vctrl:.6f} ac 1", "hh ocp 0 vh 1",
             ".control"]
    for tag, on in (("on", True), ("off", False)):
        a, b = (vdd, 0) if on else (0, vdd)
        lines += [f"alter vup dc = {a}", f"alter vupb dc = {b}", f"alter vdn dc = {a}", f"alter vdnb dc = {b}",
                  f"noise v(ocp) vh dec {NOISE_DEC} 1e4 1e8 1", "setplot previous", f"write cp_{tag}.raw",
                  "destroy all"]
    lines += [".endc", ".end"]
    ngspice("\n".join(lines) + "\n", "pump_noise", workdir, minutes=10)
    return {tag: noise_contributions(measure.read_raw(workdir / f"cp_{tag}.raw")) for tag in ("on", "off")}


def filter_noise(workdir, cells, vctrl):
    """Voltage noise density (V^2/Hz) at the ring's control node from pll_lf's resistors, with the
    pump's node held only by a noiseless 100 Mohm (the idle pump is a high impedance)."""
    lines = [f"* filter noise at v(vco), vctrl {vctrl:.5f} V",
             f".include {pll.env('SIGNOFF_HEADER')}", f".include {cells}",
             "xlf cp vco 0 pll_lf",
             "rdc cp vs 100meg noisy=0",
             f"vs vs 0 dc {vctrl:.6f} ac 1",
             ".control", f"noise v(vco) vs dec {NOISE_DEC} 1e4 1e8 1", "setplot previous", "write lf.raw",
             ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", "filter_noise", workdir, minutes=10)
    return noise_contributions(measure.read_raw(workdir / "lf.raw"))


def bias_points_from(wave, t_before, period, phases, vdd):
    """Node values of an unkicked run at the given phases of the cycle that starts at the last ck
    rising edge before t_before; and that edge."""
    t = wave["time"]
    edges = measure.rising_edges(t, wave["v(ck)"], vdd / 2)
    edges = edges[edges < t_before - period]
    if edges.size < 2:
        raise BenchError("no whole cycle in the run before the first kick")
    t0 = edges[-1]
    points = []
    for th in phases:
        tt = t0 + th / (2 * math.pi) * period
        points.append({m: float(np.interp(tt, t, wave[f"v({m})"])) for m in RING_NODES + (RAIL,)})
    return points, t0


def run():
    start = time.time()
    workdir = Path(pll.env("SIGNOFF_DIR"))
    vdd = float(pll.env("SIGNOFF_VDD"))
    temp = float(pll.env("SIGNOFF_TEMP"))
    corner = pll.env("SIGNOFF_CORNER")
    workdir.mkdir(parents=True, exist_ok=True)
    import model.loop

    print("note: jitter is an ESTIMATE from simulated sensitivities (ISF from charge kicks) and device noise "
          "(.noise at the cycle's bias points), shaped by the fitted model's loop gain; no transient carries noise")
    # fit what the loop gain uses, in this bench's own folder: the eight bands at vdd/2 and the controller's
    # search on them, the pump at P = 6, the detector's transfer and the filter
    cpu0 = measure.cpu_seconds()
    parts = fit_parts(workdir / "model", log=lambda *a, **k: print(*a, file=sys.stderr))
    print(f"model_fit_wall_s = {time.time() - start:.0f}")
    print(f"model_fit_cpu_s = {measure.cpu_seconds() - cpu0:.0f}")
    cells, ring = write_cells(workdir)
    gate = gate_node(Path(cells).read_text())
    counts = {g: sum(1 for v in ring.groups.values() if v == g) for g in ("ring", "starve")}
    print(f"note pll_ring read by connectivity: {len(ring.elements)} devices, {counts['ring']} on the ring, "
          f"{counts['starve']} starving it or beside it, {len(ring.starvers())} sourcing the rail {RAIL}")

    # the band that the controller's search picks at this corner, as in the loop bench: the silicon locks
    # there; the band's curve near its lock point is what this bench's own lock search reads
    band, vctrl, f_lock, kvco, read = lock_point(workdir / "lock", cells, vdd, parts["band"],
                                                 parts["f_mid_hz"][parts["band"]], gate)
    params = part_params(parts, read, "the jitter bench's lock search")
    period = 1 / f_lock
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.5f}")
    print(f"f_lock_ghz = {f_lock / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    # ---- 1. the ISF
    times, knodes, signs, waves = isf_runs(workdir / "isf", cells, vdd, band, vctrl, period, gate)
    # before its first kick the +q run is the unkicked ring
    quiet = waves["p"]
    print(f"isf_gate_step_at_release_mv = {gate_step(quiet, gate) * 1e3:.4f}  (+q run, before its first kick)")
    edges = {tag: measure.rising_edges(w["time"], w["v(ck)"], vdd / 2) for tag, w in waves.items()}
    ref = unkicked_edges(edges["p"], edges["m"], edges["p2"])
    period = float(np.mean(np.diff(ref[ref > 10e-9])))
    per_run, spreads = {}, {}
    for tag, scale in KICK_RUNS:
        theta_r, h_r, spreads[tag] = run_sensitivity(ref, edges[tag], times, signs, scale * KICK_Q_C, period)
        per_run[tag] = (theta_r, h_r)
    theta_k = kick_phases(ref, times)
    h, theta_of = {}, {}
    nonlin = 0.0
    for node in RING_NODES + (RAIL,):
        sel = np.array([n == node for n in knodes])
        theta_of[node] = theta_k[sel]
        runs = [(per_run[tag][0][sel], per_run[tag][1][sel]) for tag in ("p", "m", "p2")]
        h[node], nl = node_isf(theta_of[node], *runs)
        nonlin = max(nonlin, nl)
    print(f"isf_kicks = {len(times)}")
    print(f"isf_nonlinearity_pct = {nonlin:.2f}")
    print(f"isf_settle_spread_mrad = {1e3 * max(spreads.values()):.3f}")
    if nonlin > LINEARITY_MAX_PCT:
        raise BenchError(f"the kicks are not linear: +2q departs {nonlin:.1f} % from +q (limit {LINEARITY_MAX_PCT} %)")

    # ---- 2. device noise at the cycle's bias points
    phases = 2 * math.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    points, _ = bias_points_from(quiet, times[0], period, phases, vdd)
    starvers = ring.starvers()
    if not starvers:
        raise BenchError(f"no device of pll_ring feeds its rail {RAIL}")
    f, ndata, i_starve, caps = noise_runs(workdir / "noise", cells, vdd, band, vctrl, points, starvers)
    # swing over the four cycles before the first kick
    before = (quiet["time"] > times[0] - 4 * period) & (quiet["time"] < times[0] - KICK_FLAT_S - KICK_RISE_S)
    swing = {m: float(np.ptp(quiet[f"v({m})"][before])) for m in RING_NODES}
    for m in RING_NODES:
        qmax = caps[m] * swing[m]
        g_rms, g_dc = gamma_stats(theta_of[m], h[m] * qmax)
        print(f"gamma_rms_{m} = {g_rms:.4f}")
        print(f"gamma_dc_{m} = {g_dc:.4f}")
        print(f"qmax_{m}_fc = {qmax * 1e15:.2f}")
    h_rail_rms, h_rail_dc = gamma_stats(theta_of[RAIL], h[RAIL])
    print(f"rail_df_di_mhz_per_ua = {h_rail_dc / (2 * math.pi) / 1e12:.4f}")
    print(f"rail_h_ripple_pct = {100 * math.sqrt(max(h_rail_rms ** 2 - h_rail_dc ** 2, 0)) / abs(h_rail_dc):.2f}")
    h_at = {m: periodic_interp(phases, theta_of[m], h[m]) for m in h}
    open_ring = {g: np.zeros_like(f) for g in ("ring", "starve", "bias")}
    per_device = {}
    s_i_starve = np.zeros_like(f)
    for dev, per_node in ndata.items():
        group = classify(dev, ring)
        if group == "bench":
            continue   # the controller's 100 ohm outputs on the band bits, en and byp: not the IP's noise
        nodes_used = {}
        for m, rows in per_node.items():
            if any(r is None for r in rows):
                raise BenchError(f"device {dev}: noise into {m} missing at some bias point")
            st = np.array([r[0] for r in rows])
            if np.max(st) <= 1e-40:
                continue
            nodes_used[m] = (st, np.array([r[1] for r in rows]))
        if not nodes_used:
            continue
        group = regroup(group, nodes_used)
        signs = held_signs(dev, ring, nodes_used)
        s_dev = device_phase_psd(f, {m: h_at[m] for m in nodes_used}, {m: v[0] for m, v in nodes_used.items()},
                                 {m: v[1] for m, v in nodes_used.items()}, signs)
        open_ring[group] += s_dev
        per_device[dev] = (group, s_dev)
        if group in ("starve", "bias") and RAIL in nodes_used:
            s_i_starve += np.mean(nodes_used[RAIL][0], axis=0)
    rel = s_i_starve / i_starve ** 2
    print(f"starve_current_ua = {i_starve * 1e6:.2f}")
    print(f"starve_si_rel_10k = {float(loglog_interp(1e4, f, rel)):.3e}")
    print(f"starve_si_rel_1m = {float(loglog_interp(1e6, f, rel)):.3e}")

    # ---- 3. pump, 4. filter, 5. edges
    gain = model.loop.loop_gain(params, N_RATIO, band, f)
    fc, pm = model.loop.open_loop(params, N_RATIO, band)
    print(f"loop_bw_mhz = {fc / 1e6:.3f}")
    print(f"loop_pm_deg = {pm:.1f}")
    _, _, icp = model.loop.lock_point(params, N_RATIO, band)
    duty = params.pfd_reset_s * F_REF
    pump = pump_noise(workdir / "noise", cells, vdd, vctrl)
    s_cp = np.zeros_like(f)
    for tag in ("on", "off"):
        fp, contrib = pump[tag]
        if fp.shape != f.shape or not np.allclose(fp, f):
            raise BenchError("pump noise on another grid")
        for st, sf in contrib.values():
            s_cp += pump_average(st, sf, duty, tag == "on")
    fl_, lf = filter_noise(workdir / "noise", cells, vctrl)
    if fl_.shape != f.shape or not np.allclose(fl_, f):
        raise BenchError("filter noise on another grid")
    s_vco = sum(st for st, _ in lf.values())
    sigma_loop = math.sqrt(edge_sigma_s(temp, EDGE_GATES_LOOP) ** 2
                           + (math.sqrt(2 * BOLTZMANN * (temp + 273.15) / REF_INPUT_C) / REF_SLEW) ** 2)
    sigma_out = edge_sigma_s(temp, EDGE_GATES_OUT)
    print(f"edge_sigma_loop_ps = {sigma_loop * 1e12:.4f}")
    print(f"edge_sigma_out_ps = {sigma_out * 1e12:.4f}")
    print(f"pump_duty_pct = {duty * 100:.3f}")
    out = output_spectra(f, gain, open_ring, s_cp, icp, s_vco, kvco, sigma_loop, sigma_out)
    rms, shares, total_psd, rms_s = totals(f, out)
    rms_ps = rms_s * 1e12
    for g in GROUPS:
        print(f"{g}_ps = {rms[g] * 1e12:.4f}")
    for g in GROUPS:
        print(f"share_{g}_pct = {shares[g]:.2f}")
    print(f"note dominant source: {dominant(rms)} ({GROUP_TEXT[dominant(rms)]})")
    dev_rms = {dev: integrate_rms_s(f, shaped(s_dev, gain, "vco")) for dev, (_, s_dev) in per_device.items()}
    for dev in sorted(dev_rms, key=lambda d: -dev_rms[d])[:10]:
        print(f"note device {dev} ({per_device[dev][0]}): {dev_rms[dev] * 1e12:.3f} ps alone")
    open_total = open_ring["ring"] + open_ring["starve"] + open_ring["bias"]
    print(f"ring_open_l_1mhz_dbc = {10 * math.log10(float(loglog_interp(1e6, f, open_total)) / 2):.2f}")
    print(f"rms_ps = {rms_ps:.4f}")
    with open(workdir / "spectra.txt", "w") as fh:
        fh.write(f"# phase noise at {corner}, band {band}, vctrl {vctrl:.5f} V, {F0 / 1e9} GHz, N = {N_RATIO}: "
                 "S_phi (rad^2/Hz, one-sided) of each source at the output; open_vco is the ring's open-loop sum; "
                 "an estimate from simulated sensitivities and device noise, generated by benches/jitter.py\n")
        fh.write("# f_hz " + " ".join(GROUPS) + " total open_vco\n")
        for k in range(f.size):
            fh.write(f"{f[k]:.6e} " + " ".join(f"{out[g][k]:.6e}" for g in GROUPS)
                     + f" {total_psd[k]:.6e} {open_total[k]:.6e}\n")
    print(f"bench_wall_s = {time.time() - start:.0f}")
    print(f"cpu_s = {measure.cpu_seconds():.0f}")
    return 0


def plot(run_dir, out, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path = Path(run_dir) / "spectra.txt"
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    head = [ln for ln in path.read_text().splitlines() if ln.startswith("# f_hz")]
    if not head:
        raise JitterError(f"{path} has no column line")
    names = head[0].split()[2:]
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise JitterError(f"{path}: an unparsed line ({error})") from None
    if data.shape[1] != len(names) + 1:
        raise JitterError(f"{path}: {data.shape[1]} columns, the header names {len(names) + 1}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise JitterError(f"{path}: fewer than two rows, or a non-finite value")
    f = data[:, 0]
    keep = f <= F_HI * 1.0001
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for k, name in enumerate(names):
        s = data[keep, k + 1]
        if name == "open_vco":
            ax.semilogx(f[keep], 10 * np.log10(np.clip(s / 2, 1e-30, None)), "k:", lw=1, label="ring, open loop")
        else:
            ax.semilogx(f[keep], 10 * np.log10(np.clip(s / 2, 1e-30, None)), lw=2.2 if name == "total" else 1.2,
                        label=GROUP_TEXT.get(name, name) if name != "total" else "total")
    ax.set_xlabel("offset from 1.2 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-160, -40)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, loc="upper right")
    import textwrap
    ax.set_title("\n".join(textwrap.wrap(caption, 95)), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return 0


def main(argv):
    mode = argv[1] if len(argv) > 1 else ""
    if mode == "run":
        return run()
    if mode == "plot" and len(argv) == 5:
        return plot(*argv[2:])
    print(__doc__)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, JitterError, FitError, measure.MeasureError) as error:
        print(f"jitter.py: {error}", file=sys.stderr)
        sys.exit(1)
