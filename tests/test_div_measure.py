"""Tests of the div bench's measurement code (benches/chain_measure.py count_errors, f_max): a divider
of known count, a wrong count, a missing edge, unequal results in both orders, and missing input."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import chain_measure as cm  # noqa: E402

PER = 1 / 2.0e9


def divider(n, periods, latency, t0=5e-9, skip=None):
    """ck rising edges and the divider's rising edges (every n-th ck edge, after a latency); skip
    removes one ck edge from the count at the given divider period (a divider that counts n + 1)."""
    ck = t0 + PER * np.arange(n * (periods + 2))
    div, k = [], 0
    for p in range(periods + 1):
        div.append(ck[k] + latency)
        k += n + (1 if skip == p else 0)
    return ck, np.array(div)


@pytest.mark.parametrize("n", [16, 20, 24])
@pytest.mark.parametrize("latency", [0.3 * PER, 1.6 * PER])
def test_right_count_gives_no_error(n, latency):
    ck, div = divider(n, 5, latency)
    errors, checked = cm.count_errors(ck, div, n, 0, 4)
    assert (errors, checked) == (0, 5)


@pytest.mark.parametrize("jitter", [+1, -1])
def test_latency_of_one_ck_period_does_not_flip_the_count(jitter):
    # the divider's edge lands within a fraction of a ps of a ck edge (latency one ck period), on
    # either side of it in turn: the count between the divider's own edges would read n - 1 and
    # n + 1; each period is n
    ck, div = divider(16, 6, PER)
    div = div + jitter * 0.3e-12 * (-1) ** np.arange(div.size)
    assert cm.count_errors(ck, div, 16, 0, 4) == (0, 6)
    # a true n + 1 period in the same set is still caught, and only once
    ck2, div2 = divider(16, 6, PER, skip=3)
    div2 = div2 + jitter * 0.3e-12 * (-1) ** np.arange(div2.size)
    assert cm.count_errors(ck2, div2, 16, 0, 4) == (1, 6)


def test_count_of_n_plus_one_and_wrong_ratio():
    ck, div = divider(20, 5, 0.4 * PER, skip=2)
    assert cm.count_errors(ck, div, 20, 0, 4) == (1, 5)
    ck, div = divider(16, 5, 0.4 * PER)
    assert cm.count_errors(ck, div, 32, 0, 4) == (5, 5)   # a factor of 2 is caught
    assert cm.count_errors(ck, div, 8, 0, 4) == (5, 5)


def test_missing_divider_edges_count():
    ck, div = divider(24, 5, 0.4 * PER)
    assert cm.count_errors(ck, div[:3], 24, 0, 4) == (2, 2)   # two whole periods where four were needed
    assert cm.count_errors(ck, [], 24, 0, 4) == (4, 0)
    # a dropped edge in the middle doubles a period: one error, and one period fewer
    assert cm.count_errors(ck, np.delete(div, 3), 24, 0, 4) == (1, 4)


def test_t_from_drops_earlier_edges():
    ck, div = divider(16, 5, 0.4 * PER)
    assert cm.count_errors(ck, div, 16, div[2], 2) == (0, 3)


def test_count_errors_rejects_garbage():
    with pytest.raises(cm.ChainMeasureError):
        cm.count_errors([], [1e-9, 2e-9], 16, 0, 1)
    with pytest.raises(cm.ChainMeasureError):
        cm.count_errors([1e-9], [1e-9], 0, 0, 1)
    with pytest.raises(cm.ChainMeasureError):
        cm.count_errors([5e-9, 6e-9, 7e-9], [1e-9, 8e-9], 16, 0, 1)   # divider edge before the clock


def test_f_max_both_orders():
    a = [(0.5, 0), (1.0, 0), (1.5, 0), (2.0, 2), (2.5, 0)]
    assert cm.f_max(a) == 1.5
    assert cm.f_max(list(reversed(a))) == 1.5
    assert cm.f_max([(0.5, 1), (1.0, 0)]) == 0.0
    assert cm.f_max([(2.5, 0), (0.5, 0)]) == 2.5
    with pytest.raises(cm.ChainMeasureError):
        cm.f_max([])

