#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py -- OpenROAD flow of sk_averager, slack and violations
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sk_averager" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sk_averager"
VARIANT = "base"
CORNERS = ("slow", "fast")
THREADS = 2

# Both come from one timing session, so they agree to the metric's rounding.
AGREEMENT_NS = 1e-3


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Metrics
# ----------------------------------------------------------------------------

def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics object")
    return metrics


def number(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return float(value)


def count(metrics, key):
    value = number(metrics, key)
    if value < 0 or value != int(value):
        raise FlowError(f"metric {key} is not a count: {value!r}")
    return int(value)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def corner_slacks(metrics, check, corners=CORNERS):
    """Each corner's worst slack (ns) of check, setup or hold, at the finish stage."""
    slacks = {}
    for corner in corners:
        slack = number(metrics, f"finish__timing__{check}__ws__corner:{corner}")
        # OpenSTA gives 1e30 where no path is constrained.
        if abs(slack) >= 1e20:
            raise FlowError(f"{check} at {corner} has no constrained path")
        slacks[corner] = slack
    return slacks


def worst_slack(metrics, check, corners=CORNERS):
    slacks = corner_slacks(metrics, check, corners)
    worst = min(slacks.values())
    overall = number(metrics, f"finish__timing__{check}__ws")
    if abs(overall - worst) > AGREEMENT_NS:
        raise FlowError(f"worst {check} slack over the corners is {worst} ns, "
                        f"but the flow's own worst is {overall} ns")
    return worst, slacks


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def drc_violations(path):
    """Markers in the detailed router's DRC report; an empty report has none."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    markers = 0
    for line in lines:
        if re.match(r"violation type:\s*\S", line):
            markers += 1
        elif line.strip() and not re.match(r"\s+(srcs:|bbox = |comment:)", line):
            raise FlowError(f"unreadable line in {path}: {line.strip()}")
    return markers


def route_violations(metrics, drc_report, antenna_report):
    """DRC markers and antenna nets of the routed design, each checked against the other record."""
    markers = drc_violations(drc_report)
    logged = count(metrics, "detailedroute__route__drc_errors")
    if markers != logged:
        raise FlowError(f"{drc_report} holds {markers} violations, the route metrics {logged}")
    antennas = count(metrics, "detailedroute__antenna__violating__nets")
    try:
        listed = Path(antenna_report).read_text().strip() != ""
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"cannot read {antenna_report}: {error}") from None
    if listed != (antennas > 0):
        raise FlowError(f"{antenna_report} disagrees with {antennas} antenna nets in the route metrics")
    return markers, antennas


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def run_folder(environment=os.environ):
    # make runs in FLOW_HOME, so a relative folder would land there.
    folder = environment.get("SIGNOFF_DIR")
    return Path(folder).absolute() if folder else ROOT / "build" / "flow"


def run_flow(folder, environment=os.environ):
    flow_home = environment.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no OpenROAD flow Makefile")
    if not CONFIG.is_file():
        raise FlowError(f"{CONFIG} is missing")

    # A stale tree would let make skip every stage and leave old reports.
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = folder / "flow.log"

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"make exited {result.returncode}; its log is {log}\n" + "\n".join(tail))
    return work, log, wall, usage.ru_utime + usage.ru_stime


def stage_paths(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    logs, reports = work / "logs" / tail, work / "reports" / tail
    return {"finish": logs / "6_report.json",
            "route": logs / "5_2_route.json",
            "drc": reports / "5_route_drc.rpt",
            "antenna": reports / "drt_antennas.log"}


def main():
    folder = run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    work, log, wall, cpu = run_flow(folder)

    paths = stage_paths(work)
    for path in paths.values():
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    finish = read_metrics(paths["finish"])
    route = read_metrics(paths["route"])

    setup, setup_corners = worst_slack(finish, "setup")
    hold, hold_corners = worst_slack(finish, "hold")
    markers, antennas = route_violations(route, paths["drc"], paths["antenna"])
    cells = count(finish, "finish__design__instance__count__stdcell")

    print(f"note: flow log in {log}; {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU on {THREADS} threads")
    print(f"note: {cells} standard cells without fill")
    print("note: setup slack by corner " + ", ".join(f"{c} {s:.3f} ns" for c, s in setup_corners.items()))
    print("note: hold slack by corner " + ", ".join(f"{c} {s:.3f} ns" for c, s in hold_corners.items()))
    print(f"note: violations are {markers} routing DRC and {antennas} antenna nets")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {markers + antennas}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
