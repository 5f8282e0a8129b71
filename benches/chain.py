"""Shared running code of the clock chain's command benches (benches/gate.py, benches/divrange.py):
ngspice in batch mode, a deck from the corner's header, the cells and a bench body, and the band bits.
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
