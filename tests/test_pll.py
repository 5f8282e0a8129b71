"""Tests of the loop bench's own reading and netlist code (benches/pll.py)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pll  # noqa: E402

NETLIST = """* cells
.subckt pll_lf cp vco vss
* c2-node: nq
xc1 cp vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends pll_lf
.subckt pll_ring vdda vss en vctrl b0 b1 b2 ib ck ph1 ph2 byp
m1 ck en vss vss nfet
.ends pll_ring
"""


def test_figure_reads_the_named_number_only():
    log = "f_low_ghz = 0.62\nf_top_ghz = 1.98\nf_top_ghz_extra = 9\n"
    assert pll.figure(log, "f_top_ghz") == 1.98
    assert pll.figure(log, "f_low_ghz") == 0.62
    with pytest.raises(pll.BenchError, match="prints no"):
        pll.figure(log, "f_bot_ghz")
    with pytest.raises(pll.BenchError, match="not a number"):
        pll.figure("f_bot_ghz = nan-ish\n", "f_bot_ghz")


def test_subckts_split_and_c2_node(tmp_path):
    blocks = pll.subckts(NETLIST)
    assert sorted(blocks) == ["pll_lf", "pll_ring"]
    assert blocks["pll_ring"].splitlines()[-1].startswith(".ends")
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    assert pll.filter_nodes(cells) == "nq"
    cells.write_text(NETLIST.replace("* c2-node: nq\n", "xc2 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"))
    assert pll.filter_nodes(cells) == "nz"
    cells.write_text(NETLIST.replace("* c2-node: nq\n", ""))
    with pytest.raises(pll.BenchError, match="C2"):
        pll.filter_nodes(cells)


def test_netlist_swaps_only_the_named_blocks(tmp_path, monkeypatch):
    full = "".join(f".subckt {b} a b\nr1 a b 1k\n.ends {b}\n" for b in pll.BLOCKS)
    (tmp_path / "cells.spice").write_text(full)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = pll.netlist(["pll_ring", "pll_div"])
    blocks = pll.subckts(text)
    assert sorted(blocks) == sorted(pll.BLOCKS)
    assert "r1 a b 1k" in blocks["pll_cp"]                 # kept from the cells
    assert "r1 a b 1k" not in blocks["pll_ring"]           # taken from the behavioural file
    assert "beh_phase" in blocks["pll_div"] and ".global beh_phase" in text
    assert ".global" not in pll.netlist([])
    (tmp_path / "cells.spice").write_text(full.replace(".subckt pll_cp", ".subckt pll_cpx"))
    with pytest.raises(pll.BenchError, match="pll_cp"):
        pll.netlist([])


def test_behavioural_ring_follows_the_measured_curve(tmp_path, monkeypatch):
    full = "".join(f".subckt {b} a b\nr1 a b 1k\n.ends {b}\n" for b in pll.BLOCKS)
    (tmp_path / "cells.spice").write_text(full)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(pll, "BEH_CURVE", [(0.45, 1.0), (0.9, 1.2), (1.35, 1.35)])
    ring = pll.subckts(pll.netlist(["pll_ring", "pll_div"]))["pll_ring"]
    assert "pwl(v(vctrl,vss), 0.4500, 1.000000e+09, 0.9000, 1.200000e+09, 1.3500, 1.350000e+09)" in ring
    assert pll.BEH_LINE not in ring
    monkeypatch.setattr(pll, "BEH_CURVE", [])
    assert pll.BEH_LINE in pll.subckts(pll.netlist(["pll_ring"]))["pll_ring"]


def test_kit_cells_from_the_kit_netlist(tmp_path, monkeypatch):
    kit = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice"
    kit.mkdir(parents=True)
    (kit / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X a VGND VNB nfet\n.ends\n"
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = pll.kit_cells(["sky130_fd_sc_hd__buf_2"])
    assert ".subckt sky130_fd_sc_hd__buf_2" in text and "inv_1" not in text
    # a cell that the netlist already defines is not added twice
    assert pll.kit_cells(["sky130_fd_sc_hd__buf_2"], text).strip() == ""
    with pytest.raises(pll.BenchError, match="lack"):
        pll.kit_cells(["sky130_fd_sc_hd__buf_16"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(pll.BenchError, match="missing"):
        pll.kit_cells(["sky130_fd_sc_hd__buf_2"])


def test_loop_deck_levels_through_kit_cells(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST)
    for name, value in (("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", "h.spice")):
        monkeypatch.setenv(name, value)
    deck = pll.loop_deck(cells, 5, 0.9, 50e-9, 1e-6, 1e-11, "x.raw", preset=True)
    for name in pll.LEVELS:
        assert f"xl_{name} {name}_in 0 0 vctl vctl {name} sky130_fd_sc_hd__buf_2" in deck
    # band 5 = 101: b0 and b2 high, b1 low
    assert "vb0 b0_in 0 1.8" in deck and "vb1 b1_in 0 0" in deck and "vb2 b2_in 0 1.8" in deck
    # preset, hold and pfd_rst are released together at CLOSE, 3 ns before the first reference edge
    close = "pwl(0 {vdd} 4.700000e-08 {vdd} 4.710000e-08 0)"
    for name in ("preset", "hold", "pfd_rst"):
        assert f"v{name} {name}_in 0 {close}" in deck
    assert "v(xcore.xlf.nq)=0.90000" in deck
    no_preset = pll.loop_deck(cells, 5, 0.9, 50e-9, 1e-6, 1e-11, "x.raw", preset=False)
    assert "vpreset preset_in 0 0" in no_preset


def test_read_pkg_reads_the_controller_constants():
    pkg = pll.read_pkg()
    text = (ROOT / "rtl/jampll_pkg.sv").read_text()
    for name in ("SEARCH_COUNT_CYCLES", "PICK_COUNT_CYCLES"):
        assert f"localparam int {name}" in text and f"= {pkg[name]};" in text


def _run(n_fast, vctrl_slope, errors, preset=False):
    """A synthetic run: clk_out at n_fast edges a divided period of 20 ns, vctrl a ramp."""
    t = np.linspace(0, 1.2e-6, 1_200_001)
    div = 0.9 * (1 + np.sin(2 * np.pi * t / 20e-9 - np.pi / 2 + 1e-3))
    fast = 0.9 * (1 + np.sin(2 * np.pi * n_fast * t / 20e-9 - np.pi / 2 + 1e-3))
    wave = {"time": t, "v(div)": div, "v(clk_out)": fast, "v(xcore.vctrl)": 0.9 + vctrl_slope * t}
    times = 20e-9 * np.arange(1, len(errors) + 1)
    return pll.Run("case", [], 2, 0.9, preset, 19e-9, t[-1], wave, times, np.asarray(errors), 0.0, 0.9)


def test_count_and_sign_known_answers():
    shrinking = 2e-9 * np.exp(-np.arange(40) / 8.0)
    cycles, dv = pll.check_count_and_sign(_run(24, 1e4, shrinking), 1.8)
    assert cycles >= 50 and dv == pytest.approx(1e4 * 5 * 20e-9, rel=1e-6)   # vctrl up 1 mV over 5 cycles
    # the reference late (negative start): vctrl must fall
    pll.check_count_and_sign(_run(24, -1e4, -shrinking), 1.8)
    with pytest.raises(pll.BenchError, match="wrong sign"):
        pll.check_count_and_sign(_run(24, -1e4, shrinking), 1.8)
    with pytest.raises(pll.BenchError, match="wrong sign"):    # vctrl right, but the error grows
        pll.check_count_and_sign(_run(24, 1e4, shrinking[::-1]), 1.8)
    pll.check_count_and_sign(_run(24, 1e4, shrinking[::-1], preset=True), 1.8)  # a frequency step may grow first
    # a preset start is judged by the first compared cycle's pulse: vctrl up 50 mV over that pulse
    # (reference early), then pulled down by a fast ring's frequency error, passes; the 5-cycle reading
    # of a start in lock would call it wrong
    rise_then_fall = _run(24, 0.0, shrinking, preset=True)
    t = rise_then_fall.wave["time"]
    rise_then_fall.wave["v(xcore.vctrl)"] = 0.9 + 0.05 * (t > 21e-9) - 1e6 * np.clip(t - 24e-9, 0, None)
    cycles, dv = pll.check_count_and_sign(rise_then_fall, 1.8)
    assert dv == pytest.approx(0.05, abs=1e-3)
    in_lock = _run(24, 0.0, shrinking)
    in_lock.wave["v(xcore.vctrl)"] = rise_then_fall.wave["v(xcore.vctrl)"]
    with pytest.raises(pll.BenchError, match="first 5 cycles"):
        pll.check_count_and_sign(in_lock, 1.8)
    with pytest.raises(pll.BenchError, match="first compared cycle"):   # vctrl falls over the first pulse
        pll.check_count_and_sign(_run(24, -1e4, shrinking, preset=True), 1.8)
    with pytest.raises(pll.BenchError, match="counted 23"):
        pll.check_count_and_sign(_run(23, 1e4, shrinking), 1.8)


def test_loop_deck_starts_the_ring_under_byp_and_releases_it_first(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST.replace("m1 ck en vss vss nfet", "m1 ck xbank_ngp vss vss nfet"))
    for name, value in (("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", "h.spice")):
        monkeypatch.setenv(name, value)
    deck = pll.loop_deck(cells, 5, 0.9, 600e-9, 1e-6, 1e-11, "x.raw", preset=True)
    release = f"pwl(0 {{vdd}} {pll.T_BYP_RELEASE:.6e} {{vdd}} {pll.T_BYP_RELEASE + 100e-12:.6e} 0)"
    assert f"vbyp byp_in 0 {release}" in deck
    assert pll.T_RING_ON < pll.T_BYP_RELEASE < pll.T_DIV_RELEASE
    assert "v(xcore.xring.xbank_ngp) v(xcore.ib_ring)" in deck
    assert ".options method=trap klu" in deck


def test_gate_node_of_either_form(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(NETLIST.replace("m1 ck en vss vss nfet", "X1 vtop xbank_ngp s vdda pfet"))
    assert pll.gate_node(flat) == "xbank_ngp"
    nested = tmp_path / "nested.spice"
    nested.write_text(NETLIST.replace("m1 ck en vss vss nfet", "xbank vdda vss vctrl b0 b1 b2 ib byp vtop pll_ring_bank")
                      + ".subckt pll_ring_bank vdda vss vctrl b0 b1 b2 ib byp vtop\nr1 ib ngp 1k\n.ends\n")
    assert pll.gate_node(nested) == "xbank.ngp"
    behavioural = tmp_path / "beh.spice"
    behavioural.write_text(NETLIST)
    assert pll.gate_node(behavioural) is None
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(pll.BenchError, match="no pll_ring"):
        pll.gate_node(empty)


def test_gate_step_against_the_operating_point():
    t = np.linspace(0, 1e-6, 100001)
    release = pll.T_BYP_RELEASE + 50e-12
    kick = 1e-3 * np.exp(-t / 0.33e-6) * (t > 1e-9)
    gate = 0.13 + np.where(t < release, kick, -0.5e-3)
    wave = {"time": t, "v(xcore.xring.xbank_ngp)": gate}
    before, after = pll.gate_step(wave, "xbank_ngp")
    assert before == pytest.approx(1e-3 * np.exp(-pll.T_BYP_RELEASE / 0.33e-6), rel=1e-3)
    assert after == pytest.approx(-0.5e-3, rel=1e-6)
    flipped = {"time": t, "v(xcore.xring.xbank_ngp)": 0.26 - gate}
    assert pll.gate_step(flipped, "xbank_ngp") == pytest.approx((-before, -after), rel=1e-6)
    with pytest.raises(pll.BenchError, match="saved no"):
        pll.gate_step(wave, "xbank.ngp")
    short = t < pll.T_BYP_RELEASE + 5e-9
    with pytest.raises(pll.BenchError, match="before byp"):
        pll.gate_step({"time": t[short], "v(xcore.xring.xbank_ngp)": gate[short]}, "xbank_ngp")


def test_run_child_reads_the_childs_own_cpu(tmp_path):
    burn = "import time\nwhile time.process_time() < 0.4: pass\n"
    with open(tmp_path / "out.log", "w") as out:
        code, cpu = pll.run_child([sys.executable, "-c", burn], tmp_path, out, 60)
    assert code == 0 and 0.4 <= cpu < 1.5
    with open(tmp_path / "out.log", "w") as out:
        code, _ = pll.run_child([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, out, 60)
    assert code == 3
    with open(tmp_path / "out.log", "w") as out:
        code, _ = pll.run_child([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, out, 0.5)
    assert code is None
    before = pll.measure.cpu_seconds()
    with open(tmp_path / "out.log", "w") as out:
        pll.run_child([sys.executable, "-c", burn], tmp_path, out, 60)
    assert pll.measure.cpu_seconds() - before >= 0.4
