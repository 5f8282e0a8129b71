"""Known-answer tests of the flow bench's report reading (flow/bench.py)."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import bench  # noqa: E402  (flow/bench.py)

# the route logs are kept as .txt and copied under the name that the flow writes
CASES = ROOT / "tests" / "cases" / "flow"


def copy_case(tmp_path, name="clean"):
    work = tmp_path / name
    shutil.copytree(CASES / name, work)
    (work / "logs" / "5_2_route.txt").rename(work / "logs" / "5_2_route.log")
    return work


def test_clean_run_known_answer(tmp_path):
    figures = bench.collect(copy_case(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(-3.19247)
    assert figures["hold_slack_ns"] == pytest.approx(0.0127897)
    assert figures["route_violations"] == 0
    assert figures["ctrl_power_mw"] == pytest.approx(1.60)
    assert figures["ctrl_area_um2"] == pytest.approx(34040.2)
    assert figures["ctrl_cell_area_um2"] == pytest.approx(16734)
    assert figures["activity"].startswith("div 50.0 MHz")


def test_last_iteration_and_last_antenna_check_are_counted(tmp_path):
    # two DRC violations after the last iteration, one antenna net after the last repair
    figures = bench.collect(copy_case(tmp_path, "dirty"))
    assert figures["route_drc"] == 2
    assert figures["route_antenna"] == 1
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("missing", ["logs/6_report.json", "logs/5_2_route.log", "reports/5_route_drc.rpt",
                                     "reports/7_power.rpt"])
def test_missing_report_fails(tmp_path, missing):
    work = copy_case(tmp_path)
    (work / missing).unlink()
    with pytest.raises(bench.ReportError):
        bench.collect(work)


def test_route_log_without_final_count_fails(tmp_path):
    work = copy_case(tmp_path)
    log = work / "logs" / "5_2_route.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "DRT-0199" not in line))
    with pytest.raises(bench.ReportError):
        bench.collect(work)


def test_drc_report_disagreeing_with_log_fails(tmp_path):
    work = copy_case(tmp_path)
    shutil.copy(CASES / "dirty" / "reports" / "5_route_drc.rpt", work / "reports" / "5_route_drc.rpt")
    with pytest.raises(bench.ReportError):
        bench.collect(work)


def test_metrics_without_hold_slack_fails(tmp_path):
    work = copy_case(tmp_path)
    metrics = work / "logs" / "6_report.json"
    metrics.write_text(metrics.read_text().replace('"finish__timing__hold__ws": 0.0127897,', ""))
    with pytest.raises(bench.ReportError):
        bench.collect(work)


def test_power_report_without_total_fails(tmp_path):
    work = copy_case(tmp_path)
    power = work / "reports" / "7_power.rpt"
    power.write_text(power.read_text().replace("Total ", "Sum "))
    with pytest.raises(bench.ReportError):
        bench.collect(work)
