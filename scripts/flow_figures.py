#!/usr/bin/env python3
"""Figures of the OpenROAD flow on kf_ctrl, read from its reports and logs."""

import argparse
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_VIOLATIONS = ("[INFO DRT-0199]", re.compile(r"Number of violations = (\S+?)\.?"))
ANTENNA_VIOLATIONS = ("[INFO ANT-0002]", re.compile(r"Found (\S+) net violations\."))


class FlowError(Exception):
    pass


def number(text, kind, line):
    try:
        value = kind(text)
    except ValueError:
        raise FlowError(f"unreadable value {text!r} in {line!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"no finite value in {line!r}")
    return value


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack of each corner, in ns, from report_checks -format slack_only."""
    slacks = {}
    key = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "Group" or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise FlowError(f"unexpected line {line.strip()!r} in the corner slack report")
            key = (words[1], words[2])
            slacks[key] = []
            continue
        if key is None or len(words) != 2:
            raise FlowError(f"unexpected line {line.strip()!r} in the corner slack report")
        slacks[key].append(number(words[1], float, line.strip()))

    worst = {}
    for corner in corners:
        for check in CHECKS:
            if not slacks.get((corner, check)):
                raise FlowError(f"no {check} slack for the {corner} corner")
            worst[corner, check] = min(slacks[corner, check])
    return worst


def last_count(text, message, what):
    tag, pattern = message
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(tag)]
    if not lines:
        raise FlowError(f"no {what} count in the route log")
    match = pattern.fullmatch(lines[-1][len(tag):].strip())
    if not match:
        raise FlowError(f"unexpected line {lines[-1]!r} in the route log")
    return number(match.group(1), int, lines[-1])


def route_violations(text):
    """Routing DRC and antenna violations after the last detailed route and antenna check."""
    return (last_count(text, ROUTE_VIOLATIONS, "routing violation"),
            last_count(text, ANTENNA_VIOLATIONS, "antenna violation"))


def figures(reports, logs):
    slacks = corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt")))
    drc, antenna = route_violations(read(os.path.join(logs, "5_2_route.log")))
    return {
        "violations": drc + antenna,
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    args = parser.parse_args(argv)

    try:
        values = figures(args.reports, args.logs)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
