"""Known-answer tests of the bias bench's triode margins (benches/bias_post.py)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_post as bp  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "bias_margins.txt"


def data(cp=(0.4, 0.15), ring=(0.2, 0.1), div=(0.3, 0.12), pfd=(0.3, 0.12)):
    return "\n".join(f"triode out {n} vds {v[0]} vdsat {v[1]}"
                     for n, v in (("cp", cp), ("ring", ring), ("div", div), ("pfd", pfd)))


def run(tmp_path, text, capsys):
    log = tmp_path / "run.log"
    log.write_text(text)
    code = bp.main(["bias_post.py", str(log)])
    return code, capsys.readouterr()


def figures(out):
    return {k.strip(): float(v) for k, v in (ln.split("=") for ln in out.splitlines() if "=" in ln)}


# ---------------- margins of known device states

def test_case_log_known_margins(capsys):
    # Vds - Vdsat in mV: 268.175, 55.9, 209.6, and -50 for the pfd output (a device in triode)
    code = bp.main(["bias_post.py", str(CASE)])
    out = capsys.readouterr()
    got = figures(out.out)
    assert got["margin_cp_mv"] == pytest.approx(268.18, abs=0.01)
    assert got["margin_ring_mv"] == pytest.approx(55.90, abs=0.01)
    assert got["margin_div_mv"] == pytest.approx(209.60, abs=0.01)
    assert got["margin_pfd_mv"] == pytest.approx(-50.0, abs=0.01)
    assert got["margin_min_mv"] == pytest.approx(-50.0, abs=0.01)
    assert code == 1 and "ib_pfd" in out.err and "triode" in out.err


def test_sign_and_scale():
    # vds above vdsat is a positive margin, in mV (a swapped sign or a missing 1e3 fails)
    m = bp.margins_mv({"cp": (0.25, 0.1), "ring": (0.1, 0.25), "div": (0.3, 0.3), "pfd": (1.0, 0.0)})
    assert m["cp"] == pytest.approx(150.0)
    assert m["ring"] == pytest.approx(-150.0)
    assert m["div"] == pytest.approx(0.0, abs=1e-9)
    assert m["pfd"] == pytest.approx(1000.0)


def test_worst_picked_in_both_orders():
    assert bp.worst({"cp": 30.0, "ring": 12.0}) == ("ring", 12.0)
    assert bp.worst({"ring": 12.0, "cp": 30.0}) == ("ring", 12.0)
    assert bp.worst({"cp": 12.0, "ring": 30.0}) == ("cp", 12.0)
    assert bp.worst({"ring": 30.0, "cp": 12.0}) == ("cp", 12.0)


def test_all_saturated_passes(tmp_path, capsys):
    code, out = run(tmp_path, "noise\n" + data() + "\nflat_ring_pct = 5.4\n", capsys)
    got = figures(out.out)
    assert code == 0
    assert got["margin_ring_mv"] == pytest.approx(100.0)
    assert got["margin_min_mv"] == pytest.approx(100.0)
    assert "least triode margin: ib_ring" in out.out


@pytest.mark.parametrize("name", bp.OUTPUTS)
def test_each_output_in_triode_fails(tmp_path, capsys, name):
    states = {"cp": (0.4, 0.15), "ring": (0.2, 0.1), "div": (0.3, 0.12), "pfd": (0.3, 0.12)}
    states[name] = (0.13, 0.14)
    code, out = run(tmp_path, data(**states), capsys)
    assert code == 1
    assert figures(out.out)["margin_min_mv"] == pytest.approx(-10.0)
    assert f"ib_{name}" in out.err


# ---------------- missing or garbled input fails

def test_missing_log_fails(tmp_path, capsys):
    assert bp.main(["bias_post.py", str(tmp_path / "none.log")]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_output_fails(tmp_path, capsys):
    text = "\n".join(ln for ln in data().splitlines() if " ring " not in ln)
    code, out = run(tmp_path, text, capsys)
    assert code == 1 and "ring" in out.err and "margin_" not in out.out


def test_repeated_output_fails(tmp_path, capsys):
    code, out = run(tmp_path, data() + "\ntriode out cp vds 0.5 vdsat 0.1\n", capsys)
    assert code == 1 and "twice" in out.err


@pytest.mark.parametrize("line", ["triode out cp vds 0.41 vdsat",
                                  "triode out cp vds abc vdsat 0.1",
                                  "triode out cp vds nan vdsat 0.1",
                                  "triode out gate vds 0.4 vdsat 0.1"])
def test_garbled_line_fails(tmp_path, capsys, line):
    text = "\n".join(ln for ln in data().splitlines() if " cp " not in ln) + "\n" + line + "\n"
    code, out = run(tmp_path, text, capsys)
    assert code == 1 and "margin_" not in out.out


def test_empty_log_fails(tmp_path, capsys):
    code, out = run(tmp_path, "", capsys)
    assert code == 1
