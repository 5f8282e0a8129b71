"""The controller's constants, read from its SystemVerilog package (rtl/jampll_pkg.sv), so that the
model waits and searches as the RTL does. Every 'localparam int NAME = VALUE;' line is read; a line that
starts a localparam and does not match that form, a repeated name, or a missing file is an error."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PKG = ROOT / "rtl" / "jampll_pkg.sv"
LINE = re.compile(r"^\s*localparam\s+int\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\d+)\s*;")
NEEDED = ("BIAS_WAIT_CYCLES", "BYP_RELEASE_CYCLES", "SEARCH_SETTLE_CYCLES", "SEARCH_COUNT_CYCLES",
          "PICK_COUNT_CYCLES", "CHECK_TOL_COUNTS", "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS", "LOCK_TOL_COUNTS",
          "ACQUIRE_TIMEOUT_CYCLES", "ACQUIRE_TRIES", "RAIL_CYCLES", "SAR_FIRST_BAND", "CLOSE_RESTART_CYCLES",
          "STOP_WAIT_CYCLES", "PRESET_WAIT_CYCLES")


class PkgError(ValueError):
    pass


def read_pkg(path=PKG):
    """{NAME: value} of every 'localparam int NAME = VALUE;' of the package; the constants that the
    model uses must all be there."""
    path = Path(path)
    if not path.is_file():
        raise PkgError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        code = line.split("//", 1)[0]
        if "localparam" not in code:
            continue
        match = LINE.match(code)
        if not match:
            raise PkgError(f"{path}:{number}: unparsed localparam line: {line.strip()!r}")
        name, value = match.group(1), int(match.group(2))
        if name in values:
            raise PkgError(f"{path}:{number}: {name} is set twice")
        values[name] = value
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise PkgError(f"{path}: no localparam {', '.join(missing)}")
    return values
