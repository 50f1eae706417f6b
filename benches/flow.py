#!/usr/bin/env python3
"""Flow bench: the qualifier through flow/run.sh once, with its route and slack figures."""

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "qualifier" / "base"
CORNERS = ("slow", "fast")
ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)")
VIOLATION = re.compile(r"^violation type: ", re.M)
BOX = re.compile(r"^\s*bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+", re.M)


class FlowError(RuntimeError):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value}")
    return value


def drc_report_count(report):
    """Violations listed in a detailed-route DRC report, each a type line followed by its box."""
    try:
        text = report.read_text()
    except FileNotFoundError:
        raise FlowError(f"{report} is missing") from None
    blocks = VIOLATION.split(text)
    if blocks[0].strip():
        raise FlowError(f"{report} does not start with a violation")
    for block in blocks[1:]:
        if not BOX.search(block):
            raise FlowError(f"{report} has a violation with no box")
    return len(blocks) - 1


def route_violations(work):
    """Detailed-route DRC count from the route metrics, checked against the route's DRC report."""
    path = work / "logs" / STAGE / "5_2_route.json"
    count = number(read_metrics(path), "detailedroute__route__drc_errors", path)
    if count != int(count) or count < 0:
        raise FlowError(f"{path}: the DRC count is {count}")
    report = work / "reports" / STAGE / "5_route_drc.rpt"
    listed = drc_report_count(report)
    if listed != count:
        raise FlowError(f"{report} lists {listed} violations, the metrics say {int(count)}")
    return int(count)


def worst_slack(metrics, check, path):
    """Worst slack of one check over the corners, which must agree with the flow's own worst."""
    overall = number(metrics, f"finish__timing__{check}__ws", path)
    corners = [number(metrics, f"finish__timing__{check}__ws__corner:{corner}", path) for corner in CORNERS]
    if any(abs(value) > 1e20 for value in [overall] + corners):
        raise FlowError(f"{path}: no {check} path was timed at some corner")
    worst = min(corners)
    if abs(worst - overall) > 1e-6:
        raise FlowError(f"{path}: {check} slack is {overall} overall but {worst} at the worst corner")
    return worst, dict(zip(CORNERS, corners))


def flow_time(work):
    """Wall and CPU seconds summed over the flow's step logs."""
    logs = sorted((work / "logs" / STAGE).glob("*.log"))
    wall = cpu = 0.0
    steps = 0
    for log in logs:
        for match in ELAPSED.finditer(log.read_text(errors="replace")):
            hours, minutes, seconds, user, system = match.groups()
            wall += int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
            cpu += float(user) + float(system)
            steps += 1
    if steps == 0:
        raise FlowError(f"no step times in {work / 'logs' / STAGE}")
    return wall, cpu, steps


def figures(work):
    path = work / "logs" / STAGE / "6_report.json"
    final = read_metrics(path)
    setup, setup_corners = worst_slack(final, "setup", path)
    hold, hold_corners = worst_slack(final, "hold", path)
    return {
        "route_violations": route_violations(work),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "setup_corners": setup_corners,
        "hold_corners": hold_corners,
        "die_area_um2": number(final, "finish__design__die__area", path),
        "cells": number(final, "finish__design__instance__count__stdcell", path),
        "fillers": number(final, "finish__design__instance__count__class:fill_cell", path),
    }


def report(result, wall, cpu, steps, elapsed):
    print(f"route_violations = {result['route_violations']}")
    # Full precision, so that a slack a few fs below zero never prints as 0.0000
    print(f"setup_slack_ns = {result['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.6g}")
    for check in ("setup", "hold"):
        per_corner = ", ".join(f"{corner} {value:.4f} ns" for corner, value in result[f"{check}_corners"].items())
        print(f"note: {check} slack by corner with the 5% derate: {per_corner}")
    print(f"note: die {result['die_area_um2']:.0f} um2, {int(result['cells'])} standard cells and {int(result['fillers'])} fillers")
    print(f"note: the flow's {steps} steps took {wall:.0f} s wall and {cpu:.0f} s CPU, and flow/run.sh {elapsed:.0f} s in all")


def main(command=(str(ROOT / "flow" / "run.sh"),), work=WORK):
    # The flow's own output stays in run.log, because any "name = number" line on stdout would be taken as a figure
    start = time.monotonic()
    run = subprocess.run(list(command), cwd=ROOT, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-20:])
        sys.exit(f"flow: the flow failed with exit {run.returncode} after {elapsed:.0f} s, see {work / 'run.log'}\n{tail}")
    try:
        result = figures(work)
        wall, cpu, steps = flow_time(work)
    except FlowError as error:
        sys.exit(f"flow: no value, {error}")
    report(result, wall, cpu, steps, elapsed)


if __name__ == "__main__":
    main()
