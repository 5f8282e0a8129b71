"""Known answers of the duty bench's measurement (benches/duty.py) on synthetic waveforms, written
for the run by tests/cases/duty/make_cases.py (waveforms are not committed)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import chain_measure as cm  # noqa: E402
import duty  # noqa: E402
import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases" / "duty"))
import make_cases  # noqa: E402

VDD = 1.8
T_READ = 3e-9


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("duty_cases")
    make_cases.main(folder)
    return folder


def figures(cases, name, cycles=24):
    print(f"case {name}: {cycles} cycles from {T_READ * 1e9:g} ns")
    return duty.figures(measure.read_raw(cases / f"{name}.raw"), VDD, T_READ, cycles)


def test_even_clock(cases):
    found = figures(cases, "even")
    assert found["duty_pct"] == pytest.approx(50.0, abs=1e-6)
    assert found["ck_duty_pct"] == pytest.approx(50.0, abs=1e-6)
    assert found["f_ck_ghz"] == pytest.approx(1.2, rel=1e-9)
    assert len(found["cycles"]) == 24


def test_one_short_period_is_the_figure(cases):
    found = figures(cases, "low")
    assert found["duty_pct"] == pytest.approx(47.5, abs=1e-6)
    assert found["duty_mean_pct"] == pytest.approx((23 * 51.0 + 47.5) / 24, abs=1e-6)
    assert found["ck_duty_pct"] == pytest.approx(49.0, abs=1e-6)


def test_farthest_from_fifty_wins_either_side(cases):
    found = figures(cases, "high")
    assert found["duty_pct"] == pytest.approx(52.6, abs=1e-6)
    assert sorted(found["cycles"])[0] == pytest.approx(48.2, abs=1e-6)
    assert duty.worst_duty([49.0, 51.5, 47.9]) == pytest.approx(47.9)
    assert duty.worst_duty([51.9, 48.0]) == pytest.approx(48.0)


def test_periods_before_the_read_are_left_out(cases):
    found = figures(cases, "early")
    assert found["duty_pct"] == pytest.approx(50.5, abs=1e-6)


def test_frequency_of_a_slow_clock(cases):
    found = figures(cases, "slow")
    assert found["f_ck_ghz"] == pytest.approx(1.1, rel=1e-9)
    assert found["duty_pct"] == pytest.approx(50.0, abs=1e-6)


def test_runt_is_judged_as_its_own_period(cases):
    # the runt's rise splits a period: 0.5 of 0.75 period high, then 0.05 of 0.25 (20 %)
    found = figures(cases, "runt")
    assert found["duty_pct"] == pytest.approx(20.0, abs=1e-6)
    assert max(found["cycles"]) == pytest.approx(100 * 0.5 / 0.75, abs=1e-6)


def test_too_few_periods_fail(cases):
    with pytest.raises(cm.ChainMeasureError, match="whole periods"):
        figures(cases, "even", cycles=40)


def test_nothing_to_judge_fails(cases):
    with pytest.raises(cm.ChainMeasureError):
        duty.worst_duty([])
    with pytest.raises(cm.ChainMeasureError):
        duty.worst_duty([50.0, np.nan])
