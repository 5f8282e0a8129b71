#!/usr/bin/env python3
"""Write the duty bench's synthetic waveforms (ngspice ASCII raw files) into a folder (this one by default).

Each clock is piecewise linear with 20 ps ramps, stored by its corners alone, so that its crossings of
mid-level fall exactly where the case puts them. ck and clk_out share one time vector.
"""

import sys
from pathlib import Path

VDD = 1.8
PERIOD = 1 / 1.2e9
RAMP = 20e-12
HERE = Path(__file__).resolve().parent


def corners(edges, t_end):
    """Corner points of a clock from (mid-level crossing time, new level 0/1) pairs, starting low."""
    pts, level = [(0.0, 0.0)], 0
    for te, new in edges:
        pts += [(te - RAMP / 2, level * VDD), (te + RAMP / 2, new * VDD)]
        level = new
    pts.append((t_end, level * VDD))
    return pts


def clock(shares, t0=1e-9, period=PERIOD):
    """(rise, fall) pairs of a clock whose k-th period has the high share shares[k] (%)."""
    edges = []
    for k, share in enumerate(shares):
        edges += [(t0 + k * period, 1), (t0 + (k + share / 100) * period, 0)]
    edges.append((t0 + len(shares) * period, 1))
    return edges


def value_at(pts, t):
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def write(name, ck_edges, out_edges, t_end, folder=HERE):
    ck, out = corners(ck_edges, t_end), corners(out_edges, t_end)
    times = sorted({t for t, _ in ck} | {t for t, _ in out})
    lines = ["Title: duty bench known-answer case " + name, "Date: none", "Plotname: Transient Analysis",
             "Flags: real", "No. Variables: 3", f"No. Points: {len(times)}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(ck)\tvoltage", "\t2\tv(clk_out)\tvoltage", "Values:"]
    for k, t in enumerate(times):
        lines += [f" {k}\t{t:.15e}", f"\t{value_at(ck, t):.15e}", f"\t{value_at(out, t):.15e}", ""]
    (Path(folder) / f"{name}.raw").write_text("\n".join(lines))


def main(folder=HERE):
    n = 30
    # even: both clocks exactly 50 %
    write("even", clock([50] * n), clock([50] * n, t0=1.2e-9), 1e-9 + (n + 1) * PERIOD, folder)
    # low: clk_out 51 % but for one period of 47.5 % (the 10th read), ck 49 %
    shares = [51.0] * n
    shares[12] = 47.5
    write("low", clock([49] * n), clock(shares, t0=1.2e-9), 1e-9 + (n + 1) * PERIOD, folder)
    # high: clk_out with one period of 48.2 % and one of 52.6 %; 52.6 is the farther from 50
    shares = [50.0] * n
    shares[5], shares[20] = 48.2, 52.6
    write("high", clock([50] * n), clock(shares, t0=1.2e-9), 1e-9 + (n + 1) * PERIOD, folder)
    # early: a period of 40 % before the read starts, which the read must leave out
    shares = [50.5] * n
    shares[1] = 40.0
    write("early", clock([50] * n), clock(shares, t0=1.2e-9), 1e-9 + (n + 1) * PERIOD, folder)
    # runt: clk_out's 8th period has a second high pulse (a runt inside its low phase)
    edges = clock([50] * n, t0=1.2e-9)
    t_runt = 1.2e-9 + 7.75 * PERIOD
    edges = sorted(edges + [(t_runt, 1), (t_runt + 0.05 * PERIOD, 0)])
    write("runt", clock([50] * n), edges, 1e-9 + (n + 1) * PERIOD, folder)
    # slow: ck at 1.1 GHz, 50 %
    write("slow", clock([50] * n, period=1 / 1.1e9), clock([50] * n, t0=1.2e-9, period=1 / 1.1e9),
          1e-9 + (n + 1) / 1.1e9, folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
