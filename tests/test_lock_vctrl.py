"""Known answers of the lock point on a band's curve (benches/measure.py lock_vctrl)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

GRID = [0.45, 0.55, 0.675, 0.9, 1.125, 1.25, 1.35, 1.8]


def bent(v):
    """A band's curve in GHz, bending over as the ring's does."""
    return 1.55 - 0.6 * np.exp(-(np.asarray(v) - 0.41) / 0.7)


def test_lock_vctrl_follows_a_bent_curve_between_far_points():
    curve = [(v, float(bent(v))) for v in GRID]
    truth = 0.41 - 0.7 * np.log((1.55 - 1.2) / 0.6)
    vctrl, slope = measure.lock_vctrl(curve, 1.2, 0.45, 1.35)
    assert vctrl == pytest.approx(truth, abs=1e-3)
    assert slope == pytest.approx((1.55 - 1.2) / 0.7, rel=0.03)
    # a straight line between the two points around it misses by more than 5 mV
    _, line, _ = measure.pick_band([(0, v, f) for v, f in curve], 1.2, 0.45, 1.35)
    assert abs(line - truth) > 5e-3
    assert measure.lock_vctrl(curve[::-1], 1.2, 0.45, 1.35)[0] == pytest.approx(vctrl)


def test_lock_vctrl_on_a_straight_curve_and_its_refusals():
    line = [(v, 1.0 + 0.4 * v) for v in GRID]
    assert measure.lock_vctrl(line, 1.2, 0.45, 1.35) == pytest.approx((0.5, 0.4), abs=1e-9)
    with pytest.raises(measure.MeasureError, match="does not reach"):
        measure.lock_vctrl(line, 1.2, 0.6, 1.35)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.lock_vctrl([(0.45, 1.1), (0.9, 1.0)], 1.05, 0.45, 1.35)
    with pytest.raises(measure.MeasureError, match="two or more"):
        measure.lock_vctrl([(0.9, 1.2)], 1.2, 0.45, 1.35)
