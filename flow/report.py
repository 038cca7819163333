"""Figures of the sequencer's flow: route violations and the worst slack over its corners.

Usage: python3 flow/report.py --drc 5_route_drc.rpt --route-log 5_2_route.log TIMING...
"""

import argparse
import math
import re
import sys

TIME_UNIT = re.compile(r"^\s*time\s+(\S+)\s*$", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^violation type:", re.MULTILINE)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def slack(text, name="timing report"):
    """Worst setup and hold slack in ns of one corner's report."""
    if "[ERROR" in text:
        raise ReportError(f"{name}: the timing session reported an error")
    units = TIME_UNIT.findall(text)
    if units != ["1ns"]:
        raise ReportError(f"{name}: time unit {', '.join(units) or 'missing'}, expected 1ns")
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise ReportError(f"{name}: worst {side} slack given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{name}: worst {side} slack '{value}' is no number") from None
        # OpenSTA gives INF where no path is constrained.
        if not math.isfinite(number):
            raise ReportError(f"{name}: worst {side} slack is {value}")
        found[side] = number
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{name}: no worst {side} slack")
    return found["max"], found["min"]


def worst(corners):
    """Worst setup and hold slack over (setup, hold) pairs."""
    if not corners:
        raise ReportError("no corner was timed")
    return min(setup for setup, _ in corners), min(hold for _, hold in corners)


def route_violations(drc_text, log_text, name="route report"):
    """Violations left by the detailed router; its report and its log must agree."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError(f"{name}: the router's log gives no violation count")
    listed = len(VIOLATION.findall(drc_text))
    if listed != int(counts[-1]):
        raise ReportError(f"{name}: {listed} violations listed, the router's log ends with {counts[-1]}")
    return listed


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("timing", nargs="+", help="one timing report for each corner")
    options = parser.parse_args(argv)
    try:
        violations = route_violations(read(options.drc), read(options.route_log), options.drc)
        corners = []
        for path in options.timing:
            setup, hold = slack(read(path), path)
            print(f"{path}: setup {setup} ns, hold {hold} ns", file=sys.stderr)
            corners.append((setup, hold))
        setup, hold = worst(corners)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
