"""Shared running code of the clock chain's command benches (benches/gate.py, benches/divrange.py):
ngspice in batch mode, a deck from the corner's header, the cells and a bench body, and the band bits.
Each bench measures what it needs itself, in its own $SIGNOFF_DIR.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this through signoff (signoff sim signoff/jampll.toml BENCH)")
    return value


def ngspice(deck, name, workdir, minutes=30):
    """Run one ngspice deck in batch mode in workdir; returns its log. A failed run raises."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    log = workdir / f"{name}.log"
    with open(log, "w") as out:
        try:
            code = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|fatal|aborted|singular matrix|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if code != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {code}); see {log}: {bad[:3]}")
    return text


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
