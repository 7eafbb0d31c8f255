"""Figures from the reports of the sequencer's OpenROAD flow: the detailed router's last count and the worst slack."""

import math
import re

VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
VIOLATION_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.MULTILINE)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)


class ReportError(ValueError):
    """A report that is missing, empty or not as OpenROAD writes it."""


def route_violations(route_log, drc_report):
    """The detailed router's final violation count from its log, checked against the entries of its DRC report.

    The log prints a count after each iteration; the last is the final one. A report of no violations is empty."""
    if route_log is None or drc_report is None:
        raise ReportError("the detailed router's log or DRC report is missing")
    counts = VIOLATION_COUNT.findall(route_log)
    if not counts:
        raise ReportError("the detailed router's log holds no violation count")
    try:
        count = int(counts[-1])
    except ValueError:
        raise ReportError(f"the detailed router's last count {counts[-1]!r} is no whole number") from None
    if count < 0:
        raise ReportError(f"the detailed router's last count is {count}")
    entries = len(VIOLATION_ENTRY.findall(drc_report))
    if drc_report.strip() and entries == 0:
        raise ReportError("the DRC report is not empty but lists no violation")
    if entries != count:
        raise ReportError(f"the router's log counts {count} violations and its DRC report lists {entries}")
    return count


def path_slacks(timing_report):
    """(path type, slack in ns) of each path in a report_checks report, in the order printed."""
    if timing_report is None:
        raise ReportError("the timing report is missing")
    blocks = timing_report.split("Startpoint:")[1:]
    if not blocks:
        raise ReportError("the timing report holds no path")
    paths = []
    for block in blocks:
        types = PATH_TYPE.findall(block)
        slacks = SLACK.findall(block)
        if len(types) != 1 or len(slacks) != 1:
            raise ReportError(f"a path has {len(types)} path types and {len(slacks)} slacks: {block[:200]!r}")
        if types[0] not in ("max", "min"):
            raise ReportError(f"unknown path type {types[0]!r}")
        try:
            slack = float(slacks[0][0])
        except ValueError:
            raise ReportError(f"slack {slacks[0][0]!r} is no number") from None
        if not math.isfinite(slack):
            raise ReportError(f"slack {slack} is not finite")
        if (slack < 0) != (slacks[0][1] == "VIOLATED"):
            raise ReportError(f"slack {slack} is marked {slacks[0][1]}")
        paths.append((types[0], slack))
    return paths


def worst_slack_ns(timing_report):
    """The worst slack in ns over the setup (max) and hold (min) paths of a report, which must hold both kinds."""
    paths = path_slacks(timing_report)
    kinds = {kind for kind, _ in paths}
    for kind, check in (("max", "setup"), ("min", "hold")):
        if kind not in kinds:
            raise ReportError(f"the timing report holds no {check} path")
    return min(slack for _, slack in paths)
