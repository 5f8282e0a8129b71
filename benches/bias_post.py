"""Triode margins of the bias bench (benches/bias.sp), from the data lines in the deck's log.

    bias_post.py [LOG]    reads LOG (default: $SIGNOFF_DIR/run.log, the deck's log under signoff's `post`)

The deck writes one data line for each of pll_bias's output devices, taken at the operating point of the
corner with each output on its consumer's load:

    triode out NAME vds V vdsat V          (NAME: cp, ring, div, pfd; volts)

Figures
    margin_<NAME>_mv    Vds - Vdsat of that output device, in mV (negative: the device is in triode)
    margin_min_mv       the least of the four

A missing log, a missing, repeated or garbled data line, or a negative margin ends the script with exit
status 1, after the figures that could be formed are printed.
"""

import math
import os
import re
import sys
from pathlib import Path

OUTPUTS = ("cp", "ring", "div", "pfd")
LINE = re.compile(r"^triode out (\S+) vds (\S+) vdsat (\S+)\s*$")


class DataError(Exception):
    """The log does not hold exactly one readable data line for each output."""


def read_devices(text):
    """{name: (vds, vdsat)} from the log's data lines; each output exactly once, finite numbers only."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("triode "):
            continue
        m = LINE.match(line.strip())
        if not m:
            raise DataError(f"garbled data line: {line.strip()[:80]}")
        name = m.group(1)
        if name not in OUTPUTS:
            raise DataError(f"unknown output {name!r}")
        if name in found:
            raise DataError(f"output {name} given twice")
        try:
            vds, vdsat = float(m.group(2)), float(m.group(3))
        except ValueError:
            raise DataError(f"not a number: {line.strip()[:80]}")
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise DataError(f"non-finite value for output {name}")
        found[name] = (vds, vdsat)
    missing = [n for n in OUTPUTS if n not in found]
    if missing:
        raise DataError("no data line for output " + ", ".join(missing))
    return found


def margins_mv(devices):
    """{name: Vds - Vdsat in mV} for each output."""
    return {name: (vds - vdsat) * 1e3 for name, (vds, vdsat) in devices.items()}


def worst(margins):
    """(name, margin) of the least margin."""
    name = min(margins, key=margins.get)
    return name, margins[name]


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("bias_post.py: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 1
        path = Path(folder) / "run.log"
    if not path.is_file():
        print(f"bias_post.py: {path} is missing", file=sys.stderr)
        return 1

    # read the output devices' operating points
    try:
        devices = read_devices(path.read_text())
    except DataError as e:
        print(f"bias_post.py: {path}: {e}", file=sys.stderr)
        return 1

    # print each margin, then the least
    margins = margins_mv(devices)
    for name in OUTPUTS:
        print(f"margin_{name}_mv = {margins[name]:.2f}")
    name, least = worst(margins)
    print(f"margin_min_mv = {least:.2f}")
    print(f"least triode margin: ib_{name}")

    # fail the run on a device in triode
    if least < 0:
        print(f"bias_post.py: ib_{name}'s output device is in triode (Vds - Vdsat = {least:.1f} mV)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
