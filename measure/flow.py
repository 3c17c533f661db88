"""Violations, slack, cells and area of the sequencer's run through the OpenROAD flow."""

import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
VARIANT = "base"

VIOLATION = re.compile(r"violation type: \S")
DRC_LINE = re.compile(r"(violation type: .+|srcs: .*|congestion information: .*"
                      r"|bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
BARE = re.compile(r"^connected drivers without parasitics: (\d+)$", re.MULTILINE)
COMPLAINT = re.compile(r"^(?:Warning|Error|\[WARNING|\[ERROR)\b.*$", re.MULTILINE)

# A slack beyond this means that no path was timed (OpenSTA reports 1e30).
SLACK_BOUND_NS = 1e3


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"the route log has no {what}")
    return int(counts[-1])


def drc_violations(report, route_log):
    """Violations in the detailed router's final DRC report, checked against its log."""
    count = 0
    boxes = 0
    for line in report.splitlines():
        line = line.strip()
        if not line:
            continue
        if not DRC_LINE.fullmatch(line):
            raise ReportError(f"unreadable line in the DRC report: {line[:80]!r}")
        if VIOLATION.match(line):
            count += 1
        elif line.startswith("bbox"):
            boxes += 1
    if boxes != count:
        raise ReportError(f"the DRC report has {count} violations but {boxes} locations")
    logged = last_count(ROUTER_COUNT, route_log, "violation count of the detailed router")
    if count != logged:
        raise ReportError(f"the DRC report lists {count} violations and the route log {logged}")
    return count


def antenna_violations(report, route_log):
    """Nets in the antenna report left after routing, checked against the route log."""
    nets = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("Net "):
            nets += 1
        elif not line[0].isspace():
            raise ReportError(f"unreadable line in the antenna report: {line[:80]!r}")
    logged = last_count(ANTENNA_COUNT, route_log, "antenna check")
    if nets != logged:
        raise ReportError(f"the antenna report lists {nets} nets and the route log {logged}")
    return nets


def corner_slack(log, corner):
    """Worst setup and hold slack (ns) from one corner's OpenSTA log."""
    complaint = COMPLAINT.search(log)
    if complaint:
        raise ReportError(f"OpenSTA at the {corner} corner: {complaint.group(0)[:120]}")
    bare = BARE.findall(log)
    if len(bare) != 1:
        raise ReportError(f"the {corner} timing log has no parasitic annotation check")
    if int(bare[0]):
        raise ReportError(f"{bare[0]} connected drivers lack parasitics at the {corner} corner")
    slack = {}
    for kind, value in WORST.findall(log):
        if kind in slack:
            raise ReportError(f"the {corner} timing log has two worst {kind} slacks")
        try:
            slack[kind] = float(value)
        except ValueError as error:
            raise ReportError(f"worst {kind} slack at the {corner} corner is {value!r}") from error
        if not math.isfinite(slack[kind]) or abs(slack[kind]) > SLACK_BOUND_NS:
            raise ReportError(f"no path was timed for the worst {kind} slack at the {corner} corner")
    missing = {"max", "min"} - set(slack)
    if missing:
        raise ReportError(f"the {corner} timing log lacks the worst {' and '.join(sorted(missing))} slack")
    return slack["max"], slack["min"]


def worst_slack(logs):
    """Worst setup and hold slack over the corners, and each corner's own."""
    figures = {}
    for corner, log in logs.items():
        setup, hold = corner_slack(log, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["setup_slack_ns"] = min(figures[f"setup_slack_{corner}_ns"] for corner in logs)
    figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in logs)
    return figures


def design_size(metrics):
    """Standard cells, their area and the die area from the final stage's metrics."""
    try:
        data = json.loads(metrics)
        cells = int(data["finish__design__instance__count__stdcell"])
        area = float(data["finish__design__instance__area__stdcell"])
        die = float(data["finish__design__die__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"the final metrics lack the cell count or an area: {error}") from error
    return {"cells": cells, "cell_area_um2": area, "die_area_um2": die}


def figures(work):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    route_log = read(os.path.join(logs, "5_2_route.log"))
    drc = drc_violations(read(os.path.join(reports, "5_route_drc.rpt")), route_log)
    antenna = antenna_violations(read(os.path.join(reports, "drt_antennas.log")), route_log)
    result = {"violations": drc + antenna, "drc_violations": drc, "antenna_violations": antenna}
    result.update(worst_slack({corner: read(os.path.join(work, f"sta_{corner}.log")) for corner in CORNERS}))
    result.update(design_size(read(os.path.join(logs, "6_report.json"))))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.flow")
    parser.add_argument("work", help="WORK_HOME of the flow run, with the OpenSTA logs beside it")
    parser.add_argument("--seconds", type=float, default=None, help="wall time of the run, printed")
    args = parser.parse_args(argv)
    try:
        result = figures(args.work)
    except ReportError as error:
        print(f"measure.flow: {error}", file=sys.stderr)
        return 1
    if args.seconds is not None:
        result["run_minutes"] = args.seconds / 60
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
