#!/usr/bin/env python3
"""Model bench, one deck at a time"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model.fit  # noqa: E402
import pll  # noqa: E402


def run_decks_in_turn(workdir, jobs):
    """model.fit.run_decks with the decks run one after another; a failed deck raises once all have run."""
    logs, failure = {}, None
    for name, (body, minutes) in jobs.items():
        print(f"model_one_core: deck {name}", file=sys.stderr, flush=True)
        try:
            logs[name] = model.fit.run_bench(name, body, workdir, minutes)
        except Exception as error:  # noqa: BLE001
            failure = failure or error
    if failure:
        raise failure
    return logs


# swap in the serial runner
model.fit.run_decks = run_decks_in_turn

if __name__ == "__main__":
    try:
        sys.exit(pll.main(["pll.py", "model"]))
    except (pll.BenchError, pll.measure.MeasureError, model.fit.FitError) as error:
        print(f"model_one_core.py: {error}", file=sys.stderr)
        sys.exit(1)
