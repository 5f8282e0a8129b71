#!/usr/bin/env python3
"""flow bench: jampll_ctrl through the stock OpenROAD flow, figures from the flow's own reports"""
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_CORES = 2


class ReportError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text(errors="replace")


def last_int(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no line for {what}")
    return int(found[-1])


def read_slacks(metrics_path):
    """Worst setup and hold slack over both library corners, ns, from the final report's metrics."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: {error}") from None
    slacks = {}
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        value = metrics.get(key)
        if not isinstance(value, (int, float)):
            raise ReportError(f"{metrics_path}: no number for {key}")
        slacks[check] = float(value)
    return slacks


def read_route(route_log_path, drc_report_path):
    """Router DRC violations after the last iteration and antenna violations (nets)."""
    log = read_text(route_log_path)
    drc_report = read_text(drc_report_path)
    drc = last_int(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "the router's violations")
    antenna = last_int(log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna violations")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != drc:
        raise ReportError(f"{drc_report_path} lists {listed} violations, the route log {drc}")
    return {"drc": drc, "antenna": antenna}


def read_power(power_report_path):
    """Total power, mW, the activity it was computed with, and the cell area, um2."""
    text = read_text(power_report_path)
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", text, re.MULTILINE)
    activity = re.search(r"^activity: (.+)$", text, re.MULTILINE)
    area = re.search(r"^Design area ([0-9.]+) um\^2", text, re.MULTILINE)
    if not (total and activity and area):
        raise ReportError(f"{power_report_path}: no total power, activity or design area line")
    return {"power_mw": float(total.group(4)) * 1e3, "activity": activity.group(1),
            "cell_area_um2": float(area.group(1))}


def read_die_area(metrics_path):
    metrics = json.loads(read_text(metrics_path))
    value = metrics.get("finish__design__die__area")
    if not isinstance(value, (int, float)):
        raise ReportError(f"{metrics_path}: no number for finish__design__die__area")
    return float(value)


def collect(work):
    """Every figure of one flow run under WORK."""
    work = Path(work)
    metrics = work / "logs" / "6_report.json"
    slacks = read_slacks(metrics)
    route = read_route(work / "logs" / "5_2_route.log", work / "reports" / "5_route_drc.rpt")
    power = read_power(work / "reports" / "7_power.rpt")
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": route["drc"] + route["antenna"],
        "route_drc": route["drc"],
        "route_antenna": route["antenna"],
        "ctrl_power_mw": power["power_mw"],
        "ctrl_area_um2": read_die_area(metrics),
        "ctrl_cell_area_um2": power["cell_area_um2"],
        "activity": power["activity"],
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        print("flow bench: SIGNOFF_DIR is not set: run this bench through signoff")
        return 1
    work = Path(workdir) / "flow"
    env = dict(os.environ, FLOW_WORK=str(work), NUM_CORES=os.environ.get("NUM_CORES", str(DEFAULT_CORES)))

    # run the flow
    start = time.time()
    print(f"flow bench: running flow/run.sh into {work}, NUM_CORES={env['NUM_CORES']}", flush=True)
    log_path = Path(workdir) / "flow.log"
    with open(log_path, "w") as log:
        code = subprocess.call([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=env, stdout=log,
                               stderr=subprocess.STDOUT)
    wall = time.time() - start
    if code != 0:
        print(read_text(log_path)[-3000:])
        print(f"flow bench: flow/run.sh exited {code}")
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1

    # read the figures
    try:
        figures = collect(work)
    except ReportError as error:
        print(f"flow bench: {error}")
        print(f"cpu_s = {cpu_seconds():.0f}")
        return 1
    print(f"flow bench: power activity: {figures['activity']}, typical library")
    print(f"flow bench: router DRC {figures['route_drc']}, antenna nets {figures['route_antenna']}")
    formats = {"setup_slack_ns": ".4f", "hold_slack_ns": ".4f", "route_violations": "d",
               "ctrl_power_mw": ".3f", "ctrl_area_um2": ".0f", "ctrl_cell_area_um2": ".0f"}
    for name, spec in formats.items():
        print(f"{name} = {figures[name]:{spec}}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
