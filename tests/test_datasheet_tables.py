"""Datasheet table generator"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_tables  # noqa: E402

CASES = ROOT / "tests/cases/results"
LIMITS = [CASES / "limits.toml"]
PENDING = """# pending
# ---- rows not met
jampll:spec:setup_slack   the flow is not built
# ---- parts not built
duty-bench      stretch row duty_cycle: the buffer deck is not built
"""
TEMPLATE = """# datasheet

Text before.

<!-- datasheet_tables results begin -->
old table
<!-- datasheet_tables results end -->

<!-- datasheet_tables cold-start begin -->
<!-- datasheet_tables cold-start end -->

<!-- datasheet_tables power begin -->
<!-- datasheet_tables power end -->

<!-- datasheet_tables pending begin -->
<!-- datasheet_tables pending end -->

Text after.
"""


def table(lines):
    return {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[1:-1]] for line in lines[2:]}


def results(values, pending_text=PENDING, tmp_path=None):
    """The results table; the rows that the case has no figures for, but for setup_slack and duty_cycle, are
    given a pending row."""
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    runs = datasheet_tables.read_runs(values)
    rows = datasheet_tables.limits(LIMITS)
    entries = datasheet_tables.read_pending(pending)
    entries += [("", f"jampll:spec:{name}", "not run") for name in rows
                if name not in runs and name not in ("setup_slack", "duty_cycle")]
    return table(datasheet_tables.results(rows, runs, entries))


def test_worst_corner_figure_and_margin(tmp_path):
    rows = results([(CASES / "values.csv", "case run")], tmp_path=tmp_path)
    assert rows["range_high"][2:9] == ["1.319 GHz", "ss_hot", "0.119 GHz", "extracted", "`ring` deck", "extracted ring",
                                       "case run"]
    assert rows["jitter"][2:6] == ["3.59 ps", "ff_hot", "8.41 ps", "schematic"]


def test_a_missed_row_has_a_negative_margin(tmp_path):
    row = results([(CASES / "values.csv", "case run")], tmp_path=tmp_path)["power"]
    assert row[2] == "17.5 mW (missed)" and row[4] == "-1.5 mW"


def test_a_row_without_figures_names_its_pending_row(tmp_path):
    rows = results([(CASES / "values.csv", "case run")], tmp_path=tmp_path)
    assert rows["duty_cycle (stretch)"][2] == "not measured (a stretch row gates nothing)" and rows["duty_cycle (stretch)"][8] == "pending: `duty-bench`"
    fewer = tmp_path / "values.csv"
    fewer.write_text("row,where,value,unit,netlist\nrange_high,tt,1.6,GHz,extracted\npower,tt,3.8,mW,schematic\n")
    rows = results([(fewer, "case run")], pending_text=PENDING + "jampll:spec:jitter  its bench failed\n",
                   tmp_path=tmp_path)
    assert rows["jitter"][2] == "not measured, so not met" and rows["jitter"][8] == "pending: `jampll:spec:jitter`"


def test_a_row_without_figures_or_reason_fails(tmp_path):
    with pytest.raises(datasheet_tables.TableError, match="duty_cycle"):
        results([(CASES / "values.csv", "case run")], pending_text="# nothing\n", tmp_path=tmp_path)


def test_a_later_file_replaces_the_rows_it_holds(tmp_path):
    newer = tmp_path / "values.csv"
    newer.write_text("row,where,value,unit,netlist\njitter,tt,4.2,ps,schematic\n")
    rows = results([(CASES / "values.csv", "first"), (newer, "second")], tmp_path=tmp_path)
    assert rows["jitter"][2:4] == ["4.2 ps", "tt"] and rows["jitter"][8] == "second"
    assert rows["range_high"][8] == "first"


def test_the_copied_ci_run_reads_as_the_readme_table(tmp_path):
    values = [(CASES / "ci_29df6a5_worst.csv", "CI run of 29df6a5"), (CASES / "gate_7d8d430.csv", "gate runs of 7d8d430")]
    pending = tmp_path / "pending"
    pending.write_text(PENDING.replace("duty-bench", "offset-bench      stretch row static_phase_error: not built\n"
                                       "duty-bench"))
    runs = datasheet_tables.read_runs(values)
    rows = datasheet_tables.limits([ROOT / "signoff/jampll.limits.toml", ROOT / "signoff/ring.limits.toml"])
    entries = datasheet_tables.read_pending(pending)
    entries += [("", f"jampll:spec:{name}", "not built") for name in ("hold_slack", "routed_clean")]
    made = table(datasheet_tables.results(rows, runs, entries))
    assert made["phase_margin"][2:5] == ["54.06 deg", "ff_cold", "9.06 deg"]
    assert made["no_runt"][2:5] == ["44.37 %", "ss_hot", "4.37 %"] and made["no_runt"][8] == "gate runs of 7d8d430"
    assert made["ref_spur"][4] == "29.82 dB"
    assert made["ref_loss_flag"][4] == "1 cycle"
    assert made["extracted_range_high"][5] == "layout"
    cold = table(datasheet_tables.cold_start(runs, ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]))
    assert [cold[c][1] for c in cold] == ["12.11 us"] * 5


def test_rewrite_replaces_only_the_blocks(tmp_path):
    made = {name: [f"new {name}"] for name in datasheet_tables.BLOCKS}
    text = datasheet_tables.rewrite(TEMPLATE, made)
    assert "old table" not in text and "new results" in text and "new pending" in text
    assert text.startswith("# datasheet\n\nText before.") and text.endswith("Text after.\n")
    assert datasheet_tables.rewrite(text, made) == text


def test_rewrite_needs_every_block_once():
    made = {name: ["x"] for name in datasheet_tables.BLOCKS}
    with pytest.raises(datasheet_tables.TableError, match="power"):
        datasheet_tables.rewrite(TEMPLATE.replace("<!-- datasheet_tables power end -->\n", ""), made)
    with pytest.raises(datasheet_tables.TableError, match="results"):
        datasheet_tables.rewrite(TEMPLATE + "<!-- datasheet_tables results begin -->\n", made)


def test_a_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\njitter,tt,n/a,ps,schematic\n")
    with pytest.raises(datasheet_tables.TableError):
        datasheet_tables.read_runs([(bad, "run")])


def test_a_pending_row_without_reason_fails(tmp_path):
    bad = tmp_path / "pending"
    bad.write_text("lonely-key\n")
    with pytest.raises(datasheet_tables.TableError, match="lonely-key"):
        datasheet_tables.read_pending(bad)


def test_command_line_writes_the_blocks_and_exits_one_on_a_missing_file(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(TEMPLATE)
    pending = tmp_path / "pending"
    rows = datasheet_tables.limits(LIMITS)
    runs = datasheet_tables.read_runs([(CASES / "values.csv", "case run")])
    pending.write_text("".join(f"jampll:spec:{name}  not run\n" for name in rows if name not in runs))
    command = [sys.executable, str(ROOT / "doc/datasheet_tables.py"), "--limits", str(LIMITS[0]), "--pending",
               str(pending), "--datasheet", str(sheet), "--values", str(CASES / "values.csv"), "case run"]
    print(" ".join(command))
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    text = sheet.read_text()
    assert "| range_high | ≥ 1.2 GHz | 1.319 GHz | ss_hot |" in text and "Generated by `doc/datasheet_tables.py`" in text
    run = subprocess.run(command[:-2] + [str(tmp_path / "none.csv"), "case run"], capture_output=True, text=True)
    assert run.returncode == 1 and "none.csv" in run.stderr
