#!/usr/bin/env python3
"""Model bench on a finished run whose pump is too weak for its tristate case

    model_low_pump.py FOLDER CORNER VDD

FOLDER is a model bench's run folder (build/signoff/crossings-C.sim.model/spec/model/C) in which every
deck ran and only the pump's post stopped, because the pump carried less than half its setting before
hold, so that the tristate case tests nothing. The fit and the report run as in the model bench, on the
decks' own logs and data (nothing is simulated again), with the tristate figures left out.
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
    (Path(folder) / "post_low_pump.log").write_text(text.getvalue())
    return text.getvalue()


fit_post = model.fit.run_post


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder, corner, vdd = Path(argv[1]), argv[2], argv[3]
    os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"] = corner, vdd

    # read the finished decks instead of running them
    pump_post.tristate_time = tristate_or_nan
    model.fit.run_decks = logs_of_finished_decks
    model.fit.run_post = post_without_tristate
    print(f"model_low_pump: {corner}, from {folder}", flush=True)
    return model.bench.main(folder)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (model.fit.FitError, pump_post.DataError) as error:
        print(f"model_low_pump.py: {error}", file=sys.stderr)
        sys.exit(1)
