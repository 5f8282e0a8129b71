"""Ring lag at the lock points: known answers"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from model import bench, fit, loop  # noqa: E402
from model.fit import FitError  # noqa: E402
import model_cases as mc  # noqa: E402

FLAT = (".subckt pll_ring vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp\n"
        "X9 xbank_svo xbank_dv vtop vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=40\n"
        "X213 vtop vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16\n"
        ".ends pll_ring\n")
GRID = (0.0, 0.45, 0.9, 1.35, 1.8)


def rail_log(vtop=lambda b, v: 0.8 + 0.02 * b + 0.1 * v):
    """A ring deck's log whose rail rises by 0.1 V a volt of vctrl."""
    lines = ["ringbench vdd 1.8"]
    for b in range(8):
        for v in GRID:
            rise = [1e-9 * k for k in range(1, 7)]
            fall = [t + 0.5e-9 for t in rise]
            lines.append(f"curve band {b} vctrl {v:g} f_ghz 1.0")
            lines.append(f"edges band {b} vctrl {v:g} rise " + " ".join(f"{t:.6e}" for t in rise) + " fall "
                         + " ".join(f"{t:.6e}" for t in fall) + f" power_mw 1.0 vtop_v {vtop(b, v):.6f}")
            lines.append(f"gate band {b} vctrl {v:g} hold_ns 5.8 before_v 0.26 release_v 0.2605 read_v 0.2603")
    return "\n".join(lines) + "\n"


def ac_rows(tau1, tau2, gain, cap, conductance, freqs=(fit.LAG_F_HZ, 1e6, fit.RAIL_F_HZ)):
    """lag_K.txt as ngspice writes it: the V-to-I's current into the held rail for two poles, and the
    second rail source's i(v), which flows from the node into the source (minus the admittance)."""
    rows = []
    for f in freqs:
        s = 2j * math.pi * f
        h = gain / ((1 + s * tau1) * (1 + s * tau2))
        y = -(conductance + s * cap)
        rows.append([f, h.real, h.imag, f, y.real, y.imag])
    return np.array(rows)


def test_rail_subckt_brings_out_the_rail():
    text = fit.rail_subckt("* cells\n" + FLAT + ".subckt pll_bias a b\n.ends pll_bias\n")
    assert text.startswith(".subckt pll_ring_rail vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp vtop\n")
    assert text.rstrip().endswith(".ends pll_ring_rail") and "pll_bias" not in text
    assert "X213 vtop vss" in text
    with pytest.raises(FitError, match="no net vtop"):
        fit.rail_subckt(FLAT.replace("vtop", "vrail"))
    with pytest.raises(FitError, match="no pll_ring"):
        fit.rail_subckt("* empty\n")


def test_rail_levels_and_slope():
    levels = fit.rail_levels(rail_log())
    assert sorted(levels) == list(range(8)) and levels[3][0] == list(GRID)
    vtop, slope = fit.rail_at(levels, 3, 0.7)
    assert vtop == pytest.approx(0.8 + 0.06 + 0.07, abs=1e-6) and slope == pytest.approx(0.1, rel=1e-4)
    with pytest.raises(FitError, match="ring deck"):
        fit.rail_levels(rail_log().replace("vtop_v", "vtop"))


def test_lag_deck_holds_the_rail_at_each_point():
    deck = fit.lag_deck([(5, 0.82, 0.97), (2, 1.1, 0.91)], 1.8)
    assert deck.count("pll_ring_rail") == 2 and deck.count("pll_bias") == 2
    assert "vvc1 vctrl1 0 dc 0.9 ac 1" in deck and "vvt2 vt2 0 dc 0.9 ac 1" in deck
    assert "alter vb0 dc = 1.8\nalter vb1 dc = 0.0\nalter vb2 dc = 1.8\n" in deck   # band 5
    assert "alter vvt1 dc = 0.97\nalter vvt2 dc = 0.97\n" in deck
    assert deck.count("ac dec 1 100000 1e+07") == 2 and "wrdata lag_1.txt i(vvt1) i(vvt2)" in deck
    assert "ven en 0 0" in deck


def test_lag_from_ac_known_answer():
    # two poles of 8 and 0.5 ns in the V-to-I; 1.2 pF on the rail, which rises 0.1 V for 130 uA:
    # 1.2 pF x 0.1 / 130 uA = 0.923 ns
    data = ac_rows(8e-9, 0.5e-9, 130e-6, 1.2e-12, 1.3e-3)
    h = data[:, 1] + 1j * data[:, 2]
    y = -(data[:, 4] + 1j * data[:, 5])
    lag, mirror, rail, gain, cap = fit.lag_from_ac(data[:, 0], h, y, 0.1)
    assert mirror == pytest.approx(8.5e-9, rel=1e-3)
    assert cap == pytest.approx(1.2e-12, rel=1e-9) and gain == pytest.approx(130e-6, rel=1e-3)
    assert rail == pytest.approx(1.2e-12 * 0.1 / 130e-6, rel=1e-3)
    assert lag == pytest.approx(mirror + rail)
    with pytest.raises(FitError, match="gain"):
        fit.lag_from_ac(data[:, 0], -h, y, 0.1)
    with pytest.raises(FitError, match="falls"):
        fit.lag_from_ac(data[:, 0], h, y, -0.01)


def test_ring_lags_reads_each_point(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    decks = []

    def fake_run(name, body, workdir, minutes=30):
        decks.append(body)
        (workdir / name).mkdir(parents=True, exist_ok=True)
        for k, tau in enumerate((8e-9, 20e-9)):
            np.savetxt(workdir / name / f"lag_{k}.txt", ac_rows(tau, 0.0, 100e-6, 1e-12, 1e-3))
        return ""

    monkeypatch.setattr(fit, "run_bench", fake_run)
    got = fit.ring_lags(tmp_path, [(5, 0.9), (4, 0.6)], 1.8, rail_log())
    assert got[(5, 0.9)][1] == pytest.approx(8e-9, rel=1e-3) and got[(4, 0.6)][1] == pytest.approx(20e-9, rel=1e-3)
    assert got[(5, 0.9)][2] == pytest.approx(1e-12 * 0.1 / 100e-6, rel=1e-3)
    assert "alter vvt1 dc = 0.99" in decks[0] and ".subckt pll_ring_rail" in decks[0]


def test_lock_points_at_every_ratio():
    params = mc.params()
    points = fit.lock_points(params)
    for n in (16, 20, 24):
        for band in range(8):
            v = 0.9 + (n * 50e6 - mc.F0 * mc.STEP ** band) / mc.KVCO
            found = [p for b, p in points if b == band and abs(p - v) < 1e-3]
            assert bool(found) == (0.0 <= v <= 1.8)


def test_bench_puts_the_lag_in_front_of_the_ring():
    params = mc.params()
    v, _, _ = loop.lock_point(params, 24, 4)
    params.notes["ring_lag"] = [[4, v, 10e-9, 9e-9, 1e-9]]
    lagged, lag = bench.with_lag(params, 4, v)
    assert lag == 10e-9 and lagged.r3 == pytest.approx(params.r3 + 10e-9 / params.c3)
    assert params.r3 == 16e3
    (fc0, pm0), (fc1, pm1) = loop.open_loop(params, 24, 4), loop.open_loop(lagged, 24, 4)
    assert pm1 < pm0 and fc1 < fc0
    with pytest.raises(FitError, match="no ring lag"):
        bench.ring_lag(params, 5, v)
