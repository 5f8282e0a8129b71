"""Tests of the loop bench's own reading and netlist code (benches/pll.py)."""
import sys
from pathlib import Path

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
