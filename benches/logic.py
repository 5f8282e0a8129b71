#!/usr/bin/env python3
"""logic bench: the controller in Icarus, closed by cocotb around the model fitted at the corner"""
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from logic_measure import MeasureError, junit_counts  # noqa: E402  (tb/logic_measure.py)

RTL = ["jampll_pkg.sv", "jampll_sync.sv", "jampll_rstsync.sv", "jampll_handshake.sv", "jampll_regs.sv",
       "jampll_lockdet.sv", "jampll_refloss.sv", "jampll_seq.sv", "jampll_ctrl.sv"]
TOP = "jampll_ctrl"
CASES_MODULE = __import__("os").environ.get("JAMPLL_CASES", "logic_cases")


class BenchError(RuntimeError):
    pass


def fit(workdir):
    from model.fit import RING_TAIL, fit_corner
    from model.params import T_REF
    from model.pkg import read_pkg

    # Leave out the start-up decks when their record ends before BIAS does. The plant reads the record
    # only while the divider counts, so no case would read a settled one; the model bench checks at
    # every corner that the ring has settled by the record's end.
    pkg = read_pkg()
    record_end = pkg["BYP_RELEASE_CYCLES"] * T_REF + RING_TAIL
    params = fit_corner(workdir / "fit", pkg, startup=record_end > pkg["BIAS_WAIT_CYCLES"] * T_REF)
    path = workdir / "params.json"
    path.write_text(params.to_json())
    return path


def simulate(workdir, params_json, testcase=None):
    """Build the RTL and run the cocotb cases; returns (results.xml, results.jsonl)."""
    from cocotb_tools.runner import get_runner
    build = workdir / "sim_build"
    results_xml = workdir / "results.xml"
    results = workdir / "results.jsonl"
    for path in (results_xml, results):
        if path.exists():
            path.unlink()
    results.touch()
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in RTL], hdl_toplevel=TOP, build_dir=build,
                 timescale=("1ns", "1ps"), always=True, log_file=workdir / "build.log")
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), str(ROOT)]),
           "JAMPLL_PARAMS": str(params_json), "JAMPLL_RESULTS": str(results)}
    runner.test(test_module=CASES_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=workdir,
                results_xml=str(results_xml), extra_env=env, testcase=testcase, log_file=workdir / "sim.log",
                timescale=("1ns", "1ps"), seed=1)
    if not results_xml.exists():
        raise BenchError(f"no {results_xml}: the simulation did not finish")
    return results_xml, results


def figures(results_xml, results):
    cases, failures = junit_counts(results_xml)
    records = [json.loads(line) for line in Path(results).read_text().splitlines() if line.strip()]
    names = {r["case"] for r in records}
    if len(names) != cases:
        # a case that ended without its record is a failed case, never a pass
        failures = max(failures, cases - len([r for r in records if r["ok"]]))
    failed = [r["case"] for r in records if not r["ok"]]
    failures = max(failures, len(failed))
    loss = [r["ref_loss_cycles"] for r in records if "ref_loss_cycles" in r]
    unknown = [r["unknown_outputs"] for r in records if "unknown_outputs" in r]
    if not loss:
        raise BenchError("no reference-stop case recorded ref_loss_cycles")
    if not unknown:
        raise BenchError("the reset case recorded no unknown_outputs")
    return {"failures": failures, "cases": cases, "ref_loss_cycles": max(loss), "unknown_outputs": max(unknown)}, records


def main():
    start = time.time()
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        raise BenchError("SIGNOFF_DIR is not set: run this bench through signoff")
    workdir = Path(workdir)
    params_json = fit(workdir)
    print(f"logic: model fitted at {os.environ.get('SIGNOFF_CORNER')} in {time.time() - start:.0f} s", flush=True)
    t_sim = time.time()
    results_xml, results = simulate(workdir, params_json)
    values, records = figures(results_xml, results)
    for r in records:
        extra = ", ".join(f"{k}={v}" for k, v in r.items() if k not in ("case", "ok"))
        print(f"case {r['case']}: {'pass' if r['ok'] else 'FAIL'}{': ' + extra if extra else ''}")
    for r in records:
        if "cold_start_rtl_us" in r:
            print(f"cold start, {r['case']}: RTL {r['cold_start_rtl_us']:.3f} us (bias_en to lock declared), "
                  f"model {r['cold_start_model_us']:.3f} us, {r['cold_start_diff_cycles']:+.1f} reference cycles")
    print(f"logic: simulation {time.time() - t_sim:.0f} s, whole bench {time.time() - start:.0f} s wall time")
    for name, value in values.items():
        print(f"{name} = {value}")


def cpu_seconds():
    """User and system CPU of this process and its children (ngspice, Icarus)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as err:
        print(f"logic bench: {err}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.0f}")
        sys.exit(1)
    print(f"cpu_s = {cpu_seconds():.0f}")
