"""Sequencer flow figures."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("max", "min")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    """A figure that cannot be read from a flow log or report."""


def route_violations(text):
    """Violations left by the detailed router, from the count after its last iteration."""
    last = text.rfind("DRT-0199")
    if last < 0:
        raise ReportError("no DRT-0199 violation count in the route log")
    line = text[text.rfind("\n", 0, last) + 1:].split("\n", 1)[0].strip()
    count = VIOLATIONS.fullmatch(line)
    if count is None:
        raise ReportError(f"unreadable DRT-0199 line {line!r}")
    if ROUTED.search(text, last) is None:
        raise ReportError("the route log ends before DRT-0198 (detailed routing not complete)")
    return int(count.group(1))


def path_slacks(text, corner, check):
    """Slack of every path in one report_checks report, in ns."""
    if "No paths found" in text:
        raise ReportError(f"{corner} {check}: report_checks found no paths")
    paths = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)[1:]
    if not paths:
        raise ReportError(f"{corner} {check}: no path in the report")
    slacks = []
    for number, path in enumerate(paths, 1):
        where = f"{corner} {check}, path {number}"

        # Check the path's corner and type
        found = re.search(r"^Corner: (\S+)\s*$", path, re.MULTILINE)
        if found is None or found.group(1) != corner:
            raise ReportError(f"{where}: corner {found.group(1) if found else 'missing'}, expected {corner}")
        found = re.search(r"^Path Type: (\S+)\s*$", path, re.MULTILINE)
        if found is None or found.group(1) != check:
            raise ReportError(f"{where}: path type {found.group(1) if found else 'missing'}, expected {check}")

        # Read its slack
        lines = [match for match in map(SLACK.match, path.splitlines()) if match]
        if len(lines) != 1:
            raise ReportError(f"{where}: {len(lines)} slack lines, expected 1")
        try:
            slack = float(lines[0].group(1))
        except ValueError:
            slack = math.nan
        if not math.isfinite(slack):
            raise ReportError(f"{where}: unreadable slack {lines[0].group(1)!r}")
        if (slack >= 0) != (lines[0].group(2) == "MET"):
            raise ReportError(f"{where}: slack {slack} marked {lines[0].group(2)}")
        slacks.append(slack)
    return slacks


def worst_slack(setup_text, hold_text, corner):
    """Worst of setup and hold slack at one corner, in ns."""
    return min(path_slacks(setup_text, corner, "max") + path_slacks(hold_text, corner, "min"))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text()


def figures(route_log, slack_dir):
    """Route violations and each corner's worst slack, as (name, value) pairs."""
    slack_dir = Path(slack_dir)
    result = [("route_violations", route_violations(read(route_log)))]
    for corner in CORNERS:
        reports = [read(slack_dir / f"{corner}_{check}.rpt") for check in CHECKS]
        result.append((f"slack_{corner}_ns", worst_slack(*reports, corner)))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m flow.report ROUTE_LOG SLACK_DIR", file=sys.stderr)
        return 2
    try:
        pairs = figures(*argv)
    except ReportError as error:
        print(f"error: flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in pairs:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
