#!/usr/bin/env python3
"""Worst slack over the flow's corners and the detailed route's DRC count, printed as figures."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA prints INF (1e30) for a check with nothing to time
LARGEST_SLACK_NS = 1000.0

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")


class FlowError(Exception):
    pass


def parse_timing(text, corner):
    """Slack figures of one corner's OpenSTA log, which must name that corner."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("corner", "constraints_clean") + TIMING_KEYS:
            if words[0] in values:
                raise FlowError(f"{corner}: {words[0]} printed twice")
            values[words[0]] = words[1]

    if values.get("corner") != corner:
        raise FlowError(f"{corner}: the log is for corner {values.get('corner')!r}")
    if values.get("constraints_clean") != "1":
        raise FlowError(f"{corner}: check_setup found unconstrained or unclocked paths")

    slack = {}
    for key in TIMING_KEYS:
        if key not in values:
            raise FlowError(f"{corner}: no {key} in the log")
        if not re.fullmatch(NUMBER, values[key]):
            raise FlowError(f"{corner}: {key} is {values[key]!r}, not a number")
        number = float(values[key])
        if not math.isfinite(number) or abs(number) >= LARGEST_SLACK_NS:
            raise FlowError(f"{corner}: {key} = {values[key]} means nothing was timed")
        slack[key] = number
    return slack


def worst_slack(by_corner):
    """Least setup and least hold slack over the corners, each with the corner that sets it."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FlowError(f"no timing for corner {', '.join(missing)}")
    worst = {}
    for key in TIMING_KEYS:
        corner = min(by_corner, key=lambda name: by_corner[name][key])
        worst[key] = (by_corner[corner][key], corner)
    return worst


def count_drc_report(text):
    """Violations listed in the detailed router's DRC report, one 'violation type' line each."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"unexpected line in the DRC report: {line.strip()!r}")
    return count


def route_log_count(text):
    """The router's last 'Number of violations' line, from the iteration that it stopped at."""
    counts = [int(match.group(1)) for line in text.splitlines() if (match := ROUTE_COUNT.search(line))]
    if not counts:
        raise FlowError("the route log has no 'Number of violations' line")
    return counts[-1]


def route_violations(report_text, log_text):
    listed = count_drc_report(report_text)
    logged = route_log_count(log_text)
    if listed != logged:
        raise FlowError(f"the DRC report lists {listed} violations and the route log {logged}")
    return listed


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no {what}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", action="append", default=[], metavar="CORNER=LOG",
                        help="one corner's OpenSTA log from flow/slack.tcl")
    parser.add_argument("--drc", required=True, help="detailed route DRC report")
    parser.add_argument("--route-log", required=True, help="detailed route log")
    args = parser.parse_args(argv)

    try:
        by_corner = {}
        for item in args.timing:
            corner, separator, path = item.partition("=")
            if not separator or corner not in CORNERS:
                raise FlowError(f"--timing {item!r}: give slow=LOG or fast=LOG")
            if corner in by_corner:
                raise FlowError(f"corner {corner} given twice")
            by_corner[corner] = parse_timing(read(path, f"{corner} timing log"), corner)
        worst = worst_slack(by_corner)
        violations = route_violations(read(args.drc, "DRC report"), read(args.route_log, "route log"))
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {by_corner[corner]['setup_slack_ns']:.3f} ns, "
              f"hold slack {by_corner[corner]['hold_slack_ns']:.3f} ns")
    for key in TIMING_KEYS:
        print(f"{key} = {worst[key][0]:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
