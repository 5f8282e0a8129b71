"""Results table generator"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import results_table  # noqa: E402

CASES = ROOT / "tests/cases/results"


def rows():
    text = results_table.table(results_table.limits([CASES / "limits.toml"]), results_table.read_values(CASES / "values.csv"))
    return {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[1:-1]] for line in text.splitlines()[2:]}


def test_worst_under_a_min_is_the_smallest():
    row = rows()["range_high"]
    assert row[2] == "1.319 GHz" and row[3] == "ss_hot" and row[4] == "1.319 … 1.8"


def test_worst_under_a_max_is_the_largest():
    row = rows()["jitter"]
    assert row[2] == "3.59 ps" and row[3] == "ff_hot" and row[4] == "2.86 … 3.59"


def test_a_missed_row_says_so():
    assert rows()["power"][2] == "17.5 mW (missed)"


def test_a_row_without_values_is_not_measured():
    row = rows()["duty_cycle (stretch)"]
    assert row[1] == "48 … 52 %" and row[2] == "not measured"


def test_worst_of_a_two_sided_row_is_the_nearest_to_either_bound():
    points = [("s1", 51.27), ("s2", 45.93), ("s3", 49.0)]
    assert results_table.worst(points, 48, 52) == ("s2", 45.93)
    assert results_table.worst([("s1", 51.9), ("s2", 48.5)], 48, 52) == ("s1", 51.9)


def test_a_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\njitter,tt,n/a,ps,schematic\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)


def test_a_missing_column_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,value\njitter,3.1\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)


def test_command_line_exits_one_on_a_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "doc/results_table.py"), str(tmp_path / "none.csv"),
                          str(CASES / "limits.toml")], capture_output=True, text=True)
    assert run.returncode == 1
