#!/usr/bin/python3

import json
import re
import sys
from pathlib import Path

RUN = "ihp-sg13g2/rebeq_sequencer/base"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_metric(path, key):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {path}: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number ({value!r})")
    return float(value)


def route_markers(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def check_corners(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}")
    seen = set(re.findall(r"^Corner: (\w+)", text, re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in seen]
    if missing:
        raise ReportError(f"{path} times no path at the {' and '.join(missing)} corner")


def figures(work):
    logs = Path(work) / "logs" / RUN
    reports = Path(work) / "reports" / RUN

    # Both corners must be loaded, or the slacks are those of one corner only.
    check_corners(reports / "6_finish.rpt")

    final = logs / "6_report.json"
    setup = read_metric(final, "finish__timing__setup__ws")
    hold = read_metric(final, "finish__timing__hold__ws")

    # The router's metric and its marker file are both read, and the larger
    # count is kept, so that neither can hide a violation.
    routed = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    violations = max(int(routed), route_markers(reports / "5_route_drc.rpt"))

    return setup, hold, violations


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        setup, hold, violations = figures(argv[1])
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
