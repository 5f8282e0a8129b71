"""Lock gain bench measurement: synthetic records of known slope and balance, and broken records"""

import filecmp
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/lock_gain"
sys.path.insert(0, str(ROOT / "benches"))
import lock_gain_post  # noqa: E402

# load the generator by its path, since other case folders have a make_cases.py of their own
SPEC = importlib.util.spec_from_file_location("lock_gain_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_cases)


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines if "=" in line)}


def points(lines, p_units):
    rows = [line.split() for line in lines if line.startswith(f"point p {p_units} ")]
    return [(float(words[4]), float(words[6])) for words in rows]


@pytest.fixture
def known(tmp_path):
    folder = tmp_path / "known"
    shutil.copytree(CASES / "known", folder)
    return folder


def test_known_slope_and_balance():
    found = figures(lock_gain_post.analyse(CASES / "known"))
    for p_units in (6, 5, 4):
        print(f"P = {p_units}: slope {found[f'lock_gain_ua_p{p_units}']} uA, balance {found[f'balance_ps_p{p_units}']} ps")
        near = make_cases.NEAR[p_units]
        assert found[f"lock_gain_ratio_p{p_units}"] == pytest.approx(near, rel=1e-3)
        assert found[f"lock_gain_ua_p{p_units}"] == pytest.approx(near * make_cases.ICP[p_units] * 1e6, rel=1e-3)
        assert found[f"balance_ps_p{p_units}"] == pytest.approx(make_cases.ZERO[p_units] * 1e12, abs=0.01)
        assert found[f"vctrl_v_p{p_units}"] == pytest.approx(0.92508, abs=2e-5)


def test_phase_at_the_pins_and_charge_of_the_last_cycles():
    # the div pin is high for less of the period than ref, and the first three cycles carry DN kicks
    found = points(lock_gain_post.analyse(CASES / "known"), 6)
    print(f"P = 6 points: {found}")
    assert [phase for phase, _ in found] == pytest.approx(sorted(p * 1e12 for p in make_cases.PIN_PHASES), abs=1e-3)
    for phase, charge in found:
        assert charge == pytest.approx(make_cases.charge(6, phase * 1e-12) * 1e15, abs=1e-3)


def test_far_points_do_not_set_the_slope(tmp_path):
    # the balance near 0 ps: five points inside the knee, the two far ones beyond 35 ps on the shallower slope
    phases = (-140e-12, 60e-12, -45e-12, -30e-12, -15e-12, 0.0, 15e-12)
    make_cases.write_case(tmp_path, "wide", (6, 5, 4), phases, None)
    found = figures(lock_gain_post.analyse(tmp_path / "wide"))
    print(f"wide: ratio at P = 6 {found['lock_gain_ratio_p6']}")
    assert found["lock_gain_ratio_p6"] == pytest.approx(1.6, rel=1e-3)


def test_run_order_does_not_matter():
    assert figures(lock_gain_post.analyse(CASES / "shuffled")) == figures(lock_gain_post.analyse(CASES / "known"))


def test_slope_in_both_orders():
    rows = [(-30e-12, -3e-15), (-15e-12, 0.0), (0.0, 3e-15), (15e-12, 6e-15), (100e-12, 9e-15)]
    for order in (rows, rows[::-1]):
        assert lock_gain_post.slope_at(order, -15e-12) == pytest.approx(200e-6, rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("falling", "does not rise"),
    ("missing_file", "lock_gain_run_3: missing"),
    ("garbled", "garbled line"),
    ("unfinished", "did not finish"),
])
def test_broken_cases_fail(case, message):
    print(f"case {case}: must fail with '{message}'")
    with pytest.raises(lock_gain_post.BenchError, match=message):
        lock_gain_post.analyse(CASES / case)


def test_unbracketed_balance_fails(tmp_path):
    phases = (-140e-12, -120e-12, -100e-12, -90e-12, -80e-12, -70e-12, -60e-12)
    make_cases.write_case(tmp_path, "far", (6, 5, 4), phases, None)
    with pytest.raises(lock_gain_post.BenchError, match="bracket"):
        lock_gain_post.analyse(tmp_path / "far")


def test_too_few_near_points_fail(tmp_path):
    make_cases.write_case(tmp_path, "sparse", (6, 5, 4), (-140e-12, -60e-12, -30e-12, 20e-12, 60e-12), None)
    with pytest.raises(lock_gain_post.BenchError, match="needs three"):
        lock_gain_post.analyse(tmp_path / "sparse")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def drop_ratio(folder, p_units):
    manifest = folder / "lock_gain_runs.txt"
    lines = [line for line in manifest.read_text().splitlines() if f" p {p_units} " not in line]
    manifest.write_text("\n".join(lines).replace("end 21", "end 14") + "\n")


def flat_div(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join([*row[:3], "0.0", row[4]]) for row in rows) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda f: (f / "lock_gain_runs.txt").unlink(), "missing"),
    (lambda f: edit(f / "lock_gain_runs.txt", "lock_gain_runs 1", "lock_gain_runs 2"), "header"),
    (lambda f: edit(f / "lock_gain_runs.txt", "end 21", "end 22"), "end line says"),
    (lambda f: edit(f / "lock_gain_runs.txt", " icp ", " ibias "), "expected icp"),
    (lambda f: edit(f / "lock_gain_runs.txt", "vdd 1.8", "vdd nan"), "not finite"),
    (lambda f: edit(f / "lock_gain_runs.txt", " p 6 ", " p 7 "), "not 4, 5 or 6"),
    (lambda f: edit(f / "lock_gain_runs.txt", "icp 2.400000e-04", "icp 2.000000e-04"), "is not 6 x 40 uA"),
    (lambda f: edit(f / "lock_gain_runs.txt", "tstop 1.2", "tstop 0.5"), "whole cycles"),
    (lambda f: drop_ratio(f, 4), "no runs at P = 4"),
    (lambda f: (f / "lock_gain_run_2").write_text(
        "\n".join((f / "lock_gain_run_2").read_text().splitlines()[:-40]) + "\n"), "covers"),
    (lambda f: (f / "lock_gain_run_0").write_text("1 2 3\n4 5 6\n"), "5 columns"),
    (lambda f: flat_div(f / "lock_gain_run_4"), "div edges"),
])
def test_broken_records_fail(known, change, message):
    change(known)
    with pytest.raises(lock_gain_post.BenchError, match=message):
        lock_gain_post.analyse(known)


def test_script_prints_no_figure_on_failure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/lock_gain_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert "missing" in done.stderr


def test_committed_cases_match_their_generator(tmp_path):
    for name, (ratios, phases, change) in make_cases.CASES.items():
        make_cases.write_case(tmp_path, name, ratios, phases, change)
        compare = filecmp.dircmp(CASES / name, tmp_path / name)
        print(f"case {name}: {len(compare.same_files)} files compared")
        assert not compare.left_only and not compare.right_only
        assert filecmp.cmpfiles(CASES / name, tmp_path / name, compare.common_files, shallow=False)[1:] == ([], [])
