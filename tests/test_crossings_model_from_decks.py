"""Model from finished decks: tristate left out only where the pump was off before hold"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import model_from_decks  # noqa: E402

VDD = 1.8
ICP = 240e-6


def hold_case(current_before, fall_ns, tail=0.0):
    """hold rises at 1 ns; the current falls linearly to tail over fall_ns after it."""
    t = np.linspace(0, 4e-9, 4001)
    hold = np.where(t >= 1e-9, VDD, 0.0)
    i = np.where(t < 1e-9, current_before,
                 np.maximum(current_before * (1 - (t - 1e-9) / (fall_ns * 1e-9)), tail))
    return t, hold, i


def test_pump_on_gives_the_bench_time():
    t, hold, i = hold_case(ICP, 0.5)
    assert model_from_decks.tristate_or_nan(t, hold, i, VDD, ICP) == pytest.approx(0.495e-9, abs=2e-12)


def test_weak_pump_gives_nan():
    t, hold, i = hold_case(0.3 * ICP, 0.5)
    assert math.isnan(model_from_decks.tristate_or_nan(t, hold, i, VDD, ICP))


def test_pump_still_on_at_the_end_still_fails():
    t, hold, i = hold_case(ICP, 0.5, tail=0.5 * ICP)
    with pytest.raises(model_from_decks.pump_post.DataError):
        model_from_decks.tristate_or_nan(t, hold, i, VDD, ICP)


def test_deck_that_has_not_run_fails(tmp_path):
    (tmp_path / "ring").mkdir()
    (tmp_path / "ring" / "ring.log").write_text("f_top_ghz = 1.5\n")
    assert model_from_decks.logs_of_finished_decks(tmp_path, {"ring": None}) == {"ring": "f_top_ghz = 1.5\n"}
    with pytest.raises(model_from_decks.model.fit.FitError):
        model_from_decks.logs_of_finished_decks(tmp_path, {"ring": None, "pump": None})
