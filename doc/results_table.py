#!/usr/bin/env python3
"""Results table from a signoff run"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench and netlist behind each row
SOURCES = {
    "range_low": ("`ring` deck", "extracted ring"),
    "range_high": ("`ring` deck", "extracted ring"),
    "band_overlap": ("`ring` deck", "extracted ring"),
    "extracted_range_high": ("`ring` deck of `signoff/ring.toml`", "extracted ring"),
    "no_runt": ("`gate` command", "extracted ring, schematic gate and buffer"),
    "hold_tristate": ("`pump` deck", "schematic"),
    "pump_window": ("`pump` deck", "schematic"),
    "no_gain_inversion": ("`pfd` deck", "schematic"),
    "divider_count": ("`div` command", "extracted ring, schematic divider"),
    "bias_headroom": ("`bias` deck", "schematic"),
    "jitter": ("`jitter` command", "estimate from the extracted ring's sensitivities and device noise"),
    "cold_start": ("`model` command", "model fitted to the block decks"),
    "bandwidth_low": ("`model` command", "model fitted to the block decks"),
    "bandwidth_high": ("`model` command", "model fitted to the block decks"),
    "phase_margin": ("`model` command", "model fitted to the block decks"),
    "lock_typical": ("`loop` command", "transistors, extracted ring"),
    "lock": ("`loop` command", "transistors, extracted ring"),
    "model_agreement": ("`loop` command", "model against transistors"),
    "ref_spur": ("`loop` command", "transistors, extracted ring"),
    "power": ("`loop` command", "transistors, extracted ring"),
    "ref_loss_flag": ("`logic` command", "RTL in Icarus against the model"),
    "logic_failures": ("`logic` command", "RTL in Icarus against the model"),
    "logic_cases": ("`logic` command", "RTL in Icarus against the model"),
    "reset_unknowns": ("`logic` command", "RTL in Icarus"),
    "setup_slack": ("`flow` command", "routed controller"),
    "hold_slack": ("`flow` command", "routed controller"),
    "routed_clean": ("`flow` command", "routed controller"),
    "static_phase_error": ("`offset` deck", "schematic, mismatch"),
    "duty_cycle": ("`duty` command", "extracted ring, schematic gate and buffer, mismatch"),
}


class TableError(RuntimeError):
    pass


def limits(paths):
    """Row name -> (min, max, unit, stretch), in the order of the limits files."""
    rows = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False))
    return rows


def read_values(path):
    """Row name -> [(corner, value)] from signoff's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value"):
            if field not in (reader.fieldnames or []):
                raise TableError(f"{path} has no column {field}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} at {line['where']} has no number: {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value))
    return values


def worst(points, low, high):
    """The (corner, value) nearest its limit: the largest under a max, the smallest under a min, and
    under both the one with the least room to either (or the farthest outside)."""
    if low is not None and high is not None:
        return min(points, key=lambda p: min(p[1] - low, high - p[1]))
    if high is not None:
        return max(points, key=lambda p: p[1])
    if low is not None:
        return min(points, key=lambda p: p[1])
    raise TableError("a row with neither min nor max")


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} … {high:g} {unit}"
    return f"≥ {low:g} {unit}" if low is not None else f"≤ {high:g} {unit}"


def number(value):
    return f"{value:.4g}"


def table(rows, values):
    lines = ["| row | limit | worst | corner | range over the corners run | bench | from |",
             "|---|---|---|---|---|---|---|"]
    for name, (low, high, unit, stretch) in rows.items():
        bench, source = SOURCES.get(name, ("", ""))
        label = f"{name} (stretch)" if stretch else name
        points = values.get(name)
        if not points:
            lines.append(f"| {label} | {limit_text(low, high, unit)} | not measured | | | {bench} | {source} |")
            continue
        corner, value = worst(points, low, high)
        span = f"{number(min(v for _, v in points))} … {number(max(v for _, v in points))}" if len(points) > 1 else ""
        met = (low is None or value >= low) and (high is None or value <= high)
        mark = "" if met else " (missed)"
        lines.append(f"| {label} | {limit_text(low, high, unit)} | {number(value)} {unit}{mark} | {corner} | {span} | "
                     f"{bench} | {source} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: results_table.py VALUES_CSV LIMITS_TOML [LIMITS_TOML ...]", file=sys.stderr)
        return 2
    print(table(limits(argv[2:]), read_values(argv[1])), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        sys.exit(1)
