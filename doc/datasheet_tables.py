#!/usr/bin/env python3
"""Datasheet tables from signoff runs"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from results_table import SOURCES, limit_text, limits, number, worst

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/datasheet_tables.py"
BLOCKS = ("results", "cold-start", "power", "pending")
MARK = re.compile(r"<!-- datasheet_tables (\S+) (begin|end) -->")


class TableError(RuntimeError):
    pass


def read_runs(pairs):
    """Row name -> (run, [(corner, value, netlist)]). A later file replaces every point of each row it holds,
    so that each row comes from one run."""
    rows = {}
    for path, run in pairs:
        found = {}
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
        reader = csv.DictReader(lines)
        for field in ("row", "where", "value", "unit", "netlist"):
            if field not in (reader.fieldnames or []):
                raise TableError(f"{path} has no column {field}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} at {line['where']} has no number: {line['value']!r}")
            found.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
        if not found:
            raise TableError(f"{path} holds no values")
        rows.update({name: (run, points) for name, points in found.items()})
    return rows


def read_pending(path):
    """[(section, key, reason)] of the pending list; a section is the text of its '# ----' line."""
    entries, section = [], ""
    for number_, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("# ----"):
            section = line.removeprefix("# ----").strip()
            continue
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise TableError(f"{path}:{number_}: a row without its reason: {line.strip()!r}")
        entries.append((section, words[0], words[1].strip()))
    return entries


def pending_key(name, entries):
    """The pending row that gives the reason a spec row has no figure."""
    for _, key, reason in entries:
        if (key.count(":") == 2 and key.split(":")[-1] == name) or reason.startswith(f"stretch row {name}:"):
            return key
    return None


def margin(value, low, high):
    """Distance to the nearer limit, negative when the limit is missed."""
    return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))


def amount(value, unit):
    """A figure with its unit, a count of one in the singular."""
    if value == 1 and unit in ("cycles", "cases", "outputs", "violations"):
        unit = unit[:-1]
    return f"{number(value)} {unit}"


def cell(text):
    return str(text).replace("|", r"\|")


def results(rows, runs, entries):
    lines = ["| row | limit | worst | corner | margin | netlist | bench | from | run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, (low, high, unit, stretch) in rows.items():
        bench, source = SOURCES.get(name, ("", ""))
        label = f"{name} (stretch)" if stretch else name
        if name not in runs:
            key = pending_key(name, entries)
            if key is None:
                raise TableError(f"row {name} has no figure and no pending row that says why")
            state = "not measured (a stretch row gates nothing)" if stretch else "not measured, so not met"
            lines.append(f"| {label} | {limit_text(low, high, unit)} | {state} | | | | {bench} | {source} | "
                         f"pending: `{key}` |")
            continue
        run, points = runs[name]
        corner, value = worst([(where, value) for where, value, _ in points], low, high)
        netlist = next(net for where, v, net in points if where == corner)
        left = margin(value, low, high)
        mark = "" if left >= 0 else " (missed)"
        gap_unit = "dB" if unit == "dBc" else unit
        lines.append(f"| {label} | {limit_text(low, high, unit)} | {amount(value, unit)}{mark} | {corner} | "
                     f"{amount(left, gap_unit)} | {netlist} | {bench} | {source} | {cell(run)} |")
    return lines


def cold_start(runs, corners):
    run, points = runs.get("cold_start", ("", []))
    by_corner = {where: value for where, value, _ in points}
    lines = ["| corner | cold start | run |", "|---|---|---|"]
    for corner in corners:
        shown = f"{number(by_corner[corner])} us" if corner in by_corner else "not measured"
        lines.append(f"| {corner} | {shown} | {cell(run) if corner in by_corner else ''} |")
    return lines


def power(rows, runs):
    low, high, unit, _ = rows["power"]
    bench, source = SOURCES["power"]
    lines = ["| part | corner | power | limit | bench | from | run |", "|---|---|---|---|---|---|---|"]
    run, points = runs.get("power", ("", [("", None, "")]))
    for where, value, _ in points:
        shown = "not measured" if value is None else f"{number(value)} {unit}"
        lines.append(f"| whole macro at 1.2 GHz into 100 fF | {where} | {shown} | "
                     f"{limit_text(low, high, unit)} | {bench} | {source} | {cell(run)} |")
    return lines


def pending(entries):
    lines, section = [], None
    for group, key, reason in entries:
        if group != section:
            section = group
            lines += ["", f"{group[:1].upper()}{group[1:]}:", "", "| item | reason |", "|---|---|"]
        lines.append(f"| `{key}` | {cell(reason)} |")
    return lines[1:]


def blocks(rows, runs, entries, corners, names):
    said = (f"Generated by `{GENERATOR}` from {', '.join(names)} and the limits. "
            "Rerun the generator rather than edit this table.")
    pending_said = f"Generated by `{GENERATOR}` from `signoff/pending`. Edit that list and rerun the generator."
    return {"results": [said, ""] + results(rows, runs, entries),
            "cold-start": [said, ""] + cold_start(runs, corners),
            "power": [said, ""] + power(rows, runs),
            "pending": [pending_said, ""] + pending(entries)}


def rewrite(text, made):
    """The document with each generated block between its markers replaced; every block must be there once."""
    for name in BLOCKS:
        begin, end = f"<!-- datasheet_tables {name} begin -->", f"<!-- datasheet_tables {name} end -->"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise TableError(f"the document needs one '{begin}' and, after it, one '{end}'")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = head + begin + "\n" + "\n".join(made[name]) + "\n" + end + tail
    unknown = {m.group(1) for m in MARK.finditer(text)} - set(BLOCKS)
    if unknown:
        raise TableError(f"unknown blocks {sorted(unknown)}")
    return text


def corners_of(paths):
    names = []
    for path in paths:
        for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
            if corner["name"] not in names:
                names.append(corner["name"])
    return names


def main(argv):
    parser = argparse.ArgumentParser(description="rewrite the datasheet's generated tables from signoff runs")
    parser.add_argument("--values", nargs=2, action="append", required=True, metavar=("VALUES_CSV", "RUN"),
                        help="a values.csv of signoff and the run that made it; a later file replaces the rows it holds")
    parser.add_argument("--limits", action="append", required=True, help="a limits file (rows in its order)")
    parser.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.md"))
    args = parser.parse_args(argv[1:])

    # read the runs
    print(f"datasheet_tables: reading {len(args.values)} values file(s)")
    runs = read_runs(args.values)
    rows = limits(args.limits)
    entries = read_pending(args.pending)
    unknown = sorted(set(runs) - set(rows))
    if unknown:
        print(f"datasheet_tables: rows not in the limits, left out: {', '.join(unknown)}")

    # rewrite the blocks
    path = Path(args.datasheet)
    made = blocks(rows, runs, entries, corners_of(args.limits), [f"the {run}" for _, run in args.values])
    path.write_text(rewrite(path.read_text(), made))
    print(f"datasheet_tables: wrote {len(BLOCKS)} blocks into {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables.py: {error}", file=sys.stderr)
        sys.exit(1)
