"""Tests of the loop bench's own reading and netlist code (benches/pll.py)."""
import shutil
import subprocess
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
    # the points of the curve, with a monotone cubic's samples every 10 mV between them
    assert "pwl(v(vctrl,vss), 0.4500, 1.000000e+09, 0.4600, " in ring
    assert ", 0.9000, 1.200000e+09, 0.9100, " in ring and ", 1.3500, 1.350000e+09)" in ring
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
    deck = pll.loop_deck(cells, 5, 0.9, 2e-9, 1e-6, 1e-11, "x.raw", preset=True)
    for name in pll.LEVELS:
        assert f"xl_{name} {name}_in 0 0 vctl vctl {name} sky130_fd_sc_hd__buf_2" in deck
    # band 5 = 101: b0 and b2 high, b1 low
    assert "vb0 b0_in 0 1.8" in deck and "vb1 b1_in 0 0" in deck and "vb2 b2_in 0 1.8" in deck
    # preset, hold and pfd_rst wait until the run's timing releases them together at CLOSE
    for name in ("preset", "hold", "pfd_rst"):
        assert f"v{name} {name}_in 0 pwl(0 {{vdd}} 1.0 {{vdd}} 1.000000001 0)" in deck
        assert f"alter @v{name}[pwl] = [ 0 1.8 $&tclose 1.8 $&tclose2 0 ]" in deck
    assert "v(xcore.xlf.nq)=0.90000" in deck
    assert deck.index("tran 1p 1.000000e-06 0 1.0000e-11") < deck.index("alter @vref[pulse]") < deck.index("write x.raw")
    no_preset = pll.loop_deck(cells, 5, 0.9, 2e-9, 1e-6, 1e-11, "x.raw", preset=False)
    assert "vpreset preset_in 0 0" in no_preset and "alter @vpreset" not in no_preset


def _timing_deck(tmp_path, lead, step_at, div_source, free_div=None, t_stop=0.7e-6):
    """A deck of timing_lines alone: clk_out at 1.2 GHz, div from div_source, hold released at CLOSE."""
    lines = ["* timing", ".param vdd=1.8", *pll.reference_lines(step_at), "rref refsrc ref_clk 100",
             "cref ref_clk 0 1f", f"vck clk_out 0 pulse(0 1.8 0.1n 20p 20p {1 / 2.4e9 - 20e-12:.6e} {1 / 1.2e9:.6e})",
             div_source, "rdiv div 0 1k", f"vhold hold 0 pwl(0 1.8 {pll.IDLE_UNTIL} 1.8 {pll.IDLE_UNTIL + 1e-9} 0)",
             "rhold hold 0 1k", ".control", "save all",
             *pll.timing_lines(lead, t_stop, 10e-12, ["hold"], step_at, free_div), "write t.raw", ".endc", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(lines) + "\n")
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    wave = pll.measure.read_raw(tmp_path / "t.raw")
    ref = pll.measure.rising_edges(wave["time"], wave["v(ref_clk)"], 0.9)
    hold = pll.measure.rising_edges(wave["time"], 1.8 - wave["v(hold)"], 0.9)
    return pll.read_timing(out.stdout), ref, hold


def test_timing_lines_place_the_reference_from_the_run(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    period = 24 / 1.2e9
    # the divider held low to its release, then rising 4.3 ns after it and every 24 ck periods
    div1 = pll.T_DIV_RELEASE + 4.3e-9
    div = f"vdiv div 0 pulse(0 1.8 {div1 - 10e-12:.6e} 20p 20p {period / 2:.6e} {period:.6e})"
    timing, ref, hold = _timing_deck(tmp_path, 2e-9, 3, div)
    assert timing["div1"] == pytest.approx(div1, abs=2e-12)
    assert timing["div_period"] == pytest.approx(period, abs=5e-12)
    # the first edge 2 ns before the second divider edge, three edges, then the reference 2 ns earlier
    expected = div1 + period - 2e-9 + pll.T_REF * np.arange(6) - 2e-9 * (np.arange(6) >= 3)
    assert ref[:6] == pytest.approx(expected, abs=5e-12)
    assert hold[0] == pytest.approx(expected[0] - 3e-9, abs=60e-12)
    # a behavioural divider runs from t = 0: its period is read from its own edge before div1
    div = f"vdiv div 0 pulse(0 1.8 {div1 - 10e-12 - 26 * period:.6e} 20p 20p {period / 2:.6e} {period:.6e})"
    timing, ref, _ = _timing_deck(tmp_path, 0.0, None, div, free_div=period * 1.01)
    assert timing["div1"] == pytest.approx(div1, abs=2e-12)
    assert ref[:4] == pytest.approx(div1 + period + pll.T_REF * np.arange(4), abs=5e-12)


def test_read_timing_and_start_length():
    got = pll.read_timing("x\ntiming div1 5.15E-07 div_period 2E-08 ref1 5.33E-07\ny\n")
    assert got == {"div1": 5.15e-7, "div_period": 2e-8, "ref1": 5.33e-7}
    with pytest.raises(pll.BenchError, match="no timing line"):
        pll.read_timing("timing div1 5.15E-07\n")
    with pytest.raises(pll.BenchError, match="unread"):
        pll.read_timing("timing div1 5.15E-07 div_period nan-ish ref1 5.33E-07\n")
    assert pll.start_length(1.2e9) == pytest.approx(pll.T_DIV_RELEASE + 29 / 1.2e9)


def test_read_pkg_reads_the_controller_constants():
    pkg = pll.read_pkg()
    text = (ROOT / "rtl/jampll_pkg.sv").read_text()
    for name in ("SEARCH_COUNT_CYCLES", "PICK_COUNT_CYCLES"):
        assert f"localparam int {name}" in text and f"= {pkg[name]};" in text


def _run(n_fast, vctrl_slope, errors, preset=False, step_at=0):
    """A synthetic run: clk_out at n_fast edges a divided period of 20 ns, vctrl a ramp."""
    t = np.linspace(0, 1.2e-6, 1_200_001)
    div = 0.9 * (1 + np.sin(2 * np.pi * t / 20e-9 - np.pi / 2 + 1e-3))
    fast = 0.9 * (1 + np.sin(2 * np.pi * n_fast * t / 20e-9 - np.pi / 2 + 1e-3))
    wave = {"time": t, "v(div)": div, "v(clk_out)": fast, "v(xcore.vctrl)": 0.9 + vctrl_slope * t}
    times = 20e-9 * np.arange(1, len(errors) + 1)
    return pll.Run("case", [], 2, 0.9, preset, 19e-9, t[-1], wave, times, np.asarray(errors), 0.0, 0.9,
                   step_at=step_at)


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


def test_count_and_sign_after_a_step_in_lock():
    # 21 edges in lock, then the reference 2 ns early: vctrl rises from the step on
    errors = np.r_[np.full(21, 20e-12), 2e-9 * np.exp(-np.arange(15) / 4.0)]
    run = _run(24, 0.0, errors, step_at=21)
    t = run.wave["time"]
    run.wave["v(xcore.vctrl)"] = 0.9 - 2e3 * np.clip(t - 10e-9, 0, 5e-9) + 1e4 * np.clip(t - run.times[21], 0, None)
    cycles, dv = pll.check_count_and_sign(run, 1.8)
    assert dv == pytest.approx(1e4 * 5 * 20e-9, rel=1e-6)      # the fall in lock before the step is not read
    with pytest.raises(pll.BenchError, match="after the step at compared edge 21"):
        pll.check_count_and_sign(_run(24, 0.0, -errors, step_at=21), 1.8)
    with pytest.raises(pll.BenchError, match="too few"):
        pll.check_count_and_sign(_run(24, 1e4, errors[:24], step_at=21), 1.8)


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


def test_smooth_curve_keeps_the_points_and_has_no_slope_steps():
    curve = [(0.45, 1.09064), (0.55, 1.11076), (0.675, 1.14993), (0.9, 1.23503), (1.125, 1.32562), (1.8, 1.52487)]
    dense = pll.smooth_curve(curve)
    v, f = map(np.asarray, zip(*dense))
    for point in curve:
        assert point[1] == pytest.approx(float(np.interp(point[0], v, f)), abs=1e-12)
    assert np.all(np.diff(v) > 0) and np.all(np.diff(f) > 0) and np.max(np.diff(v)) <= 0.01 + 1e-12
    slope = np.diff(f) / np.diff(v)
    assert np.max(np.abs(np.diff(slope))) < 0.05        # GHz/V from one 10 mV segment to the next
    # the dense curve crosses 1.2 GHz where lock_vctrl puts the lock point
    assert float(np.interp(1.2, f, v)) == pytest.approx(pll.measure.lock_vctrl(curve, 1.2, 0.45, 1.35)[0], abs=2e-5)
