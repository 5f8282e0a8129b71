"""Offset bench measurement: synthetic records of known crossing, and broken records, which must fail"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/offset"
sys.path.insert(0, str(ROOT / "benches"))
import offset_post  # noqa: E402


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines if "=" in line)}


def points(lines):
    return [(float(words[2]), float(words[4])) for words in (line.split() for line in lines) if words[0] == "point"]


@pytest.mark.parametrize("case, signed, bracketed", [
    ("bracketed", 17.0, 1), ("negative", -35.0, 1), ("extrapolated", 60.0, 0)])
def test_known_crossing(case, signed, bracketed):
    print(f"case {case}: crossing {signed:+.1f} ps")
    found = figures(offset_post.analyse(CASES / case))
    assert found["static_phase_signed_ps"] == pytest.approx(signed, abs=0.01)
    assert found["static_phase_ps"] == pytest.approx(abs(signed), abs=0.01)
    assert found["bracketed"] == bracketed
    assert found["charge_gain_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert found["charge_gain_ua"] == pytest.approx(360.0, rel=1e-3)
    assert found["vctrl_v"] == pytest.approx(0.92508, abs=2e-5)


def test_first_cycle_never_read():
    # the first cycle carries a 300 ps DN kick (72 fC); the read cycle holds 240 uA x 1.5 x (phase - 17 ps)
    charges = dict(points(offset_post.analyse(CASES / "bracketed")))
    assert charges[-20.0] == pytest.approx(-13.32, abs=1e-3)
    assert charges[20.0] == pytest.approx(1.08, abs=1e-3)


def test_run_order_does_not_matter(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "bracketed", folder)
    manifest = folder / "offset_runs.txt"
    lines = manifest.read_text().splitlines()
    runs = [line for line in lines if line.startswith("run ")]
    rest = [line for line in lines if not line.startswith("run ")]
    manifest.write_text("\n".join(rest[:-1] + runs[::-1] + rest[-1:]) + "\n")
    assert figures(offset_post.analyse(folder))["static_phase_signed_ps"] == pytest.approx(17.0, abs=0.01)


def test_crossing_in_both_orders():
    rising = [(-20e-12, -10e-15), (10e-12, 2e-15), (30e-12, 9e-15)]
    for order in (rising, rising[::-1]):
        zero, first, second, bracketed = offset_post.crossing(order)
        assert zero == pytest.approx(5e-12, rel=1e-9)
        assert (first[0], second[0], bracketed) == (-20e-12, 10e-12, True)


def test_noise_split_crossing_is_one():
    split = [(-20e-12, -10e-15), (19.8e-12, 0.02e-15), (20e-12, -0.01e-15), (40e-12, 7e-15)]
    zero = offset_post.crossing(split)[0]
    assert 19.8e-12 < zero < 20.1e-12


def test_crossings_far_apart_fail():
    with pytest.raises(offset_post.BenchError, match="more than one crossing"):
        offset_post.crossing([(-20e-12, -5e-15), (0.0, 5e-15), (20e-12, -1e-15), (40e-12, 6e-15)])


def test_falling_charge_fails(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "bracketed", folder)
    for path in folder.glob("offset_run_*"):
        rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
        path.write_text("\n".join(f"{t} {-float(i):.6e} {v}" for t, i, v in rows) + "\n")
    with pytest.raises(offset_post.BenchError, match="does not rise"):
        offset_post.analyse(folder)


def test_two_runs_at_one_phase_fail():
    with pytest.raises(offset_post.BenchError, match="one phase"):
        offset_post.crossing([(-20e-12, -5e-15), (20e-12, 5e-15), (20e-12, 5e-15)])


def broken(tmp_path, edit):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "bracketed", folder)
    edit(folder)
    return folder


@pytest.mark.parametrize("edit, message", [
    (lambda f: (f / "offset_run_1").unlink(), "missing"),
    (lambda f: (f / "offset_runs.txt").unlink(), "missing"),
    (lambda f: (f / "offset_runs.txt").write_text((f / "offset_runs.txt").read_text().replace("end 3\n", "")), "no end line"),
    (lambda f: (f / "offset_runs.txt").write_text((f / "offset_runs.txt").read_text().replace("end 3", "end 4")), "end line says"),
    (lambda f: (f / "offset_runs.txt").write_text((f / "offset_runs.txt").read_text().replace(" icp ", " ibias ")), "expected icp"),
    (lambda f: (f / "offset_runs.txt").write_text((f / "offset_runs.txt").read_text().replace("vdd 1.8", "vdd nan")), "not finite"),
    (lambda f: (f / "offset_runs.txt").write_text("offset_runs 1\nrun offset_run_0 tref 2e-8\nend 1\n"), "garbled"),
    (lambda f: (f / "offset_run_2").write_text((f / "offset_run_2").read_text().replace("0.000000e+00 9.250000e-01", "nan 9.25e-01", 1)), "non-finite"),
    (lambda f: (f / "offset_run_0").write_text("\n".join((f / "offset_run_0").read_text().splitlines()[:-6]) + "\n"), "covers"),
    (lambda f: (f / "offset_run_0").write_text("1 2\n3 4\n"), "3 columns"),
])
def test_broken_records_fail(tmp_path, edit, message):
    with pytest.raises(offset_post.BenchError, match=message):
        offset_post.analyse(broken(tmp_path, edit))


def test_one_run_fails(tmp_path):
    def keep_one(folder):
        manifest = folder / "offset_runs.txt"
        lines = [line for line in manifest.read_text().splitlines() if not line.startswith(("run offset_run_1", "run offset_run_2"))]
        manifest.write_text("\n".join(lines).replace("end 3", "end 1") + "\n")
    with pytest.raises(offset_post.BenchError, match="two phases"):
        offset_post.analyse(broken(tmp_path, keep_one))


def test_short_run_fails():
    run = {"file": "r", "tref": 20e-9, "tr": 2e-9, "tstop": 22e-9}
    with pytest.raises(offset_post.BenchError, match="two at least"):
        offset_post.read_window(run)


def test_script_prints_no_figure_on_failure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/offset_post.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "=" not in done.stdout
    assert "missing" in done.stderr
