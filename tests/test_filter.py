"""Tests of the loop filter's open-loop gain (model/filter.py)."""
import math
import re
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


def test_reference_attenuation_known_answer():
    # |1 + j w T3|^2 = 10 at T3 = 3 / (2 pi f): exactly 10 dB; no pole, no attenuation
    assert lf.reference_attenuation_db(3 / (2 * math.pi * 50e6), 50e6) == pytest.approx(10.0, abs=1e-9)
    assert lf.reference_attenuation_db(0.0, 50e6) == 0.0
    # twice T3 well above the pole: about 6 dB more
    a1 = lf.reference_attenuation_db(20e-9, 50e6)
    a2 = lf.reference_attenuation_db(40e-9, 50e6)
    assert a2 - a1 == pytest.approx(20 * math.log10(2), abs=0.1)
    # the closed form's T3 for 10 dB gives 10 dB back
    v = lf.carmo(240e-6, 300e6, 24, 1.8e6, 55, 10, 50e6)
    assert lf.reference_attenuation_db(v["r3"] * v["c3"], 50e6) == pytest.approx(10.0, abs=1e-6)


def test_units_keep_t3_when_c3_rounds_down():
    # C3 = 0.598 pF rounds to one 0.4898 pF unit, so R3 rises to 16.4 k x 0.598 / 0.4898
    targets = {"c1": 5.98e-12, "c2": 87.8e-12, "r2": 3.28e3, "c3": 0.598e-12, "r3": 16.4e3}
    u = lf.units(targets)
    assert u["n3"] == 1 and u["c3"] == pytest.approx(0.4898e-12, rel=1e-3)
    assert u["r3"] == pytest.approx(20.02e3, rel=1e-3)
    assert u["r3"] * u["c3"] == pytest.approx(16.4e3 * 0.598e-12, rel=1e-9)
    # R3 C3 alone: 10.2 dB at 50 MHz; R3 left at 16.4 kohm would give 9.1 dB with the wire
    assert lf.reference_attenuation_db(u["r3"] * u["c3"], 50e6) == pytest.approx(10.2, abs=0.05)
    assert lf.reference_attenuation_db(16.4e3 * (u["c3"] + 30e-15), 50e6) == pytest.approx(9.1, abs=0.05)


def test_ring_lag_known_answers():
    # a lag with w tau = 3 alone gives 10 dB, so T3 is zero; two equal poles of w T = 1 give 6.02 dB
    w = 2 * math.pi * 50e6
    assert lf.t3_with_ring_lag(10, 50e6, 3 / w) == 0.0
    assert lf.reference_attenuation_db(1 / w, 50e6, 1 / w) == pytest.approx(20 * math.log10(2), abs=1e-9)
    # T3 and the lag together give the asked attenuation back, in either role
    for lag in (2e-9, 5e-9, 8e-9):
        t3 = lf.t3_with_ring_lag(10, 50e6, lag)
        assert lf.reference_attenuation_db(t3, 50e6, lag) == pytest.approx(10.0, abs=1e-9)
        assert lf.reference_attenuation_db(lag, 50e6, t3) == pytest.approx(10.0, abs=1e-9)
    # a longer lag leaves a shorter T3
    assert lf.t3_with_ring_lag(10, 50e6, 6e-9) < lf.t3_with_ring_lag(10, 50e6, 4e-9)


def test_pll_lf_sizes_r3_as_units_do():
    # the netlist's targets and its R3 formula give the R3 that units() gives
    text = (Path(__file__).resolve().parent.parent / "circuits" / "pll_lf.spice").read_text()
    m = re.search(r"^\.param c1_t = (\S+)p c2_t = (\S+)p c3_t = (\S+)p r2_t = (\S+)k r3_t = (\S+)k", text, re.M)
    assert m, "pll_lf's target line not found"
    c1, c2, c3, r2, r3 = (float(x) for x in m.groups())
    assert re.search(r"^\.param r3_u = \{r3_t\*c3_t/\(n_c3\*cu_s\)\}", text, re.M), "pll_lf's R3 formula changed"
    assert re.search(r"^\.param l_r3 = \{\(r3_u - ", text, re.M), "pll_lf's R3 length does not use r3_u"
    u = lf.units({"c1": c1 * 1e-12, "c2": c2 * 1e-12, "r2": r2 * 1e3, "c3": c3 * 1e-12, "r3": r3 * 1e3})
    assert u["r3"] == pytest.approx(r3 * 1e3 * c3 * 1e-12 / (u["n3"] * lf.mim_unit(15.5)), rel=1e-9)
    # its T3 is the one that gives 10 dB at 50 MHz with the ring's design lag, within the 3-digit target
    assert u["r3"] * u["c3"] == pytest.approx(lf.t3_with_ring_lag(10, 50e6), rel=2e-3)
    assert lf.reference_attenuation_db(u["r3"] * (u["c3"] + 30e-15), 50e6, lf.RING_LAG_S) >= 10
