"""Known-answer tests of the model's fitting code (model/fit.py): parsers, the detector's transfer,
the ring's start-up settling, the filter's AC fit and the preset's resistance."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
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


# ---- the loop's own parts (fit_loop and its pieces)
from model import loop as model_loop  # noqa: E402
from model.params import ParamsError  # noqa: E402


def test_ring_grid_is_the_ring_decks_points():
    assert fit.ring_grid(1.8) == pytest.approx([0, 0.45, 0.55, 0.675, 0.9, 1.125, 1.25, 1.35, 1.8])
    assert fit.ring_grid(1.71)[-3:] == pytest.approx([1.16, 1.26, 1.71])


def test_gate_node_of_either_ring_form():
    flat = ".subckt pll_ring vdda vss en\nX1 vtop xbank_ngp s vdda pfet\n.ends pll_ring\n"
    nested = ".subckt pll_ring vdda vss en\nxbank vdda vss vctrl b0 b1 b2 ib byp vtop pll_ring_bank\n.ends pll_ring\n"
    assert fit.gate_node(flat) == "xbank_ngp"
    assert fit.gate_node(nested) == "xbank.ngp"
    with pytest.raises(FitError, match="neither"):
        fit.gate_node(".subckt pll_ring a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(FitError, match="no pll_ring"):
        fit.gate_node("* empty\n")


def test_points_deck_reads_each_point_as_the_ring_deck_does():
    points = [(3, 0.0), (3, 0.45), (3, 0.9), (4, 0.9)]
    deck = fit.ring_points_deck(points, 1.8, "xbank_ngp")
    assert deck.count("\ntran ") == 4 and "tran 7p 38n 0 7p" in deck
    # the jump from 0 V to the window allows twice the frequency, later points 1.5 x
    assert deck.count("let tmx = 1/(50*2*$fs*1e9)") == 1 and deck.count("let tmx = 1/(50*1.5*$fs*1e9)") == 2
    assert "vbyp byps 0 pwl(0 0 0.2n 0 0.26n {vdd} 6n {vdd} 6.06n 0)" in deck
    assert "meas tran g2 avg v(xr.xbank_ngp) from=r1 to=r6" in deck
    assert "alter vb0 dc = 1.8\nalter vb1 dc = 1.8\nalter vb2 dc = 0.0" in deck  # band 3
    assert ".options method=trap klu" in deck


def points_log(points, f_ghz, read_step=1e-3, drop_gate=False):
    lines = []
    for (b, v), f in zip(points, f_ghz):
        lines.append(f"curve band {b} vctrl {v!r} f_ghz {f}")
        if not drop_gate:
            lines.append(f"gate band {b} vctrl {v!r} before_v 0.13 release_v 0.1315 read_v {0.13 + read_step}")
    return "\n".join(lines) + "\n"


def test_parse_points_known_answer_and_refusals():
    points = [(b, 0.855) for b in range(8)]
    f = [0.4 + 0.12 * b for b in range(8)]
    got = fit.parse_points(points_log(points, f), points)
    assert got[(5, 0.855)] == pytest.approx(1.0e9)
    with pytest.raises(FitError, match="-3.50 mV"):
        fit.parse_points(points_log(points, f, read_step=-3.5e-3), points)
    with pytest.raises(FitError, match="not"):
        fit.parse_points(points_log(points[:7], f[:7]), points)
    with pytest.raises(FitError, match="no 'gate' line"):
        fit.parse_points(points_log(points, f, drop_gate=True), points)
    with pytest.raises(FitError, match="f = "):
        fit.parse_points(points_log(points, [0.0] + f[1:]), points)
    with pytest.raises(FitError, match="unparsed"):
        fit.parse_points(points_log(points, f).replace("f_ghz 0.4", "f_ghz nan-ish"), points)


def test_pfd_transfer_deck_in_tenths_keeps_the_fit_range_and_the_ps_points():
    deck = fit.pfd_transfer_deck(9)
    assert "let ph = vector(23)\nlet ii = 0\nwhile ii < 19\n  let ph[ii] = (ii - 9) * 0.1\n" in deck
    assert "let ph[19] = 10e-12 / 20e-9\nlet ph[20] = -10e-12 / 20e-9\n" in deck
    assert "let ph[21] = 20e-12 / 20e-9\nlet ph[22] = -20e-12 / 20e-9\n" in deck
    assert "while ii < 23\n" in deck and "while ii < 35" not in deck and "frequency offsets" not in deck
    assert fit.pfd_transfer_deck() == fit.pfd_transfer_deck(None)


def test_pfd_transfer_deck_in_tenths_refuses_a_changed_block(monkeypatch):
    body = fit.deck_body(fit.ROOT / "benches/pfd.sp").replace("while ii < 31", "while ii < 41")
    monkeypatch.setattr(fit, "deck_body", lambda path: body)
    with pytest.raises(FitError, match="transfer block"):
        fit.pfd_transfer_deck(9)


def test_pump_parts_deck_keeps_one_ratio_the_comparators_and_the_preset():
    deck = fit.pump_parts_deck(6)
    assert "foreach code 6\n" in deck and "foreach code 4 5 6" not in deck
    assert "wrdata cmp_lo.dat" in deck and "wrdata cmp_hi.dat" in deck and "wrdata preset.dat" in deck
    assert "wrdata idle.dat" not in deck and "wrdata tri_" not in deck and "wrdata mp_p" not in deck


def write_pump_case(folder, vdd=1.8, p=6):
    v = np.linspace(0.45, vdd - 0.45, 46)
    up = p * 40e-6 * (1 + 0.02 * (v - 0.9))
    dn = p * 40e-6 * (1 - 0.03 * (v - 0.9))
    for name, i in (("up", up), ("dn", -dn)):
        rows = "\n".join(f"{a:.6e} {b:.6e} {a:.6e}" for a, b in zip(v, i))
        (folder / f"win_p{p}_{name}.dat").write_text(f"v-sweep iin vdm\n{rows}\n")
    vc = np.linspace(0.50, 0.58, 41)
    (folder / "cmp_lo.dat").write_text("v-sweep v(vlo)\n" + "\n".join(
        f"{a:.6e} {vdd if a < 0.55 else 0.0:.6e}" for a in vc) + "\n")
    vc = np.linspace(1.26, 1.34, 41)
    (folder / "cmp_hi.dat").write_text("v-sweep v(vhi)\n" + "\n".join(
        f"{a:.6e} {0.0 if a < 1.30 else vdd:.6e}" for a in vc) + "\n")
    t = np.linspace(0, 3e-6, 3001)
    pre = np.where(t >= 10e-9, vdd, 0.0)
    vcp = np.where(t >= 10e-9, vdd / 2 * (1 - np.exp(-(t - 10e-9) / 0.2e-6)), 0.0)
    vc2 = np.where(t >= 10e-9, vdd / 2 * (1 - np.exp(-(t - 10e-9) / 0.3e-6)), 0.0)
    (folder / "preset.dat").write_text("time v(pre2) v(cp2) v(xlf.nc2) ipre\n" + "\n".join(
        f"{a:.6e} {b:.6e} {c:.6e} {d:.6e} 1e-4" for a, b, c, d in zip(t, pre, vcp, vc2)) + "\n")
    return v, up, dn


def test_pump_parts_known_answer_and_a_missing_file(tmp_path):
    v, up, dn = write_pump_case(tmp_path)
    grid, got_up, got_dn, vlo, vhi, settle, settle_c2 = fit.pump_parts(tmp_path, 6, 1.8)
    assert grid == pytest.approx(list(v)) and got_up == pytest.approx(list(up)) and got_dn == pytest.approx(list(dn))
    assert got_up[-1] > got_up[0] and got_dn[-1] < got_dn[0]        # up and down not swapped
    assert 0.545 < vlo < 0.552 and 1.298 < vhi < 1.302
    assert settle == pytest.approx(0.2e-6 * math.log(90), rel=0.01)  # within 10 mV of 0.9 V
    assert settle_c2 == pytest.approx(0.3e-6 * math.log(90), rel=0.01)
    (tmp_path / "cmp_hi.dat").unlink()
    with pytest.raises(FitError, match="missing"):
        fit.pump_parts(tmp_path, 6, 1.8)


def test_pump_parts_deck_of_every_ratio():
    deck = fit.pump_parts_deck()
    assert "foreach code 4 5 6\n" in deck and "wrdata preset.dat" in deck and "wrdata mp_p" not in deck


def test_pump_window_reads_every_ratio(tmp_path):
    cases = {p: write_pump_case(tmp_path, p=p) for p in (4, 5, 6)}
    grid, up, dn, vlo, vhi, settle, settle_c2 = fit.pump_window(tmp_path, 1.8)
    assert grid == pytest.approx(list(cases[4][0]))
    for p, (_, i_up, i_dn) in cases.items():
        assert up[p] == pytest.approx(list(i_up)) and dn[p] == pytest.approx(list(i_dn))
    assert 0.545 < vlo < 0.552 and 1.298 < vhi < 1.302
    assert settle == pytest.approx(0.2e-6 * math.log(90), rel=0.01)
    (tmp_path / "win_p5_dn.dat").unlink()
    with pytest.raises(FitError):
        fit.pump_window(tmp_path, 1.8)


def parts_record(vdd=1.8):
    grid = [0.45 + 0.05 * k for k in range(19)]
    return {"corner": "case", "vdd": vdd, "n": 24, "band": 5, "picks": {5: 64, 6: 70},
            "f_mid_hz": {b: 0.62e9 * 1.12 ** b for b in range(8)}, "pump": (6, grid, [240e-6] * 19, [240e-6] * 19),
            "vlo": 0.55, "vhi": 1.30, "t_preset": 1.2e-6, "t_preset_c2": 1.5e-6,
            "pfd": ([-10e-9, 0.0, 10e-9], [-10e-9, 0.0, 10e-9], 200e-12),
            "filter": {"c1": 6e-12, "c2": 88e-12, "c3": 0.5e-12, "r2": 3.3e3, "r3": 16e3}}


def test_part_params_read_only_what_was_measured():
    parts = parts_record()
    curve = [(v, 0.62e9 * 1.12 ** 5 + 400e6 * (v - 0.9)) for v in fit.ring_grid(1.8)]
    params = fit.part_params(parts, curve, "case")
    assert params.f_ring(5, 1.0) == pytest.approx(0.62e9 * 1.12 ** 5 + 40e6, rel=1e-6)
    assert params.kvco(5, 1.0) == pytest.approx(400e6, rel=1e-3)
    assert params.f_ring(2, 0.9) == pytest.approx(0.62e9 * 1.12 ** 2)
    with pytest.raises(ParamsError, match="0.9000 V only"):
        params.f_ring(2, 1.0)
    with pytest.raises(ParamsError, match="vdd/2 only"):
        params.kvco(6, 0.9)
    with pytest.raises(ParamsError, match="vdd/2 only"):
        params.vctrl_for(6, 1.2e9)
    assert params.icp(6, 0.9) == (240e-6, 240e-6)
    with pytest.raises(ParamsError, match="not 4"):
        params.icp(4, 0.9)
    assert params.f_div_max_hz == pytest.approx(1.15 * curve[-1][1])
    # the model runs on them: a phase step from lock settles towards zero
    v_lock = params.vctrl_for(5, 1.2e9)
    steps = model_loop.phase_step(params, 24, 5, v_lock, 2e-9, 200)
    assert steps[0] == pytest.approx(2e-9, rel=0.01) and abs(steps[-1]) < 0.02e-9


def test_part_params_add_the_search_point_and_refuse_bad_parts():
    parts = parts_record(vdd=1.71)
    curve = [(v, 0.62e9 * 1.12 ** 5 + 400e6 * (v - 0.855)) for v in fit.ring_grid(1.71)]
    params = fit.part_params(parts, curve, "case")
    assert 0.855 in params.ring[5][0] and len(params.ring[5][0]) == len(curve) + 1
    with pytest.raises(ParamsError):
        fit.part_params(parts, [(v, -1.0) for v, _ in curve], "case")
    parts["f_mid_hz"] = {b: f for b, f in parts["f_mid_hz"].items() if b != 3}
    with pytest.raises(KeyError):
        fit.part_params(parts, curve, "case")


def test_startup_deck_runs_the_ring_only_before_and_after_the_release():
    pkg = {"BYP_RELEASE_CYCLES": 200}
    for ramp in (False, True):
        body, t0 = fit.startup_deck(pkg, ramp)
        assert f".param trun = {fit.RING_RUN:.6e}" in body and ".param tbyp = 4.000000e-06" in body
        assert "vrg rgs 0 pwl(0 0 {tring} 0 {tring + 50p} {vdd})" in body
        assert ".param tring = {t0 + tbyp - trun}" in body
        assert f"tran 20p {t0 + 4e-6 + fit.RING_TAIL:.6e} 0 {fit.START_TMAX}\n" in body
    # a release sooner than RING_RUN runs the ring from t0, as the controller does
    body, _ = fit.startup_deck({"BYP_RELEASE_CYCLES": 20}, False)
    assert ".param trun = 4.000000e-07" in body


# ---- the band's settled curve and the ring's lag
def staircase(levels, freqs, tau, delay=0.0, vdd=1.8, step=2e-11):
    """ck of a ring whose frequency follows each vctrl level with a first-order lag tau after a delay."""
    times = fit.curve_times(levels)
    t = np.arange(0.0, times[-1][1] + fit.CURVE_TAIL_S + 1e-12, step)
    f = np.full(t.size, freqs[0])
    for k in range(1, len(levels)):
        ts = times[k][0] + fit.CURVE_RAMP_S / 2 + delay
        inside = t >= ts
        f[inside] = freqs[k] - (freqs[k] - freqs[k - 1]) * np.exp(-(t[inside] - ts) / tau) if tau > 0 else freqs[k]
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))))
    return t, vdd / 2 * (1 - np.cos(2 * np.pi * phase))


def test_settled_curve_reads_each_level_and_the_lag():
    levels = fit.curve_levels(1.8)
    assert levels[0] == pytest.approx(0.45) and 0.9 in levels and levels[-1] == pytest.approx(1.8)
    freqs = [1.0e9 + 0.4e9 * (v - 0.45) for v in levels]
    t, ck = staircase(levels, freqs, 8e-9)
    curve, lags = fit.settled_curve(t, ck, levels, 1.8)
    assert [v for v, _ in curve] == levels
    assert [f for _, f in curve] == pytest.approx(freqs, rel=2e-5)
    assert [x for _, x in lags] == pytest.approx([8e-9] * (len(levels) - 1), rel=0.03)
    assert lags[0][0] == pytest.approx((levels[0] + levels[1]) / 2)
    # a pure delay reads as the delay; the lag at a vctrl between two steps is interpolated
    t, ck = staircase(levels, freqs, 0.0, delay=5e-9)
    _, lags = fit.settled_curve(t, ck, levels, 1.8)
    assert [x for _, x in lags] == pytest.approx([5e-9] * (len(levels) - 1), rel=0.03)
    assert fit.lag_at([(0.5, 10e-9), (0.7, 6e-9)], 0.6) == pytest.approx(8e-9)
    assert fit.lag_at([(0.5, 10e-9), (0.7, 6e-9)], 0.2) == pytest.approx(10e-9)


def test_settled_curve_refuses_a_level_still_moving_and_a_short_record():
    levels = fit.curve_levels(1.8)
    freqs = [1.0e9 + 0.4e9 * (v - 0.45) for v in levels]
    t, ck = staircase(levels, freqs, 40e-9)
    with pytest.raises(FitError, match="still moving"):
        fit.settled_curve(t, ck, levels, 1.8)
    t, ck = staircase(levels, freqs, 8e-9)
    with pytest.raises(FitError, match="ends at"):
        fit.settled_curve(t[: t.size // 2], ck[: t.size // 2], levels, 1.8)
    flat = [freqs[0]] * len(levels)
    t, ck = staircase(levels, flat, 8e-9)
    with pytest.raises(FitError, match="only"):
        fit.settled_curve(t, ck, levels, 1.8)
    with pytest.raises(FitError, match="no step lag"):
        fit.lag_at([], 0.9)


def test_settled_curve_deck_starts_under_byp_and_steps_vctrl_up():
    levels = fit.curve_levels(1.71)
    deck = fit.settled_curve_deck(6, levels, 1.71, "xbank_ngp", 1.2e9)
    assert "vbyp byps 0 pwl(0 0 0.2n 0 0.26n {vdd} 5.000000e-07 {vdd} 5.000600e-07 0)" in deck
    assert "vb0 b0s 0 0.0\nvb1 b1s 0 1.71\nvb2 b2s 0 1.71" in deck       # band 6
    vvc = [line for line in deck.splitlines() if line.startswith("vvc ")][0]
    values = [float(x) for x in vvc[vvc.index("(") + 1:-1].split()[1::2]]
    assert values == sorted(values) and values[0] == 0.45 and values[-1] == 1.71 and 0.855 in values
    assert "tran 7p 1.810000e-06 0 8.3333e-12" in deck and "save v(ck) v(xr.xbank_ngp) v(vctrl)" in deck


def test_part_params_fold_the_lag_into_the_pole_before_the_ring():
    parts = parts_record()
    curve = [(v, 0.62e9 * 1.12 ** 5 + 400e6 * (v - 0.9)) for v in fit.ring_grid(1.8)]
    bare = fit.part_params(parts, curve, "case")
    lagged = fit.part_params(parts, curve, "case", lag=8e-9)
    assert lagged.r3 * lagged.c3 == pytest.approx(bare.r3 * bare.c3 + 8e-9)
    assert lagged.notes["r3_filter_ohm"] == pytest.approx(16e3) and lagged.notes["ring_lag_s"] == 8e-9
    _, pm_bare = model_loop.open_loop(bare, 24, 5)
    _, pm_lag = model_loop.open_loop(lagged, 24, 5)
    assert pm_lag < pm_bare - 1


def test_lock_gains_over_the_pumps_dc_current(tmp_path):
    # the known case's slopes (1.6, 1.45, 1.75 x P x 40 uA at vctrl 0.92508 V) over a pump whose DC current
    # there is 0.95 x P x 40 uA (up 0.9, down 1.0)
    folder = tmp_path / "lock_gain"
    shutil.copytree(ROOT / "tests/cases/lock_gain/known", folder)
    grid = [0.45 + 0.05 * k for k in range(19)]
    up = {p: [0.9 * p * 40e-6] * 19 for p in (4, 5, 6)}
    dn = {p: [1.0 * p * 40e-6] * 19 for p in (4, 5, 6)}
    gains, text = fit.lock_gains(folder, grid, up, dn)
    print(f"lock gains over the DC current: {gains}")
    assert gains == pytest.approx({6: 1.6 / 0.95, 5: 1.45 / 0.95, 4: 1.75 / 0.95}, rel=1e-3)
    assert "lock_gain_ratio_p5 = 1.4500" in text and (folder / "post.log").read_text() == text
    (folder / "lock_gain_run_5").unlink()
    with pytest.raises(FitError, match="missing"):
        fit.lock_gains(folder, grid, up, dn)


def test_lock_gain_deck_brings_the_kit_buffers_it_names(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n.subckt pll_lf cp vco vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = fit.lock_gain_deck()
    assert deck.count(".subckt sky130_fd_sc_hd__buf_1 ") == 1
    assert ".subckt sky130_fd_sc_hd__buf_2 " not in deck
    assert "xbdiv ds 0 0 vddd vddd div sky130_fd_sc_hd__buf_1" in deck and ".control" in deck
    assert not deck.startswith("lock gain bench")
