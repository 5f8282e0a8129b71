"""Shared running code of the clock chain's command benches (benches/gate.py, benches/divrange.py):
ngspice in batch mode, a deck from the corner's header, the cells and a bench body, the band bits, and
the ring's band filter gate found in the cells' netlist.
Each bench measures what it needs itself, in its own $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.fit import FitError  # noqa: E402  (the model's deck runner serves these benches too)
from model.fit import ngspice as fit_ngspice  # noqa: E402


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff (signoff sim signoff/jampll.toml BENCH)")
    return value


def ngspice(deck, name, workdir, minutes=30):
    """Run one ngspice deck in batch mode in workdir; returns its log. The model's runner
    (model/fit.py: stdout and stderr apart, the same failure patterns), its failure raised as this
    bench's."""
    try:
        return fit_ngspice(deck, name, workdir, minutes)
    except FitError as error:
        raise BenchError(str(error)) from None


def deck_body(path):
    """A bench deck without its title line and without includes of cells (the header gives those)."""
    lines = Path(path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include $"))


def deck(title, body_path):
    """Title, the corner's header and the cells' netlist, then the body of the named deck."""
    return "\n".join([f"* {title} at {env('SIGNOFF_CORNER')}", f".include {env('SIGNOFF_HEADER')}",
                      f".include {env('SIGNOFF_NETLIST')}", deck_body(body_path)]) + "\n"


def bits(band):
    if not 0 <= band <= 7:
        raise BenchError(f"band {band} is not 0 .. 7")
    return [(band >> i) & 1 for i in range(3)]


def band_params(band, vdd):
    """The band bits' sources (full-rail levels) for a stim file."""
    return [f"vb{i} b{i}s 0 {vdd * b:.4f}" for i, b in enumerate(bits(band))]


def netlist_cards(text):
    """The cards of a SPICE netlist in lower case: continuation lines joined, comments dropped."""
    cards = []
    for line in text.lower().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return cards


def band_gate_net(text, cell="pll_ring", gate_port="byp", other_port="ib"):
    """The ring's band filter gate as a net path inside an instance of `cell` (e.g. 'xbank.ngp' in the
    schematic, 'xbank_ngp' in the flat extracted netlist): the channel end, other than the ib port, of
    the one transistor whose gate is the byp port. Subcircuits of the netlist are followed down."""
    subckts, current = {}, None
    for card in netlist_cards(text):
        words = card.split()
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith(("x", "m")):
            subckts[current][1].append(words)
    if cell not in subckts or gate_port not in subckts[cell][0] or other_port not in subckts[cell][0]:
        raise BenchError(f"the netlist has no subcircuit {cell} with ports {gate_port} and {other_port}")

    found = []

    def walk(name, gate, other, prefix, depth):
        if depth > 10:
            raise BenchError(f"subcircuit {name} nests deeper than 10 levels")
        for words in subckts[name][1]:
            nodes = [w for w in words[1:] if "=" not in w]
            model, nodes = nodes[-1], nodes[:-1]
            if model in subckts:
                ports = subckts[model][0]
                if len(ports) != len(nodes):
                    raise BenchError(f"{words[0]} in {name}: {len(nodes)} nodes for {model}'s {len(ports)} ports")
                mapping = dict(zip(nodes, ports))
                if gate in mapping:
                    walk(model, mapping[gate], mapping.get(other), f"{prefix}{words[0]}.", depth + 1)
            elif "fet" in model and len(nodes) == 4 and nodes[1] == gate and other in (nodes[0], nodes[2]):
                end = nodes[2] if nodes[0] == other else nodes[0]
                found.append(f"{prefix}{end}")

    walk(cell, gate_port, other_port, "", 0)
    if len(found) != 1:
        raise BenchError(f"{len(found)} transistors of {cell} have {gate_port} at their gate and {other_port} "
                         "at a channel end, not one")
    return found[0]
