# ==============================================================================
# seq_flow.py  slack and routing figures from the sequencer flow
# ==============================================================================
"""Reads the final timing logs of flow/final_timing.tcl, one for each Liberty
corner, and the detailed router's log and report, and prints
setup_slack_ns, hold_slack_ns (the worse corner) and route_violations.
"""

import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min): (\S+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
REPORT_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FlowReportError(ValueError):
    """A report is missing or cannot be read."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report")
    return path.read_text(errors="replace")


def corner_slack(path):
    """Worst setup and hold slack in ns of one corner's timing log."""
    found = {}
    for line in read_text(path).splitlines():
        match = SLACK.match(line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowReportError(f"{path}: worst {kind} slack is printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowReportError(f"{path}: unreadable {kind} slack {value!r}") from None
        if found[kind] != found[kind] or abs(found[kind]) > 1e6:
            raise FlowReportError(f"{path}: {kind} slack {value} is not a timed figure")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowReportError(f"{path}: no worst {kind} slack")
    return found["max"], found["min"]


def route_violations(log_path, report_path):
    """Violations left by the detailed router, from its last count and its report."""
    counts = []
    for line in read_text(log_path).splitlines():
        match = ROUTE_COUNT.search(line)
        if match:
            try:
                counts.append(int(match.group(1)))
            except ValueError:
                raise FlowReportError(f"{log_path}: unreadable count {match.group(1)!r}") from None
    if not counts:
        raise FlowReportError(f"{log_path}: no violation count from the detailed router")
    lines = [line for line in read_text(report_path).splitlines() if line.strip()]
    listed = sum(1 for line in lines if REPORT_ENTRY.match(line))
    if lines and not listed:
        raise FlowReportError(f"{report_path}: text but no 'violation type' entry")
    return max(counts[-1], listed)


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the sequencer flow's figures")
    parser.add_argument("--timing", type=Path, nargs="+", required=True, help="one log for each corner")
    parser.add_argument("--route-log", type=Path, required=True)
    parser.add_argument("--route-report", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        slacks = [corner_slack(path) for path in args.timing]
        violations = route_violations(args.route_log, args.route_report)
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, (setup, hold) in zip(args.timing, slacks):
        print(f"{path.name}: setup {setup:.3f} ns, hold {hold:.3f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
