"""Figures of the routed logic from the detailed router's log and the corner timing reports."""

import re
import sys

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")


class ReportError(Exception):
    pass


def router_violations(text):
    """Violations left after the last pass of the detailed router."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if "Number of violations" not in line:
            continue
        match = ROUTE_COUNT.match(line)
        if not match:
            raise ReportError(f"unreadable violation count: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("the router's log holds no violation count")
    # Antenna repair reruns the router, so only the last count stands
    return counts[-1]


def worst_slacks(text):
    """Setup and hold slack, in ns, from one corner's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line)
        if not match:
            raise ReportError(f"unreadable slack: {line!r}")
        kind, value = match.group(1), float(match.group(2))
        if kind in found:
            raise ReportError(f"two worst {kind} slacks in one report")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"the report holds no worst {kind} slack")
    return found["max"], found["min"]


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def figures(route_log, slow_report, fast_report):
    lines = [f"router_violations = {router_violations(read(route_log))}"]
    for corner, path in (("slow", slow_report), ("fast", fast_report)):
        setup, hold = worst_slacks(read(path))
        lines.append(f"setup_slack_{corner}_ns = {setup:.3f}")
        lines.append(f"hold_slack_{corner}_ns = {hold:.3f}")
    return lines


def main(arguments):
    if len(arguments) != 3:
        print("usage: flow_figures.py ROUTE_LOG SLOW_REPORT FAST_REPORT", file=sys.stderr)
        return 2
    try:
        lines = figures(*arguments)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
