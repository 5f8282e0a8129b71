"""Crossings summary against logs of known verdicts"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import summary  # noqa: E402

SOURCE = ROOT / "tests" / "cases" / "crossings"


def _cases():
    """The hand-written logs, copied under the BENCH.CORNER.log names that summary.py reads."""
    import shutil
    import tempfile
    folder = Path(tempfile.mkdtemp(prefix="crossings-cases-"))
    for case in SOURCE.glob("*.txt"):
        shutil.copy(case, folder / (case.stem + ".log"))
    return folder


CASES = _cases()


def test_met_rows_pass():
    assert summary.main(["summary.py", str(CASES), "pump", "bias", "--", "ff_hot_low_vdd"]) == 0


def test_rows_read_with_status():
    found = summary.verdicts(CASES, ["pump"], ["ss_cold_rc_low"])
    assert [(row, status) for _, _, row, status, _ in found] == [("hold_tristate", "met"), ("pump_window", "missed")]
    assert "49.1572 %" in found[1][4]


def test_missed_row_fails_in_either_order():
    assert summary.main(["summary.py", str(CASES), "pump", "--", "ss_cold_rc_low", "ff_hot_low_vdd"]) == 1
    assert summary.main(["summary.py", str(CASES), "pump", "--", "ff_hot_low_vdd", "ss_cold_rc_low"]) == 1


def test_not_measured_fails():
    found = summary.verdicts(CASES, ["pump"], ["ff_hot_low_vdd_rc_high"])
    assert {status for *_, status, _ in found} == {"not measured"}
    assert summary.main(["summary.py", str(CASES), "pump", "--", "ff_hot_low_vdd_rc_high"]) == 1


def test_missing_log_fails():
    found = summary.verdicts(CASES, ["gate"], ["ff_hot_low_vdd"])
    assert found[0][3] == "not run"
    assert summary.main(["summary.py", str(CASES), "gate", "--", "ff_hot_low_vdd"]) == 1


def test_crashed_bench_fails():
    found = summary.verdicts(CASES, ["ring"], ["ff_hot_low_vdd"])
    assert found[0][3] == "no figures"
    assert summary.main(["summary.py", str(CASES), "ring", "--", "ff_hot_low_vdd"]) == 1


def test_bench_without_rows_passes_on_its_figures():
    found = summary.verdicts(CASES, ["bias"], ["ff_hot_low_vdd"])
    assert found == [("ff_hot_low_vdd", "bias", "-", "no rows", "i_cp_ua=9.9778, i_ring_ua=12.239")]


def test_bad_arguments():
    assert summary.main(["summary.py", str(CASES), "pump"]) == 2
    assert summary.main(["summary.py", str(CASES), "--", "tt"]) == 2
