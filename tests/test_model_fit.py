"""Known-answer tests of the model's fitting code (model/fit.py): parsers, the detector's transfer,
the ring's start-up settling, the filter's AC fit and the preset's resistance."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import fit  # noqa: E402
from model.fit import FitError  # noqa: E402


def ring_log(skip_band=None, garble=False):
    lines = ["f_top_ghz = 2.1"]
    for b in range(8):
        if b == skip_band:
            continue
        for v in (0, 0.45, 0.9, 1.35, 1.8):
            lines.append(f"curve band {b} vctrl {v} f_ghz {0.6 + 0.1 * b + 0.3 * v:.4f}")
    if garble:
        lines.append("curve band 3 vctrl 0.9 f_ghz nan-ish")
    return "\n".join(lines)


def test_parse_ring():
    ring = fit.parse_ring(ring_log())
    assert sorted(ring) == list(range(8))
    v, f = ring[3]
    assert v == [0, 0.45, 0.9, 1.35, 1.8] and f[2] == pytest.approx((0.9 + 0.27) * 1e9)
    with pytest.raises(FitError):
        fit.parse_ring(ring_log(skip_band=5))
    with pytest.raises(FitError):
        fit.parse_ring(ring_log(garble=True))
    with pytest.raises(FitError):
        fit.parse_ring("nothing here")


def pump_log(drop=None):
    """The pump bench's post-script lines: 'cur p P vctrl V up_ua U dn_ua D' (both magnitudes)."""
    lines = []
    for p in (4, 5, 6):
        if p == drop:
            continue
        for k in range(3):
            v = 0.45 + 0.45 * k
            lines.append(f"cur p {p} vctrl {v:.3f} up_ua {p * 40 + k:.3f} dn_ua {p * 40 - k:.3f}")
    lines.append("window_error_pct = 1.2")
    return "\n".join(lines)


def test_parse_pump():
    grid, up, dn = fit.parse_pump(pump_log())
    assert grid == [0.45, 0.9, 1.35]
    assert up[6] == pytest.approx([240e-6, 241e-6, 242e-6]) and dn[4] == pytest.approx([160e-6, 159e-6, 158e-6])
    # up and down are not swapped: at P = 5 up rises and down falls along the window
    assert up[5][2] > up[5][0] and dn[5][2] < dn[5][0]
    with pytest.raises(FitError):
        fit.parse_pump(pump_log(drop=5))
    with pytest.raises(FitError):
        fit.parse_pump(pump_log().replace("up_ua 240.000", "up_ua many", 1))
    with pytest.raises(FitError):
        fit.parse_pump("window_error_pct = 1.2\n")


def test_pfd_transfer_deck_keeps_only_the_transfer_runs():
    deck = fit.pfd_transfer_deck()
    assert "* ---------- transfer" in deck
    assert "frequency offsets" not in deck and "static sweep" not in deck
    assert ".control" in deck and ".endc" in deck


def test_transfer_fit_and_inversion():
    t = 20e-9
    err = np.linspace(-1.5, 1.5, 31) * t
    net = np.where(np.abs(err) < t, 1.02 * err + 3e-12, np.sign(err) * t)
    slope, offset = fit.fit_transfer(err, net)
    assert slope == pytest.approx(1.02, rel=1e-3) and offset == pytest.approx(3e-12, abs=0.2e-12)
    # a detector that inverts its gain inside +-2 pi (a falling part near 0.9 periods) is refused
    bad = net.copy()
    bad[(err > 0.85 * t) & (err < t)] = -0.5 * t
    with pytest.raises(FitError):
        fit.fit_transfer(err, bad)
    with pytest.raises(FitError):
        fit.fit_transfer(err, -net)
    fit_p = fit.parse_pfd("transfer dphi_ns 2 net_ps 2001\ntransfer dphi_ns -2 net_ps -1999\nreset_ps = 200")
    assert fit_p == ([-2e-9, 2e-9], [-1999e-12, 2001e-12])


def square(t_edges, t):
    """A 0/1 square wave with rising edges at t_edges, sampled at t (a half-period high)."""
    v = np.zeros_like(t)
    for a, b in zip(t_edges[:-1], t_edges[1:]):
        v[(t >= a) & (t < a + (b - a) / 2)] = 1.0
    return v


def test_startup_settling_known_answer():
    # f(t) = 1 GHz (1 - 0.2 exp(-t / 0.5 us)) after t0 = 0.1 us: within 1 % after 0.5 us x ln(20)
    t0, tau, f0 = 0.1e-6, 0.5e-6, 1e9
    edges = [t0]
    while edges[-1] < t0 + 4e-6:
        x = edges[-1] - t0
        edges.append(edges[-1] + 1 / (f0 * (1 - 0.2 * math.exp(-x / tau))))
    edges = np.array(edges)
    t = np.sort(np.r_[np.linspace(0, edges[-1], 20), edges - 1e-12, edges + 1e-12, (edges[:-1] + edges[1:]) / 2])
    v = square(edges, t)
    settle, tc, rel, tail = fit.startup_settling(t, v, 0.5, t0, f0, t0 + 0.5e-6)
    assert settle == pytest.approx(tau * math.log(20), abs=fit.BIN + 5e-9)
    assert rel[0] == pytest.approx(-0.2 * math.exp(-0.025e-6 / tau), abs=0.01)
    assert tc[0] == pytest.approx(fit.BIN / 2) and tail == 0.0
    # against a final value 2 % higher the ring never settles within 1 % and its tail is not an
    # exponential towards it: refused
    with pytest.raises(FitError):
        fit.startup_settling(t, v, 0.5, t0, 1.02 * f0, t0 + 0.5e-6)
    # a ring that stops half-way is refused, and so is a flat line
    with pytest.raises(FitError):
        fit.startup_settling(t, np.where(t < 2e-6, v, 0.0), 0.5, t0, f0, t0 + 0.5e-6)
    with pytest.raises(FitError):
        fit.startup_settling(t, np.zeros_like(t), 0.5, t0, f0, t0 + 0.5e-6)


def test_startup_settling_extrapolates_a_slow_tail():
    # f(t) = 1 GHz (1 - 0.08 exp(-t / 3 us)): within 1 % only after 3 us x ln(8) = 6.24 us, past the
    # 4 us record; the tail's exponential gives it
    t0, tau, f0 = 0.1e-6, 3e-6, 1e9
    edges = [t0]
    while edges[-1] < t0 + 4e-6:
        x = edges[-1] - t0
        edges.append(edges[-1] + 1 / (f0 * (1 - 0.08 * math.exp(-x / tau))))
    edges = np.array(edges)
    t = np.sort(np.r_[edges - 1e-12, edges + 1e-12, (edges[:-1] + edges[1:]) / 2])
    settle, tc, rel, tail = fit.startup_settling(t, square(edges, t), 0.5, t0, f0, t0 + 1e-6)
    assert tail == pytest.approx(tau, rel=0.02)
    assert settle == pytest.approx(tau * math.log(8), rel=0.02)
    assert tc[-1] >= settle and abs(rel[-1]) < 0.0101


def test_settle_time_known_answer():
    t = np.linspace(0, 5e-6, 5001)
    y = 10e-6 * (1 - np.exp(-t / 0.2e-6))
    assert fit.settle_time(t, y, 0.0, 0.02) == pytest.approx(0.2e-6 * math.log(50), abs=2e-9)
    # measured from a later t0
    assert fit.settle_time(t, y, 0.1e-6, 0.02) == pytest.approx(0.2e-6 * math.log(50) - 0.1e-6, abs=2e-9)
    with pytest.raises(FitError):
        fit.settle_time(t, np.r_[y[:-1], 20e-6], 0.0, 0.02)


def test_running_mean_known_answer():
    # a constant plus a 2.8 GHz ripple, on an uneven grid: a window of whole ripple periods gives the constant
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(2e-12, 8e-12, 200000))
    ripple = 0.3e-6 * np.sin(2 * math.pi * 2.8e9 * t)
    tm, m = fit.running_mean(t, 9e-6 + ripple, 56 / 2.8e9)
    assert tm[0] >= t[0] + 56 / 2.8e9 and tm[-1] == t[-1]
    assert np.max(np.abs(m / 9e-6 - 1)) < 1e-4
    # a ramp's mean over the window lags it by half the window
    tm, m = fit.running_mean(t, 1e6 * t, 20e-9)
    assert np.max(np.abs(m - 1e6 * (tm - 10e-9))) < 1e-9


def test_bias_settling_through_a_ripple():
    # an exponential settling (tau 0.2 us) with a 3 % ripple, the record ending on a crest: raw samples
    # never stay within 2 % of the last one, while the 20 ns mean settles where the exponential's mean
    # does: tau ln(50 k), k = (tau / w)(exp(w / tau) - 1)
    tau, w = 0.2e-6, fit.BIAS_MEAN
    t = np.linspace(0, 5.6e-6 + 0.25 / 2.8e9, 1120001)
    y = 9e-6 * (1 - np.exp(-t / tau)) * (1 + 0.015 * np.sin(2 * math.pi * 2.8e9 * t))
    with pytest.raises(FitError):
        fit.settle_time(t, y, 0.1e-6, 0.02)
    k = tau / w * (math.exp(w / tau) - 1)
    got = fit.settle_time(*fit.running_mean(t, y, w), 0.1e-6, 0.02)
    assert got == pytest.approx(tau * math.log(50 * k) - 0.1e-6, abs=2e-9)
    # twice the ripple's amplitude changes nothing; a window of a tenth of its period does not average it out
    y2 = 9e-6 * (1 - np.exp(-t / tau)) * (1 + 0.03 * np.sin(2 * math.pi * 2.8e9 * t))
    assert fit.settle_time(*fit.running_mean(t, y2, w), 0.1e-6, 0.02) == pytest.approx(got, abs=2e-9)
    with pytest.raises(FitError):
        fit.settle_time(*fit.running_mean(t, y2, 0.1 / 2.8e9), 0.1e-6, 0.02)


def test_running_mean_refuses_bad_records():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(FitError):
        fit.running_mean(t, np.ones(1000), 10e-9)          # one value short
    with pytest.raises(FitError):
        fit.running_mean(t[::-1], np.ones(1001), 10e-9)    # time runs backwards
    with pytest.raises(FitError):
        fit.running_mean(t, np.ones(1001), 0.6e-6)         # shorter than two windows
    with pytest.raises(FitError):
        fit.running_mean(t, np.ones(1001), 0.0)


def filter_ac_data(c1, c2, r2, c3, r3):
    f = np.logspace(4, 8.5, 46)
    s = 2j * math.pi * f
    y_sh = s * c1 + s * c2 / (1 + s * r2 * c2)
    y3 = s * c3 / (1 + s * r3 * c3)
    z11 = 1 / (y_sh + y3)
    z21 = z11 / (1 + s * r3 * c3)
    v_sh = 1 / (y_sh + 1 / r3)
    return f, z11, z21, v_sh, v_sh / r3


def test_filter_fit_known_answer():
    truth = {"c1": 5.9e-12, "c2": 87e-12, "r2": 3.3e3, "c3": 0.52e-12, "r3": 16.4e3}
    got = fit.fit_filter(*filter_ac_data(**truth))
    for key, value in truth.items():
        assert got[key] == pytest.approx(value, rel=1e-3), key
    # C1 and C3 swapped in the data: the fit must not come out as the truth
    other = fit.fit_filter(*filter_ac_data(c1=0.52e-12, c2=87e-12, r2=3.3e3, c3=5.9e-12, r3=16.4e3))
    assert other["c1"] == pytest.approx(0.52e-12, rel=1e-2)
    f, z11, z21, v_sh, i_sh = filter_ac_data(**truth)
    with pytest.raises(FitError):
        fit.fit_filter(f, z11 * (1 + 0.3 * (f > 1e6)), z21, v_sh, i_sh)


def test_preset_resistance_known_answer():
    # C2 and C3 negligible: v1 = vdd/2 (1 - exp(-t / (R C1))) is within 10 mV of 0.9 V after R C1 ln(90)
    c1, r = 10e-12, 1500.0
    t = r * c1 * math.log(0.9 / 0.01)
    got = fit.fit_preset(c1, 1e-18, 1e-18, 1.0, 1.0, 1.8, t)
    assert got == pytest.approx(r, rel=0.01)
    with pytest.raises(FitError):
        fit.fit_preset(c1, 1e-18, 1e-18, 1.0, 1.0, 1.8, 1e-15)


def test_startup_settling_refuses_a_tail_to_an_offset():
    # f(t) = 1 GHz (0.8 - 0.02 exp(-t / 1 us)): settles 20 % below the deck; ln|rel| falls so slowly
    # that its fitted time constant is far beyond TAU_MAX
    t0, f0 = 0.1e-6, 1e9
    edges = [t0]
    while edges[-1] < t0 + 4e-6:
        x = edges[-1] - t0
        edges.append(edges[-1] + 1 / (f0 * (0.8 - 0.02 * math.exp(-x / 1e-6))))
    edges = np.array(edges)
    t = np.sort(np.r_[edges - 1e-12, edges + 1e-12, (edges[:-1] + edges[1:]) / 2])
    with pytest.raises(FitError):
        fit.startup_settling(t, square(edges, t), 0.5, t0, f0, t0 + 1e-6)
