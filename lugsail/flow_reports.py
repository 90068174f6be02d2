"""Figures from the stock flow's reports: worst slacks from OpenSTA, violations from the detailed router."""

import math
import re
from pathlib import Path


class FlowReportError(ValueError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
BOX = re.compile(rf"bbox = \(({NUMBER}), ({NUMBER})\) - \(({NUMBER}), ({NUMBER})\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def read(path):
    """The text of a report; a missing or empty-named file fails."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"no report {path}")
    return path.read_text(errors="replace")


def worst_slack(text, check):
    """The one 'worst slack max|min X' line of report_worst_slack, in ns."""
    if check not in ("max", "min"):
        raise ValueError(f"check is max or min, not {check!r}")
    values = [value for kind, value in WORST_SLACK.findall(text) if kind == check]
    if len(values) != 1:
        raise FlowReportError(f"{len(values)} 'worst slack {check}' lines, not one")
    if not re.fullmatch(NUMBER, values[0]):
        raise FlowReportError(f"worst slack {check} is not a number: {values[0]!r}")
    value = float(values[0])
    if not math.isfinite(value):
        raise FlowReportError(f"worst slack {check} is {value}")
    return value


def worst(slacks):
    """The worst (least) slack over the corners; an empty list fails."""
    slacks = list(slacks)
    if not slacks:
        raise FlowReportError("no corner's slack")
    return min(slacks)


def route_violations(report, log):
    """Violations in the detailed router's DRC report of the final routing.

    Each entry is a 'violation type:' line, its sources and its box. The report is empty when
    routing is clean, so the router's own last count in its log must agree with the entries.
    """
    entries = 0
    boxed = True
    for line in (line.strip() for line in report.splitlines()):
        if not line:
            continue
        if line.startswith("violation type: ") and boxed:
            entries += 1
            boxed = False
        elif line.startswith(("srcs:", "congestion information:")) and not boxed:
            pass
        elif BOX.fullmatch(line) and not boxed:
            boxed = True
        else:
            raise FlowReportError(f"unreadable line in the DRC report: {line!r}")
    if not boxed:
        raise FlowReportError("the DRC report's last violation has no box")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowReportError("the router's log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowReportError(f"the router counted {counts[-1]} violations, its report lists {entries}")
    return entries
