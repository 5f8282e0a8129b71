#!/usr/bin/env python3
"""Plot a loop run's lock transient: phase error per reference cycle and the control voltage.

    plot_lock.py RUN_DIR OUT.png "caption naming the run"

RUN_DIR is the loop bench's folder (phase_error.txt and vctrl.txt, written by benches/pll.py).
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run_dir, out, caption):
    run_dir = Path(run_dir)
    for name in ("phase_error.txt", "vctrl.txt"):
        if not (run_dir / name).is_file():
            sys.exit(f"plot_lock.py: {run_dir / name} is missing")
    pe = np.loadtxt(run_dir / "phase_error.txt", ndmin=2)
    vc = np.loadtxt(run_dir / "vctrl.txt", ndmin=2)
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    a.plot(pe[:, 0] * 1e6, pe[:, 1] * 1e12, ".-", ms=3)
    a.axhline(0, color="grey", lw=0.5)
    a.set_ylabel("phase error (ps)\n(div edge - ref edge)")
    b.plot(vc[:, 0] * 1e6, vc[:, 1], lw=0.8)
    b.set_ylabel("vctrl (V)")
    b.set_xlabel("time (us)")
    a.set_title(caption, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
