#!/usr/bin/env python3
"""Crossings summary

    summary.py FOLDER BENCH... -- CORNER...

Reads FOLDER/BENCH.CORNER.log (crossings/run_one.sh) and prints, for each corner and bench, signoff's
verdict on each row. Exit 1 when a log is missing, when a bench printed no figures, or when a row was
missed or not measured.
"""

import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$")


def read_log(text, bench, corner):
    """(figures line or None, [(row, status, rest)]) of one bench's log at one corner."""
    figures = None
    rows = []
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            figures = line[len(bench) + len(corner) + 3:]
        match = ROW.match(line)
        if match:
            rows.append(match.groups())
    return figures, rows


def printed_figures(figures):
    """True when the bench's line holds name=value figures and no error."""
    return bool(figures) and "exited with" not in figures and re.search(r"\w=[-+.\d]", figures) is not None


def verdicts(folder, benches, corners):
    """[(corner, bench, row, status, detail)]; a bench whose run gave nothing has row '-'."""
    found = []
    for corner in corners:
        for bench in benches:
            path = Path(folder) / f"{bench}.{corner}.log"
            if not path.exists():
                found.append((corner, bench, "-", "not run", f"no log {path}"))
                continue
            figures, rows = read_log(path.read_text(errors="replace"), bench, corner)
            if not rows and not printed_figures(figures):
                found.append((corner, bench, "-", "no figures", figures or f"see {path}"))
                continue
            if not rows:
                found.append((corner, bench, "-", "no rows", figures))
            found.extend((corner, bench, row, status, rest.strip(" :,")) for row, status, rest in rows)
    return found


def main(argv):
    if "--" not in argv or argv.index("--") < 2:
        print(__doc__, file=sys.stderr)
        return 2
    cut = argv.index("--")
    folder, benches, corners = argv[1], argv[2:cut], argv[cut + 1:]
    if not benches or not corners:
        print(__doc__, file=sys.stderr)
        return 2
    found = verdicts(folder, benches, corners)
    for corner, bench, row, status, detail in found:
        print(f"{corner:24} {bench:6} {row:18} {status:13} {detail}")
    bad = [entry for entry in found if entry[3] not in ("met", "no rows")]
    print(f"crossings: {len(found)} entries, {len(bad)} missed, not measured or not run")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
