"""Tests of the loop filter's open-loop gain (model/filter.py)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import filter as lf  # noqa: E402


def test_first_cut_matches_the_loop_budget():
    # the architecture's loop budget: 1.8 MHz and 53.9 degrees for the first-cut filter
    fc, pm = lf.bandwidth_and_margin(240e-6, 300e6, 24, 4.9e-12, 72e-12, 4.0e3, 0.49e-12, 20e3)
    assert fc == pytest.approx(1.8e6, rel=0.01)
    assert pm == pytest.approx(53.9, abs=0.2)


def test_resistor_only_loop_known_answer():
    # C1 and C3 tiny, C2 huge: L = Icp Kvco R2 / (N w) -> unity at Icp Kvco R2 / (2 pi N), margin 90
    fc, pm = lf.bandwidth_and_margin(240e-6, 300e6, 24, 1e-18, 1.0, 4.0e3, 1e-18, 1.0)
    assert fc == pytest.approx(240e-6 * 300e6 * 4.0e3 / (2 * math.pi * 24), rel=0.01)
    assert pm == pytest.approx(90, abs=0.5)


def test_scaling_keeps_bandwidth_and_margin():
    for kvco in (200e6, 450e6):
        v = lf.scaled_for_kvco(kvco)
        fc, pm = lf.bandwidth_and_margin(240e-6, kvco, 24, v["c1"], v["c2"], v["r2"], v["c3"], v["r3"])
        assert fc == pytest.approx(1.7985e6, rel=0.01) and pm == pytest.approx(53.9, abs=0.2)
    # more Kvco with the same filter: a wider loop, in proportion near fc
    fc_hi, _ = lf.bandwidth_and_margin(240e-6, 600e6, 24, 4.9e-12, 72e-12, 4.0e3, 0.49e-12, 20e3)
    assert fc_hi > 1.5 * 1.8e6


def test_carmo_equations_give_the_first_cut():
    # the architecture's first cut (10 uA x N, 300 MHz/V, 1.8 MHz, 55 deg, 10 dB at 50 MHz)
    v = lf.carmo(240e-6, 300e6, 24, 1.8e6, 55, 10, 50e6)
    assert v["c1"] == pytest.approx(4.9e-12, rel=0.03)
    assert v["c2"] == pytest.approx(72e-12, rel=0.03)
    assert v["r2"] == pytest.approx(4.0e3, rel=0.03)
    assert v["c3"] == pytest.approx(v["c1"] / 10)
    assert v["r3"] == pytest.approx(20e3, rel=0.05)
    # 10 dB at the reference: |1 + j w T3| = sqrt(10)
    t3 = v["r3"] * v["c3"]
    assert abs(1 + 2j * math.pi * 50e6 * t3) == pytest.approx(math.sqrt(10), rel=1e-6)
    # twice the gain: twice C1 and C2, half R2
    w = lf.carmo(240e-6, 600e6, 24, 1.8e6, 55, 10, 50e6)
    assert w["c1"] == pytest.approx(2 * v["c1"]) and w["r2"] == pytest.approx(v["r2"] / 2)


def test_size_for_kvco_centres_the_spread():
    kvcos = [280e6, 330e6, 420e6, 500e6]

    def evaluate(values):
        return [lf.bandwidth_and_margin(240e-6, k, 24, values["c1"], values["c2"], values["r2"], values["c3"],
                                        values["r3"]) for k in kvcos]

    values, fc_d, pm_d = lf.size_for_kvco(kvcos, evaluate)
    got = evaluate(values)
    f = [g[0] for g in got]
    assert math.sqrt(min(f) * max(f)) == pytest.approx(1.8e6, rel=0.01)
    # the margin peaks inside the spread: both ends lower than the middle's
    pm = [g[1] for g in got]
    assert max(pm) > pm[0] and max(pm) > pm[-1]
    # the kit's units keep C3 <= C1 / 10
    u = lf.units(values)
    assert u["c3"] <= u["c1"] / 10 + 1e-18
    assert u["n1"] >= 10


def test_size_for_kvco_refuses_nonsense():
    with pytest.raises(ValueError):
        lf.size_for_kvco([])
    with pytest.raises(ValueError):
        lf.size_for_kvco([300e6, -1.0])
