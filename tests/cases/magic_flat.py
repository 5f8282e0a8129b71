"""Fixture generator for the jitter bench's tests: writes a hierarchical SPICE subcircuit (by default
pll_ring of circuits/pll_ring.spice) as ONE flat subcircuit in the form that Magic's extraction gives:
    - the block's ports in the schematic's order, the header split over a continuation line;
    - every kit device renumbered X0, X1, ... in a shuffled order (fixed seed), its sizes as parameters
      (ad/pd/as/ps/w/l in Magic's order), no comments;
    - a sub-instance's inner net n of instance xbank named xbank_n ('/' of a hierarchical name as '_');
      the top level's own nets keep their names;
    - a group of m = N units as N separate devices (m removed);
    - with swap=True (default), about half the transistors with drain and source written in the other
      order, as an extraction writes a symmetric device's ends (all here have ad = as, pd = ps);
    - the schematic's estimated wire loads as Cw capacitors to vss, and with extra=True a few more Cw
      capacitors (to vss and between nets) as the extraction adds them.
It is independent of benches/jitter.py (its own parser), so the tests compare two readings. Each flat
device's origin (the schematic's instance path and unit number) is returned beside the text, since the
flat netlist itself keeps no trace of it. The text is generated at test time and not committed;
`python tests/cases/magic_flat.py OUT.spice` writes it for a scratch run of the jitter bench.
"""

import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def _blocks(text):
    """{name: (ports, [element words])} of every .subckt in text, comments dropped, lines joined."""
    lines, cur = [], None
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            cur += " " + line[1:]
            continue
        if cur is not None:
            lines.append(cur)
        cur = line
    if cur is not None:
        lines.append(cur)
    blocks, name = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            blocks[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            blocks[name][1].append(words)
    return blocks


def flat_devices(blocks, top):
    """[(origin path, unit, element letter, nodes, model, params)] of top, sub-instances walked down."""
    out = []

    def walk(name, prefix, mapping, where=""):
        ports, elements = blocks[name]
        for words in elements:
            inst = words[0]
            args = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            net = lambda n: mapping.get(n, n if not prefix else f"{prefix}_{n}")  # noqa: E731
            if inst.startswith("x") and args[-1] in blocks:
                sub_ports = blocks[args[-1]][0]
                walk(args[-1], f"{prefix}_{inst}" if prefix else inst,
                     dict(zip(sub_ports, [net(n) for n in args[:-1]])), f"{where}{inst}.")
                continue
            path = where + inst
            if inst.startswith("x"):
                nodes, model = args[:-1], args[-1]
            else:   # C and R elements: two nodes and a value
                nodes, model = args[:2], args[2]
            mult = 1
            kept = []
            for p in params:
                key, value = p.split("=", 1)
                if key == "m":
                    mult = int(float(value))
                else:
                    kept.append((key, value))
            for unit in range(mult):
                out.append((path, unit, inst[0], [net(n) for n in nodes], model, kept))

    walk(top, "", {})
    return out


MAGIC_ORDER = ("ad", "pd", "as", "ps", "w", "l")


def magic_flat(text, top="pll_ring", extra=False, swap=True, seed=7):
    """(flat netlist text, {flat instance name (lower case): (origin path, unit)})."""
    blocks = _blocks(text)
    ports = blocks[top][0]
    devices = flat_devices(blocks, top)
    rng = random.Random(seed)
    rng.shuffle(devices)
    body, origin = [], {}
    k = c = 0
    for path, unit, letter, nodes, model, params in devices:
        if letter == "c":
            body.append(f"Cw{c} {' '.join(nodes)} {model}")
            c += 1
            continue
        if swap and "fet" in model and rng.random() < 0.5:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]     # a symmetric device's ends, either order
        order = sorted(params, key=lambda kv: MAGIC_ORDER.index(kv[0]) if kv[0] in MAGIC_ORDER else 99)
        body.append(f"X{k} {' '.join(nodes)} {model} " + " ".join(f"{a}={b}" for a, b in order))
        origin[f"x{k}"] = (path, unit)
        k += 1
    if extra:
        nets = sorted({n for line in body for n in line.split()[1:3] if "=" not in n} - {"vss", "0"})
        for n in rng.sample(nets, 6):
            body.append(f"Cw{c} {n} vss {rng.uniform(0.2, 3):.4f}e-16")
            c += 1
        a, b = rng.sample(nets, 2)
        body.append(f"Cw{c} {a} {b} 1.2345e-17")
    half = len(ports) // 2
    head = [f"* {top}, extracted by Magic (test form, generated by tests/cases/magic_flat.py)",
            f".subckt {top} {' '.join(ports[:half])}", f"+ {' '.join(ports[half:])}"]
    return "\n".join(head + body + [f".ends {top}"]) + "\n", origin


def renumbered_rows(text):
    """Number of X and C element lines of a flat netlist (for a quick look at a generated file)."""
    return len(re.findall(r"^[XC]", text, re.M))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: magic_flat.py OUT.spice (pll_ring of circuits/pll_ring.spice, flat, no extra capacitors)")
        sys.exit(2)
    flat, _ = magic_flat((ROOT / "circuits/pll_ring.spice").read_text())
    Path(sys.argv[1]).write_text(flat)
    print(f"{sys.argv[1]}: {renumbered_rows(flat)} elements")
