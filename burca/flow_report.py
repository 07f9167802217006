# ==============================================================================
# flow_report.py  routing violations and corner slack of the logic flow
# ==============================================================================
"""Figures of the burca_logic flow from its route log, DRC report and slack summary.

Usage: python3 -m burca.flow_report --route-log LOG --drc REPORT --slack SUMMARY
"""

import argparse
import math
import re
import sys
from pathlib import Path

from burca.measure import print_figures

CORNERS = ("slow", "fast")
CHECKS  = ("setup", "hold")

# OpenSTA gives about 1e39 ns when no path reaches a check.
UNTIMED_NS = 1e6

NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COUNT    = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
COMPLETE = "[INFO DRT-0198] Complete detail routing."
SLACK    = re.compile(rf"slack (\S+) (\S+) ({NUMBER})")
CELLS    = re.compile(r"cells (\d+)")
AREA     = re.compile(rf"cell_area_um2 ({NUMBER})")
VIOLATION_LINES = (
    re.compile(r"violation type: .+"),
    re.compile(r"srcs:.*"),
    re.compile(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+"),
)


class ReportError(ValueError):
    pass


def fail(message):
    raise ReportError(message)


def read_text(path):
    try:
        return Path(path).read_text()
    except UnicodeDecodeError:
        fail(f"{path} is not a text file")
    except OSError as error:
        fail(f"cannot read {path} ({error.strerror or 'unreadable'})")


def finite(token, where):
    value = float(token)
    if not math.isfinite(value):
        fail(f"{where} holds a value that is not finite ({token})")
    return value


# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
def final_violation_count(log, name="route log"):
    """Violations after the last iteration of the detailed router."""
    counts = []
    for line in log.splitlines():
        if "Number of violations" not in line:
            continue
        match = COUNT.search(line)
        if not match or not match.group(1).isdigit():
            fail(f"the {name} has an unreadable violation count ({line.strip()})")
        counts.append(int(match.group(1)))
    if not counts:
        fail(f"the {name} holds no violation count, so detailed routing did not run")

    # The router prints its completion after the last count. A log cut short
    # before it may hold the count of an early iteration.
    last_count = log.rfind("Number of violations")
    if log.find(COMPLETE, last_count) < 0:
        fail(f"the {name} does not show detailed routing completed after its last count")
    return counts[-1]


def listed_violations(report, name="DRC report"):
    """Violations listed in the router's DRC report, three lines each."""
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        fail(f"the {name} holds {len(lines)} lines, which is not three for each violation")
    for number, line in enumerate(lines):
        if not VIOLATION_LINES[number % 3].fullmatch(line):
            fail(f"the {name} has an unreadable line ({line})")
    if report and not report.endswith("\n"):
        fail(f"the {name} does not end with a newline, so it may be cut short")
    return len(lines) // 3


def route_violations(log, report):
    count = final_violation_count(log)
    listed = listed_violations(report)
    if listed != count:
        fail(f"the DRC report lists {listed} violations but the route log counts {count}")
    return count


# ------------------------------------------------------------------------------
# Slack summary
# ------------------------------------------------------------------------------
def read_summary(text, name="slack summary"):
    """Slack by (corner, check), and the logic cell count and area."""
    slack = {}
    cells = area = None
    complete = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if complete:
            fail(f"the {name} goes on after its last line ({line})")
        if line == "complete":
            complete = True
        elif match := SLACK.fullmatch(line):
            corner, check, token = match.groups()
            if corner not in CORNERS or check not in CHECKS:
                fail(f"the {name} names an unknown corner or check ({line})")
            if (corner, check) in slack:
                fail(f"the {name} gives {check} slack at {corner} twice")
            value = finite(token, f"the {name}")
            if abs(value) >= UNTIMED_NS:
                fail(f"the {name} shows no timed path for {check} at {corner} ({token})")
            slack[corner, check] = value
        elif match := CELLS.fullmatch(line):
            cells = int(match.group(1))
        elif match := AREA.fullmatch(line):
            area = finite(match.group(1), f"the {name}")
        else:
            fail(f"the {name} has an unreadable line ({line})")

    if not complete:
        fail(f"the {name} has no closing line, so the timing run stopped early")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                fail(f"the {name} has no {check} slack at {corner}")
    if not cells or area is None or area <= 0:
        fail(f"the {name} has no cell count or area")
    return slack, cells, area


def figures(log, report, summary):
    slack, cells, area = read_summary(summary)
    result = [("route_violations", route_violations(log, report))]
    for check in CHECKS:
        result.append((f"{check}_slack_ns", min(slack[corner, check] for corner in CORNERS)))
        for corner in CORNERS:
            result.append((f"{check}_slack_{corner}_ns", slack[corner, check]))
    result += [("cells", cells), ("cell_area_um2", area)]
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
class Parser(argparse.ArgumentParser):
    def error(self, message):
        fail(message)


def build_parser():
    parser = Parser(prog="python3 -m burca.flow_report",
                    description="Routing violations and corner slack of the burca_logic flow.")
    parser.add_argument("--route-log", required=True, metavar="LOG",
                        help="log of the detailed-route step")
    parser.add_argument("--drc", required=True, metavar="REPORT",
                        help="DRC report that the detailed router wrote")
    parser.add_argument("--slack", required=True, metavar="SUMMARY",
                        help="summary written by scripts/flow_sta.tcl")
    return parser


def main(argv=None):
    def compute():
        args = build_parser().parse_args(argv)
        return figures(read_text(args.route_log), read_text(args.drc), read_text(args.slack))
    return print_figures("burca.flow_report", compute, known=(ReportError,))


if __name__ == "__main__":
    sys.exit(main())
