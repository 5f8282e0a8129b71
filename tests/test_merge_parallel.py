"""Known answers for layout/merge_parallel.py, which merges the extracted ring's parallel devices."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_parallel", ROOT / "layout" / "merge_parallel.py")
mp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mp)

CASE = (ROOT / "tests" / "cases" / "merge_parallel_in.spice").read_text()


def devices(text):
    out = {}
    for line in mp.join_lines(text):
        dev = mp.parse_device(line)
        if dev:
            out[dev[0]] = dev
    return out


def test_groups_and_counts():
    merged, before, after = mp.merge(CASE)
    assert (before, after) == (11, 6)
    devs = devices(merged)
    # four fingers, drain/source swapped on alternate ones: one device, m = 4, drain d1
    name, nets, model, params = devs["X0"]
    assert nets == ["d1", "g", "s1", "vdda"] and params["m"] == "4" and params["w"] == "6"
    # junction totals kept, each on its own net: d1's side of every finger adds up in ad
    assert float(params["ad"]) * 4 == pytest.approx(1.74 + 0.87 + 0.87 + 1.74)
    assert float(params["as"]) * 4 == pytest.approx(0.87 + 0.87 + 0.87 + 0.87)
    assert float(params["pd"]) * 4 == pytest.approx(12.58 + 6.29 + 6.29 + 12.58)
    # another group on other nets stays apart; another width stays apart
    assert devs["X4"][3]["m"] == "2" and devs["X4"][1][0] == "d2"
    assert "m" not in devs["X6"][3] and devs["X6"][3]["w"] == "4"
    # MIM units in parallel merge; resistors in series do not
    assert devs["X7"][3]["m"] == "2"
    assert "X9" in devs and "X10" in devs and "m" not in devs["X9"][3]


def test_wiring_and_frame_kept():
    merged, _, _ = mp.merge(CASE)
    assert "Cw0 a vss 6.2306e-16" in merged and "Cw1 d1 s1 1.5e-16" in merged
    assert merged.splitlines()[3].startswith(".subckt blk") or ".subckt blk vdda vss a b" in merged
    assert merged.strip().endswith(".ends blk")


def test_drain_is_most_common():
    text = CASE.replace("X0 d1 g s1", "X0 s1 g d1").replace("X2 d1 g s1", "X2 s1 g d1")
    merged, _, _ = mp.merge(text)
    # now s1 is the drain of three of four fingers: it leads, and ad follows the new drain side
    name, nets, model, params = devices(merged)["X0"]
    assert nets[0] == "s1" and nets[2] == "d1"
    assert float(params["as"]) * 4 == pytest.approx(0.87 + 0.87 + 0.87 + 1.74)


def test_garbled_input_fails(tmp_path):
    with pytest.raises(mp.MergeError):
        mp.merge("X0 a b vss sky130_fd_pr__res_high_po_0p35 l\n")
    with pytest.raises(mp.MergeError):
        mp.merge("+ continuation first\n")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert mp.main(["merge_parallel.py", str(empty), str(tmp_path / "out.spice")]) == 1
    assert mp.main(["merge_parallel.py", str(tmp_path / "missing.spice"), str(tmp_path / "o.spice")]) == 1
