#!/usr/bin/env python3
"""Merge parallel devices of the ring's extracted netlist: the netlist that the benches simulate.

Magic writes one device for each drawn unit and finger, so a group that the schematic gives as one device
with m = N (a band group of 36 PFET units, say) comes out as N devices. ngspice evaluates each of them on
every iteration: the ring deck took 2.7 times its CPU time with the schematic's groups split into units
(`signoff sim signoff/jampll.toml ring --corner tt`, schematic, 2026-12-21: 378 s against 138 s). This
script writes the same circuit with each set of parallel devices as one device with m = N:

- MOS devices (four nodes and a kit model) are parallel when they have the same model, w, l, gate, bulk
  and the same pair of drain and source nets, in either order (a finger between two others has them
  swapped). The merged device's drain is the set's most common drain net; its ad and pd are the means of
  the members' junctions on that net (as and ps on the other), so that m times them gives the totals.
- Other kit devices (MIM units, resistors) are parallel when model, every parameter and the nets, in
  order, are the same.
- Everything else (the wiring capacitors Cw..., comments, .subckt and .ends) is written as it was.

Nothing is dropped: the number of units before and after, and each parameter's total, are kept (see
tests/test_merge_parallel.py). Usage: merge_parallel.py IN.spice OUT.spice
"""

import re
import sys
from collections import Counter, OrderedDict

MOS_RE = re.compile(r"sky130_fd_pr__[np]fet_", re.I)
JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def join_lines(text):
    """The netlist's logical lines ('+' continuations joined)."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    """(name, nets, model, params) of an X line of a kit device, or None for another line."""
    words = line.split()
    if not words or not words[0][:1].lower() == "x":
        return None
    model_at = next((i for i, w in enumerate(words) if w.lower().startswith("sky130_fd_pr__")), None)
    if model_at is None:
        return None
    params = OrderedDict()
    for w in words[model_at + 1:]:
        if "=" not in w:
            raise MergeError(f"unparsed parameter {w!r} in: {line}")
        k, v = w.split("=", 1)
        params[k.lower()] = v
    return words[0], words[1:model_at], words[model_at], params


def number(text):
    """A SPICE number, with the suffixes Magic writes (u, n, p, f, m, k)."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    if m.group(2) not in scale:
        raise MergeError(f"unknown suffix in {text!r}")
    return float(m.group(1)) * scale[m.group(2)]


def merge_key(nets, model, params):
    mult_free = tuple((k, v) for k, v in params.items() if k not in ("m",) + JUNCTION)
    if MOS_RE.match(model) and len(nets) == 4:
        d, g, s, b = nets
        return ("mos", model.lower(), tuple(sorted((d, s))), g, b, mult_free)
    if any(k in params for k in JUNCTION):
        raise MergeError(f"junction parameters on a device that is not a MOS: {model}")
    return ("dev", model.lower(), tuple(nets), mult_free)


def merge(text):
    """The merged netlist text, and (devices before, devices after)."""
    out, groups, order = [], OrderedDict(), []
    before = 0
    for line in join_lines(text):
        dev = parse_device(line)
        if dev is None:
            out.append(line)
            continue
        before += 1
        name, nets, model, params = dev
        key = merge_key(nets, model, params)
        if key not in groups:
            groups[key] = []
            out.append(("DEVICE", key))
        groups[key].append((name, nets, model, params))
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        members = groups[item[1]]
        name, nets, model, params = members[0]
        units = sum(number(p.get("m", "1")) for _, _, _, p in members)
        if abs(units - round(units)) > 1e-9:
            raise MergeError(f"{name}: a fractional multiplier")
        merged = OrderedDict((k, v) for k, v in params.items() if k != "m")
        if MOS_RE.match(model) and len(nets) == 4:
            drains = Counter(n[0] for _, n, _, _ in members)
            d = drains.most_common(1)[0][0]
            s = nets[2] if nets[0] == d else nets[0]
            nets = [d, nets[1], s, nets[3]]
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            for k in JUNCTION:
                if k in params:
                    # a member whose drain is the merged source gives its source side to ad/pd
                    total = sum(number(p.get(k if n[0] == d else swap[k], "0")) * number(p.get("m", "1"))
                                for _, n, _, p in members)
                    merged[k] = f"{total / units:.6g}"
        text_params = " ".join(f"{k}={v}" for k, v in merged.items())
        mult = f" m={int(round(units))}" if units != 1 else ""
        lines.append(f"{name} {' '.join(nets)} {model} {text_params}{mult}".rstrip())
    return "\n".join(lines) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1])
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        if ".subckt" not in text.lower():
            raise MergeError(f"{argv[1]} holds no subcircuit")
        merged, before, after = merge(text)
    except (OSError, MergeError) as err:
        print(f"merge_parallel: {err}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(f"* {argv[2]}: written by layout/merge_parallel.py from {argv[1]} "
                f"({before} devices merged into {after})\n")
        f.write(merged)
    print(f"merge_parallel: {before} devices -> {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
