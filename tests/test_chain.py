"""Tests of benches/chain.py's netlist reading: the ring's band filter gate found by connectivity in the
schematic (nested) and in an extracted (flat) netlist, and refused where it is missing or not unique."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import chain  # noqa: E402

CASES = (ROOT / "tests/cases/ring_byp_nets.spice").read_text()


def test_band_gate_in_the_schematic():
    assert chain.band_gate_net((ROOT / "circuits/pll_ring.spice").read_text()) == "xbank.ngp"


def test_band_gate_in_a_flat_netlist_with_swapped_ends():
    assert chain.band_gate_net(CASES) == "net_7"


def test_band_gate_follows_ports_down():
    text = (".subckt top a b g\nxin b g a inner\n.ends\n"
            ".subckt inner q gate p\nm1 mid gate p p nfet_model w=1 l=1\n.ends\n")
    assert chain.band_gate_net(text, cell="top", gate_port="g", other_port="a") == "xin.mid"


@pytest.mark.parametrize("cell", ["ring_without", "ring_twice", "no_such_cell"])
def test_band_gate_missing_or_twice_fails(cell):
    with pytest.raises(chain.BenchError):
        chain.band_gate_net(CASES, cell=cell)


def test_band_gate_empty_netlist_fails():
    with pytest.raises(chain.BenchError):
        chain.band_gate_net("")
