#!/usr/bin/env python3
# ============================================================================
# flow_figures.py    Routing and slack figures of the SAR flow
# ============================================================================

import argparse
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


# ---- Routing ---------------------------------------------------------------
NUMBER_OF_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_COMPLETE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\tsrcs:.*$"),
    re.compile(r"^\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+\s*$"),
)


def route_violations(route_log, drc_report):
    """Final violation count. The router's last count in its log and the
    entries of its DRC report must agree."""
    counts = []
    complete_after = False
    for line in route_log.splitlines():
        match = NUMBER_OF_VIOLATIONS.match(line)
        if match:
            counts.append(int(match.group(1)))
            complete_after = False
        elif line.strip() == ROUTE_COMPLETE:
            complete_after = True
    if not counts:
        raise FigureError("route log has no violation count")
    if not complete_after:
        raise FigureError("route log does not end its last iteration with a completed routing")

    lines = drc_report.splitlines()
    if len(lines) % len(DRC_ENTRY):
        raise FigureError(f"DRC report has {len(lines)} lines, not whole entries")
    for number, line in enumerate(lines):
        if not DRC_ENTRY[number % len(DRC_ENTRY)].match(line):
            raise FigureError(f"DRC report line {number + 1} is not understood: {line!r}")
    entries = len(lines) // len(DRC_ENTRY)

    if entries != counts[-1]:
        raise FigureError(f"DRC report has {entries} violations, the route log {counts[-1]}")
    return entries


# ---- Timing ----------------------------------------------------------------
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


def corner_slacks(report, corner):
    """Worst setup and hold slack in ns from one corner's report."""
    lines = report.splitlines()
    if len(lines) < 2 or lines[0].strip() != f"corner {corner}":
        raise FigureError(f"report of corner {corner} does not name it on its first line")
    if not re.match(rf"^library \S*_{corner}_\S*$", lines[1].strip()):
        raise FigureError(f"report of corner {corner} has another library: {lines[1]!r}")

    slacks = {"max": [], "min": []}
    for line in lines:
        match = WORST_SLACK.match(line)
        if match:
            if not NUMBER.match(match.group(2)):
                raise FigureError(f"corner {corner}: slack {match.group(2)!r} is not a number")
            slacks[match.group(1)].append(float(match.group(2)))
    for kind, values in slacks.items():
        if len(values) != 1:
            raise FigureError(f"corner {corner}: {len(values)} worst {kind} slack lines, not one")
    return slacks["max"][0], slacks["min"][0]


def worst_path(report, path_type):
    """Start, end and slack of the least-slack path of a type (max or min)."""
    found = []
    for block in re.split(r"^(?=Startpoint: )", report, flags=re.M)[1:]:
        start = re.search(r"^Startpoint: (.+)$", block, re.M)
        end = re.search(r"^Endpoint: (.+)$", block, re.M)
        kind = re.search(r"^Path Type: (max|min)$", block, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", block, re.M)
        if not (start and end and kind and slack):
            raise FigureError(f"path from {block.splitlines()[0]!r} is not understood")
        if kind.group(1) == path_type:
            found.append((start.group(1), end.group(1), float(slack.group(1))))
    if not found:
        raise FigureError(f"no {path_type} path in the report")
    return min(found, key=lambda path: path[2])


def worst(values):
    """The least of per-corner slacks, given as (corner, slack) pairs."""
    if not values:
        raise FigureError("no corner reported")
    return min(values, key=lambda pair: pair[1])


# ---- Main ------------------------------------------------------------------
def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routing and slack figures of the SAR flow")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--sta", action="append", required=True, metavar="CORNER=REPORT")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read(args.route_log), read(args.drc_report))
        setup, hold, paths = [], [], []
        for item in args.sta:
            corner, _, path = item.partition("=")
            if not corner or not path:
                raise FigureError(f"--sta {item!r} is not CORNER=REPORT")
            report = read(path)
            setup_slack, hold_slack = corner_slacks(report, corner)
            setup.append((corner, setup_slack))
            hold.append((corner, hold_slack))
            paths.append((corner, worst_path(report, "max"), worst_path(report, "min")))
        setup_corner, setup_worst = worst(setup)
        hold_corner, hold_worst = worst(hold)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner, setup_path, hold_path in paths:
        print(f"{corner} setup: {setup_path[0]} to {setup_path[1]}, slack {setup_path[2]:.3f} ns")
        print(f"{corner} hold: {hold_path[0]} to {hold_path[1]}, slack {hold_path[2]:.3f} ns")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_worst:.3f}")
    print(f"hold_slack_ns = {hold_worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
