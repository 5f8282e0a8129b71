#!/usr/bin/env python3
"""Plot the ring's tuning curves (frequency against vctrl, one line a band) from a ring bench log.

    plot_ring.py RING_LOG OUT.png "caption naming the run"
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(log, out, caption):
    points = measure.parse_curve(Path(log).read_text())
    fig, ax = plt.subplots(figsize=(6, 4))
    for band in sorted({p[0] for p in points}):
        curve = sorted((v, f) for b, v, f in points if b == band)
        ax.plot([v for v, _ in curve], [f for _, f in curve], ".-", label=f"band {band}")
    ax.axvspan(0.45, max(v for _, v, _ in points) - 0.45, color="0.92", zorder=0, label="control window")
    for f in (0.8, 1.0, 1.2):
        ax.axhline(f, color="grey", lw=0.5, ls=":")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(caption, fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
