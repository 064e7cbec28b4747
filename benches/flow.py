#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py    ORFS run of the sequencer and its routed figures
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA prints an untimed check as 1e30, so a slack this large means the
# check had no path.
SLACK_LIMIT_NS = 1e6
AGREEMENT_NS = 0.001

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def run_folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work) / "logs" / tail, Path(work) / "reports" / tail


def read_text(path, since=None):
    """Return the text of a report, which must exist and be from this run."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing report {path}")
    if since is not None and path.stat().st_mtime < since:
        raise BenchError(f"report {path} is older than this run")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"unreadable report {path}: {error}")


def read_number(text, what):
    if not re.fullmatch(NUMBER, str(text).strip()):
        raise BenchError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def read_count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"{what} is not a count: {value!r}")
    return value


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def read_corners(text):
    """Return {corner: {check: slack_ns}} from the corner table of corners.tcl."""
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise BenchError(f"corner table line {number} is garbled: {line!r}")
        corner, check, slack = fields
        slack = read_number(slack, f"{check} slack at {corner}")
        if abs(slack) >= SLACK_LIMIT_NS:
            raise BenchError(f"{check} slack at {corner} is {slack:g}: no path was timed")
        if check in table.setdefault(corner, {}):
            raise BenchError(f"corner table holds {corner} {check} twice")
        table[corner][check] = slack
    for corner in CORNERS:
        for check in CHECKS:
            if check not in table.get(corner, {}):
                raise BenchError(f"corner table has no {check} slack at {corner}")
    return table


def corner_slack(table, corner):
    return min(table[corner][check] for check in CHECKS)


def check_worst(table, metrics):
    """Hold the corner table to the flow's own worst slack over all corners."""
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        if key not in metrics:
            raise BenchError(f"final metrics have no {key}")
        flow = read_number(metrics[key], key)
        worst = min(table[corner][check] for corner in CORNERS)
        if abs(worst - flow) > AGREEMENT_NS:
            raise BenchError(f"worst {check} slack {worst} ns of the corner table "
                             f"differs from the flow's {flow} ns")


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def read_metrics(text, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{what} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise BenchError(f"{what} holds no metrics")
    return metrics


def drc_count(metrics, report):
    """Return the detailed router's final violations, checked against its report."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise BenchError(f"route metrics have no {key}")
    count = read_count(metrics[key], key)
    markers = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if markers != count:
        raise BenchError(f"route metrics count {count} DRC violations, its report {markers}")
    return count


def antenna_count(metrics, log):
    """Return the nets that break the antenna rule after detailed routing."""
    key = "detailedroute__antenna__violating__nets"
    if key not in metrics:
        raise BenchError(f"route metrics have no {key}")
    count = read_count(metrics[key], key)
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", log, re.MULTILINE)
    if not found:
        raise BenchError("route log holds no antenna check")
    if int(found[-1]) != count:
        raise BenchError(f"route metrics count {count} antenna nets, its log {found[-1]}")
    return count


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run_flow(work):
    environment = dict(os.environ)
    environment.setdefault("NUM_CORES", "2")
    try:
        result = subprocess.run(["bash", str(SCRIPT), str(work)], env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"flow script did not start: {error}")
    # The script's own lines stay in its log, so only the four figures are
    # printed as 'name = number'.
    if result.returncode != 0:
        raise BenchError(f"flow failed (exit {result.returncode}):\n{result.stderr}")


def read_figures(work, since=None):
    logs, reports = run_folders(work)
    table = read_corners(read_text(reports / "6_corners.rpt", since))
    final = read_metrics(read_text(logs / "6_report.json", since), "final metrics")
    check_worst(table, final)

    route = read_metrics(read_text(logs / "5_2_route.json", since), "route metrics")
    drc = drc_count(route, read_text(reports / "5_route_drc.rpt", since))
    # The antenna check lists only violating nets in its report, which is
    # empty on a clean run, so its count is read from the metrics and the log.
    read_text(reports / "drt_antennas.log", since)
    antennas = antenna_count(route, read_text(logs / "5_2_route.log", since))

    return {
        "slack_slow_ns": corner_slack(table, "slow"),
        "slack_fast_ns": corner_slack(table, "fast"),
        "drc_violations": drc,
        "antenna_violations": antennas,
    }


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="ORFS run of the sequencer")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or WORK))
    parser.add_argument("--reuse", action="store_true",
                        help="read the last run in the work folder without running")
    options = parser.parse_args(argv)
    work = options.work.resolve()

    try:
        since = None
        if not options.reuse:
            # File times have a coarse grain on some file systems.
            since = time.time() - 2
            run_flow(work)
        figures = read_figures(work, since)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"drc_violations = {figures['drc_violations']}")
    print(f"antenna_violations = {figures['antenna_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
