"""The jitter bench reads pll_ring by connectivity: the same noise group, held-node signs and starving
devices on the hierarchical schematic (circuits/pll_ring.spice) and on a flat, renumbered, Magic-style
netlist of it (tests/cases/magic_flat.py: one subcircuit, X0.., xbank_ngp.., each m = N group as N
devices, Cw capacitors); and a garbled or missing netlist fails."""
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import jitter  # noqa: E402
import pll  # noqa: E402
from magic_flat import magic_flat  # noqa: E402

HIER = (ROOT / "circuits/pll_ring.spice").read_text()
HELD = ["x0", "x1", "x2", "vtop"]


def noise_name(path, element):
    """The ngspice noise name of a pll_ring device inside the decks' instance xr."""
    if element.kind == "mos":
        return f"m.xr.{path}.m{element.model}"
    return f"r.xr.{path}.x0.rbody"  # a kit resistor, as ngspice names its body inside the kit's subcircuit


@pytest.fixture(scope="module")
def forms():
    flat, origin = magic_flat(HIER, extra=True)
    return jitter.Ring(pll.subckts(HIER)), jitter.Ring(pll.subckts(flat)), flat, origin


def test_flat_form_is_what_an_extraction_gives(forms):
    hier, flat, text, origin = forms
    assert "pll_ring_bank" not in text and text.count(".subckt") == 1
    assert all(p.startswith("x") and p[1:].isdigit() for p, e in flat.elements.items() if e.kind != "cap")
    assert any(n == "xbank_ngp" for e in flat.elements.values() for n in e.nodes)
    # every unit of every m = N group is its own device: 18 keep-alive units, 40 + 40 V-to-I units ...
    units = Counter(path for path, _ in origin.values())
    assert units["xbank.xmka"] == 18 and units["xbank.xmvo"] == 40 and units["xbank.xmu2"] == 44
    assert units["xp0"] == 1
    mos_h = sum(1 for e in hier.elements.values() if e.kind == "mos")
    mos_f = sum(1 for e in flat.elements.values() if e.kind == "mos")
    assert mos_f == sum(units[p] for p, e in hier.elements.items() if e.kind == "mos") and mos_f >= mos_h + 180
    # the schematic has no wire loads (the drawn ring's extraction carries them): the 7 added wiring
    # capacitors (one between two nets) are read
    assert sum(1 for p in flat.elements if p.startswith("cw")) == 7


def test_every_device_has_the_same_group_on_both_forms(forms):
    hier, flat, _, origin = forms
    assert set(p for p, _ in origin.values()) == {p for p, e in hier.elements.items() if hier.elements[p].kind != "cap" or "mim" in hier.elements[p].model}
    # some devices with an end on the rail are written source first (as an extraction may): the signs below
    # must not care
    assert any(flat.elements[f].nodes[0] == "vtop" and hier.elements[h].nodes[0] != "vtop"
               for f, (h, _) in origin.items() if hier.elements[h].kind == "mos")
    groups = Counter()
    for fpath, (hpath, _) in origin.items():
        fe, he = flat.elements[fpath], hier.elements[hpath]
        assert fe.kind == he.kind and fe.model == he.model
        g_flat = jitter.classify(noise_name(fpath, fe), flat)
        g_hier = jitter.classify(noise_name(hpath, he), hier)
        assert g_flat == g_hier, f"{fpath} ({hpath}): {g_flat} flat, {g_hier} hierarchical"
        assert (jitter.held_signs(noise_name(fpath, fe), flat, HELD)
                == jitter.held_signs(noise_name(hpath, he), hier, HELD))
        groups[g_hier] += 1
    # known answers on the schematic: the stages, their en switches and matches are the ring's
    ring = sorted(p for p, g in hier.groups.items() if g == "ring" and hier.elements[p].kind != "cap")
    assert ring == sorted(f"{d}{k}" for d in ("xp", "xn", "xne", "xpe") for k in range(3))
    assert hier.groups["xcc0"] == "ring"            # the restorer's coupling MIM sits on x0
    for path in ("xbank.xmka", "xbank.xsu2", "xbank.xmv", "xbank.xrf", "xmcs", "xrb0", "xs0p", "xd0n"):
        assert hier.groups[path] == "starve", path
    # a pull-up's rail end is its source: -1 there, +1 on the ring node
    assert jitter.held_signs("m.xr.xp1.msky130_fd_pr__pfet_01v8_lvt", hier, HELD)["vtop"] == -1.0
    assert groups["ring"] == 12 + 3 and groups["starve"] > 250     # and the three coupling MIMs


def test_starvers_are_the_same_current_on_both_forms(forms):
    hier, flat, _, origin = forms
    want = {"xbank.xmka", "xbank.xsu0", "xbank.xsu1", "xbank.xsu2", "xbank.xmvo", "xbank.xsv0",
            "xbank.xsv1", "xbank.xsv2", "xmcs"}
    assert {p for p, _ in hier.starvers()} == want
    # the flat form: every unit of each (the drain currents then add to the same starving current)
    got = Counter(origin[p][0] for p, _ in flat.starvers())
    assert set(got) == want and got["xbank.xmka"] == 18 and got["xbank.xmvo"] == 40 and got["xmcs"] == 1
    assert dict(flat.starvers()) == {p: flat.elements[p].model for p, _ in flat.starvers()}


def test_probe_exposes_the_ring_nodes_of_the_flat_form(forms):
    _, _, text, _ = forms
    probe = jitter.ring_probe(text, ("x0", "x1", "x2", "vtop"))
    head = probe.splitlines()[0].split()
    assert head[:2] == [".subckt", "pll_ring_probe"]
    # the Magic header's continuation line is joined; the ring nodes follow the block's ports in order
    assert not probe.splitlines()[1].startswith("+")
    assert head[2:] == ["vdda", "vss", "en", "vctrl", "b0", "b1", "b2", "ib", "ck", "ph1", "ph2", "byp",
                     "x0", "x1", "x2", "vtop"]
    # the probe reads back as a ring with the same devices
    back = jitter.Ring(pll.subckts(probe.replace("pll_ring_probe", "pll_ring")))
    assert back.groups == jitter.Ring(pll.subckts(text)).groups


def test_garbled_or_missing_flat_netlist_fails(forms):
    _, _, text, _ = forms
    with pytest.raises(jitter.JitterError, match="no subcircuit pll_ring"):
        jitter.Ring(pll.subckts(""))
    with pytest.raises(jitter.BenchError, match="no pll_ring"):
        jitter.ring_probe("", ("x0",))
    lines = text.splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.startswith("X") and "pfet" in ln)
    cut = lines[:k] + [" ".join(lines[k].split()[:3])] + lines[k + 1:]        # a device line cut short
    with pytest.raises(jitter.JitterError):
        jitter.Ring(pll.subckts("\n".join(cut)))
    unknown = text.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__widget", 1)
    with pytest.raises(jitter.JitterError, match="neither a subcircuit"):
        jitter.Ring(pll.subckts(unknown))
    # an extraction that lost the ring's net names (the instance X0 still spells x0): no ring node
    renamed = "\n".join(ln if ln.startswith(".") else " ".join(("n_x0" if w == "x0" and i else w)
                                                               for i, w in enumerate(ln.split()))
                        for ln in lines)
    with pytest.raises(jitter.JitterError, match="no net"):
        jitter.Ring(pll.subckts(renamed))
    with pytest.raises(jitter.BenchError, match="no node x0"):
        jitter.ring_probe(renamed, ("x0", "x1", "x2", "vtop"))
    # a continuation line with nothing before it, and a stray element kind
    with pytest.raises(jitter.JitterError, match="continuation"):
        jitter.element_lines("+ a b\nX0 a b c d sky130_fd_pr__nfet_01v8")
    with pytest.raises(jitter.JitterError, match="may not hold"):
        jitter.Ring(pll.subckts(text.replace("Cw0 ", "V99 ", 1)))
    # two devices of one name (a merge of two extractions)
    dup = text.replace("X1 ", "X0 ", 1)
    with pytest.raises(jitter.JitterError, match="twice"):
        jitter.Ring(pll.subckts(dup))
