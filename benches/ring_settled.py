#!/usr/bin/env python3
"""Ring settled: the ring deck's frequencies against the ring started as the controller starts it.

    ring_settled.py run                      under signoff (settled/ring_settled.toml, bench settled): runs the
                                             ring deck at the corner, then three of its points for 12 us each
    ring_settled.py summary FOLDER CORNER..  reads FOLDER/CORNER.log of each corner and prints the table;
                                             exit 1 when a corner or point is missing or differs by over 0.5 %

The three points are the 1.2 GHz lock point (band and vctrl as the ring deck's figures pick them),
range_high's point (band 7 at vdd - 0.45 V) and the point with the largest start step on the band gate.
Each settled run starts pll_bias and the ring together, holds byp high for 4 us and reads ck's frequency
over the last 50 ns of 12 us. Every run that fails, and every input that is missing or garbled, raises
SettledError (exit 1).
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ring_post  # noqa: E402  (the ring deck's own figures, tested in tests/test_ring_post.py)

LIMIT_PCT = 0.5
LOCK_GHZ = 1.2
LABELS = ("lock", "high", "step")
STEP_MIN_S, STEP_MAX_S = 7e-12, 20e-12
GATE_PROBE = "xr.xbank.ngp"


class SettledError(RuntimeError):
    pass


def max_step_s(f_ghz):
    """The ring deck's step for a point whose frequency is known to 1.5 x: >= 50 steps a cycle, 7 .. 20 ps."""
    if not f_ghz > 0:
        raise SettledError(f"no step for a frequency of {f_ghz} GHz")
    return min(STEP_MAX_S, max(STEP_MIN_S, 1 / (50 * 1.5 * f_ghz * 1e9)))


def probe_names(deck, netlist):
    """The deck with the band gate's probe renamed where pll_ring is Magic's flat extraction (x1/n as x1_n)."""
    ring = re.search(r"^\.subckt\s+pll_ring\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if ring is None:
        raise SettledError("the cells' netlist has no pll_ring")
    flat = GATE_PROBE.split(".", 1)[1].replace(".", "_")
    if re.search(rf"\s{re.escape(flat)}(\s|$)", ring.group(0), re.M):
        return deck.replace(GATE_PROBE, "xr." + flat)
    if not re.search(r"^xbank\s", ring.group(0), re.M | re.I):
        raise SettledError("pll_ring has neither xbank nor a flat xbank_ngp net: the band gate can't be probed")
    return deck


def deck_body(path):
    """A deck's lines after its title."""
    return "\n".join(Path(path).read_text().splitlines()[1:]) + "\n"


def ngspice(deck, name, folder, minutes):
    """Run one deck in batch mode in folder; its log. A failed run raises. ngspice's start-up file is
    signoff's (SPICE_USERINIT_DIR), so that the ring deck runs here exactly as in the ring bench."""
    env("SPICE_USERINIT_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        try:
            code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise SettledError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|fatal|aborted|singular matrix|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if code != 0 or bad:
        raise SettledError(f"{name}: ngspice failed (exit {code}); see {log}: {bad[:3]}")
    return text


def points_to_check(vdd, points, fig):
    """[(label, band, vctrl, deck_ghz)]: the lock point at 1.2 GHz, range_high's point and the largest start
    step's point, from the ring deck's parsed points and figures. A point chosen twice is run once, its labels
    joined by '+' (high+step)."""
    curves = ring_post.curves(points)
    band, vctrl, _ = fig["locks"][LOCK_GHZ]
    if vctrl is None:
        raise SettledError(f"band {band} does not reach {LOCK_GHZ} GHz inside the window: no lock point")
    chosen = [("lock", band, vctrl, ring_post.interpolate(curves[band], vctrl)),
              ("high", 7, vdd - ring_post.WINDOW_EDGE, fig["f_high_ghz"])]
    (band, vctrl), _, _ = fig["start_step"]
    chosen.append(("step", band, vctrl, ring_post.at(curves[band], vctrl)))
    out = []
    for label, band, vctrl, f in chosen:
        same = [k for k, (_, b, v, _) in enumerate(out) if b == band and abs(v - vctrl) < ring_post.TOL_V]
        if same:
            old = out[same[0]]
            out[same[0]] = (old[0] + "+" + label,) + old[1:]
        else:
            out.append((label, band, vctrl, f))
    return out


def gate_before_v(points, band, vctrl):
    """The band gate before en rose (the ring deck's G0) at the grid point of band nearest vctrl."""
    near = [(abs(v - vctrl), v) for b, v in points if b == band]
    if not near:
        raise SettledError(f"the ring deck has no point in band {band}")
    return points[(band, min(near)[1])]["gate_v"][0]


def read_window(path):
    """(time, ck, gate, vtop) columns of the settled run's wrdata file (one time column, names first)."""
    path = Path(path)
    if not path.is_file():
        raise SettledError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise SettledError(f"unparsed line in {path}: {line.strip()!r}") from None
        if len(values) != 4 or not all(math.isfinite(v) for v in values):
            raise SettledError(f"line in {path} is not four numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise SettledError(f"{path} holds {len(rows)} samples")
    return [list(column) for column in zip(*rows)]


def rising_crossings(time, wave, level):
    """Times at which wave rises through level, by straight lines between samples."""
    if any(t1 <= t0 for t0, t1 in zip(time, time[1:])):
        raise SettledError("samples are not in time order")
    out = []
    for t0, t1, v0, v1 in zip(time, time[1:], wave, wave[1:]):
        if v0 < level <= v1:
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def window_frequency_ghz(time, wave, level):
    """Mean frequency over the window from its rising crossings of level, in GHz."""
    crossings = rising_crossings(time, wave, level)
    if len(crossings) < 3:
        raise SettledError(f"{len(crossings)} rising crossings of {level} V in the window")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]) / 1e9


def mean(time, wave):
    """Time average of wave over the window (trapezoids)."""
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(time, time[1:], wave, wave[1:]))
    return area / (time[-1] - time[0])


def diff_pct(settled_ghz, deck_ghz):
    """The ring deck's frequency against the settled ring's, in % of the settled."""
    return 100.0 * (deck_ghz - settled_ghz) / settled_ghz


def settled_line(label, band, vctrl, deck_ghz, settled_ghz, gate_mv, vtop_v):
    return (f"settled {label} band {band} vctrl {vctrl:.4f} deck_ghz {deck_ghz:.6f} settled_ghz {settled_ghz:.6f} "
            f"diff_pct {diff_pct(settled_ghz, deck_ghz):.4f} gate_mv {gate_mv:.3f} vtop_v {vtop_v:.4f}")


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SettledError(f"{name} is not set: run this through signoff (make ring-settled)")
    return value


def run():
    """The command bench: prints the data lines and figures of one corner."""
    folder = Path(env("SIGNOFF_DIR"))
    corner, vdd = env("SIGNOFF_CORNER"), float(env("SIGNOFF_VDD"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    netlist_text = Path(netlist).read_text()
    includes = f".include {header}\n.include {netlist}\n"

    # run the ring deck at the corner
    print(f"ring settled at {corner}: the ring deck", flush=True)
    deck = f"* ring deck at {corner}\n" + includes + deck_body(ROOT / "benches/ring.sp")
    log = ngspice(probe_names(deck, netlist_text), "ring", folder / "ring", minutes=40)
    try:
        deck_vdd, points = ring_post.parse(log)
        fig = ring_post.figures(deck_vdd, points)
    except ring_post.RingDataError as error:
        raise SettledError(f"the ring deck at {corner}: {error}") from None
    for line in ring_post.report(log):
        print("ring deck: " + line.replace(" = ", " "))

    # run each point for 12 us
    worst = 0.0
    for label, band, vctrl, deck_ghz in points_to_check(vdd, points, fig):
        print(f"ring settled at {corner}: {label} point, band {band} vctrl {vctrl:.4f} V, 12 us", flush=True)
        params = (f".param vctrl_v = {vctrl:.6f} b0_v = {band & 1} b1_v = {band >> 1 & 1} b2_v = {band >> 2 & 1} "
                  f"tmax_s = {max_step_s(deck_ghz):.4e}\n")
        deck = f"* ring settled at {corner}, {label} point\n" + includes + params + deck_body(
            ROOT / "benches/ring_settled.sp")
        ngspice(probe_names(deck, netlist_text), label, folder / label, minutes=150)
        time, ck, gate, vtop = read_window(folder / label / "settled.txt")
        settled_ghz = window_frequency_ghz(time, ck, vdd / 2)
        gate_mv = 1e3 * (mean(time, gate) - gate_before_v(points, band, vctrl))
        print(settled_line(label, band, vctrl, deck_ghz, settled_ghz, gate_mv, mean(time, vtop)))
        for name in label.split("+"):
            print(f"{name}_settled_ghz = {settled_ghz:.6f}")
            print(f"{name}_diff_pct = {diff_pct(settled_ghz, deck_ghz):.4f}")
        worst = max(worst, abs(diff_pct(settled_ghz, deck_ghz)))
    print(f"diff_max_pct = {worst:.4f}")


def parse_settled(text):
    """{label: dict(band, vctrl, deck_ghz, settled_ghz, diff_pct, gate_mv, vtop_v)} of a log's 'settled' lines."""
    keys = ("band", "vctrl", "deck_ghz", "settled_ghz", "diff_pct", "gate_mv", "vtop_v")
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "settled":
            continue
        names = words[1].split("+") if len(words) > 1 else []
        if len(words) != 16 or not names or any(n not in LABELS for n in names) or tuple(words[2::2]) != keys:
            raise SettledError(f"unparsed settled line: {line.strip()!r}")
        try:
            values = [float(w) for w in words[3::2]]
        except ValueError:
            raise SettledError(f"unparsed settled line: {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise SettledError(f"non-finite figure in settled line: {line.strip()!r}")
        if any(n in label.split("+") for label in out for n in names):
            raise SettledError(f"two settled lines for the {words[1]} point")
        row = dict(zip(keys, values))
        row["band"] = int(row["band"])
        if abs(diff_pct(row["settled_ghz"], row["deck_ghz"]) - row["diff_pct"]) > 1e-3:
            raise SettledError(f"the {words[1]} point's diff_pct disagrees with its frequencies")
        out[words[1]] = row
    found = {n for label in out for n in label.split("+")}
    if found != set(LABELS):
        raise SettledError(f"the log's settled points are {sorted(found)}, not {list(LABELS)}")
    return out


def summary(folder, corners):
    """(table lines, every point of every corner within LIMIT_PCT) from the corners' logs in folder."""
    lines = ["| corner | point | band | vctrl (V) | ring deck (GHz) | settled (GHz) | deck - settled (%) | gate (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    ok = True
    for corner in corners:
        path = Path(folder) / f"{corner}.log"
        if not path.is_file():
            raise SettledError(f"{path} is missing")
        rows = parse_settled(path.read_text(errors="replace"))
        for label, r in rows.items():
            within = abs(r["diff_pct"]) <= LIMIT_PCT
            ok = ok and within
            mark = "" if within else " (over 0.5)"
            lines.append(f"| {corner} | {label} | {r['band']} | {r['vctrl']:.4f} | {r['deck_ghz']:.4f} | "
                         f"{r['settled_ghz']:.4f} | {r['diff_pct']:+.3f}{mark} | {r['gate_mv']:+.2f} |")
    return lines, ok


def main(argv):
    try:
        if argv[1:2] == ["run"] and len(argv) == 2:
            run()
            return 0
        if argv[1:2] == ["summary"] and len(argv) >= 4:
            lines, ok = summary(argv[2], argv[3:])
            print("\n".join(lines))
            if not ok:
                print(f"ring_settled.py: a point differs from the settled ring by over {LIMIT_PCT} %", file=sys.stderr)
            return 0 if ok else 1
    except (SettledError, OSError) as error:
        print(f"ring_settled.py: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
