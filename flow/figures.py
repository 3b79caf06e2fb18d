"""Worst slack of the routed kamphase_test over its corners and the router's violation count."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
GROUP_LINE = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "Complete detail routing."


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# SLACK TABLES

def read_slack_table(text, source):
    """Slack of each path group from `report_checks -format slack_only`."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["Group", "Slack"]:
        raise ReportError(f"{source}: no slack table (Group and Slack header)")
    if len(lines) < 2 or set(lines[1]) != {"-"}:
        raise ReportError(f"{source}: slack table has no rule under its header")

    slacks = {}
    for line in lines[2:]:
        match = GROUP_LINE.match(line)
        if not match:
            raise ReportError(f"{source}: unparsed line {line!r}")
        group, value = match.group(1), float(match.group(2))
        if group in slacks:
            raise ReportError(f"{source}: group {group!r} appears twice")
        slacks[group] = value
    if not slacks:
        raise ReportError(f"{source}: slack table is empty")
    return slacks


def worst_slack(tables, groups):
    """Smallest slack over every table, each of which must hold every group."""
    if not tables:
        raise ReportError("no slack tables given")
    worst = None
    for source, slacks in tables:
        missing = [group for group in groups if group not in slacks]
        if missing:
            raise ReportError(f"{source}: no paths in group {', '.join(missing)}")
        low = min(slacks.values())
        worst = low if worst is None else min(worst, low)
    return worst


# ROUTER

def route_violations(log_text, report_text, log_source, report_source):
    """Violations left by the detailed router, from its log, checked against its DRC report."""
    if ROUTE_DONE not in log_text:
        raise ReportError(f"{log_source}: detailed routing did not complete")
    counts = [int(match.group(1)) for match in map(VIOLATIONS_LINE.search, log_text.splitlines()) if match]
    if not counts:
        raise ReportError(f"{log_source}: no violation count")

    listed = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line.startswith("\t"):
            raise ReportError(f"{report_source}: unparsed line {line!r}")
    if listed != counts[-1]:
        raise ReportError(f"{report_source} lists {listed} violations, {log_source} counts {counts[-1]}")
    return counts[-1]


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--setup", nargs="+", required=True, help="max slack tables, one a corner")
    parser.add_argument("--hold", nargs="+", required=True, help="min slack tables, one a corner")
    parser.add_argument("--groups", nargs="+", required=True, help="path groups every table must hold")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    args = parser.parse_args(argv)

    try:
        setup = worst_slack([(path, read_slack_table(read_text(path), path)) for path in args.setup], args.groups)
        hold = worst_slack([(path, read_slack_table(read_text(path), path)) for path in args.hold], args.groups)
        violations = route_violations(read_text(args.route_log), read_text(args.route_report),
                                      args.route_log, args.route_report)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
