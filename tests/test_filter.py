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
