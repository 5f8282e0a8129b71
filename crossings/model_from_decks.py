#!/usr/bin/env python3
"""Model bench from the decks of a finished model run

    model_from_decks.py FOLDER CORNER VDD [--loop-only]

FOLDER is a model bench's run folder (build/signoff/crossings-C.sim.model/spec/model/C) in which every
deck ran but the bench stopped after them. The fit and the report run as in the model bench, on the
decks' own logs and data (nothing is simulated again), with two cases left out:
  - the pump's tristate case, where the pump carried less than half its setting before hold (a case
    that then tests nothing);
  - with --loop-only, the start-up decks: only the loop figures are printed (bandwidth and phase margin
    at each ratio's band and its neighbours, as the bench prints them), and no cold start.
"""

import contextlib
import io
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model.bench  # noqa: E402
import model.fit  # noqa: E402
import pump_post  # noqa: E402

measured_tristate = pump_post.tristate_time


def tristate_or_nan(t, hold, i, vdd, icp):
    """The pump bench's tristate time, or NaN where the pump was not on before hold."""
    try:
        return measured_tristate(t, hold, i, vdd, icp)
    except pump_post.DataError as error:
        if "not on before hold" not in str(error):
            raise
        return float("nan")


def logs_of_finished_decks(workdir, jobs):
    """model.fit.run_decks for decks that have already run: each deck's own log."""
    logs = {}
    for name in jobs:
        path = Path(workdir) / name / f"{name}.log"
        if not path.is_file() or not path.stat().st_size:
            raise model.fit.FitError(f"{path}: the deck has not run")
        logs[name] = path.read_text(errors="replace")
    return logs


def post_without_tristate(script, folder, vdd):
    """model.fit.run_post, with the pump's post run in this process and its tristate case left out."""
    if script != "pump_post.py":
        return fit_post(script, folder, vdd)
    text = io.StringIO()
    with contextlib.redirect_stdout(text):
        pump_post.main(str(folder), vdd)
    (Path(folder) / "post_from_decks.log").write_text(text.getvalue())
    return text.getvalue()


fit_post = model.fit.run_post


def main(argv):
    loop_only = "--loop-only" in argv
    argv = [word for word in argv if word != "--loop-only"]
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder, corner, vdd = Path(argv[1]), argv[2], argv[3]
    os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"] = corner, vdd

    # read the finished decks instead of running them
    pump_post.tristate_time = tristate_or_nan
    model.fit.run_decks = logs_of_finished_decks
    model.fit.run_post = post_without_tristate
    print(f"model_from_decks: {corner}, from {folder}{', loop only' if loop_only else ''}", flush=True)
    if not loop_only:
        return model.bench.main(folder)
    return loop_report(model.fit.fit_corner(folder, model.bench.read_pkg(), startup=False, lock_gain=True))


def loop_report(params):
    """The model bench's loop lines and its bandwidth and phase-margin figures, without the cold start."""
    pkg = model.bench.read_pkg()
    bws, pms = [], []
    for n in (16, 20, 24):
        start = model.bench.loop.cold_start(params, pkg, n)
        if start["cal_fail"]:
            print(f"note N = {n}: the search ends in CAL_FAIL ({start.get('fail_reason')})")
            return 1
        for band, fc, pm in model.bench.loop_figures(params, n, start["band"]):
            v, kvco, icp = model.bench.loop.lock_point(params, n, band)
            print(f"loop N = {n} band {band}: vctrl {v:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V, Icp {icp * 1e6:.1f} uA, "
                  f"fc {fc / 1e6:.3f} MHz, pm {pm:.1f} deg")
            bws.append(fc)
            pms.append(pm)
    print(f"bw_min_mhz = {min(bws) / 1e6:.4f}")
    print(f"bw_max_mhz = {max(bws) / 1e6:.4f}")
    print(f"pm_min_deg = {min(pms):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (model.fit.FitError, pump_post.DataError) as error:
        print(f"model_from_decks.py: {error}", file=sys.stderr)
        sys.exit(1)
