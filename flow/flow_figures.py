#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

TIMED_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
LOG_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
LOG_FINISHED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
FIGURE_LINE = re.compile(rf"^(setup_slack_ns|hold_slack_ns|logic_cells|logic_area_um2) ({NUMBER})\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
LIMIT = 1e6  # OpenSTA writes about 1e30 for a slack with no constrained path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


# ROUTING
def route_violations(route_log, drc_report):
    """The larger of the detailed router's last violation count and the entries in its DRC report."""
    text = read(route_log)
    counts = LOG_VIOLATIONS.findall(text)
    if not counts:
        raise ReportError(f"{route_log} gives no violation count from the detailed router")
    if not LOG_FINISHED.search(text):
        raise ReportError(f"{route_log} does not reach the end of detailed routing")
    logged = int(counts[-1])

    drc_path = Path(drc_report)
    if not drc_path.is_file():
        raise ReportError(f"{drc_path} is missing")
    entries = sum(1 for line in drc_path.read_text(errors="replace").splitlines() if DRC_ENTRY.match(line))
    return max(logged, entries)


def antenna_violations(route_log):
    """Nets that the last antenna check after detailed routing reports."""
    counts = ANTENNA_NETS.findall(read(route_log))
    if not counts:
        raise ReportError(f"{route_log} gives no antenna check after detailed routing")
    return int(counts[-1])


# CORNER REPORTS
def corner_figures(report):
    text = read(report)
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise ReportError(f"{report} gives {name} twice")
        if not math.isfinite(value) or abs(value) > LIMIT:
            raise ReportError(f"{report} gives {name} {match.group(2)}, so no path was timed")
        figures[name] = value
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise ReportError(f"{report} gives no {name}")
    return figures


def power_mw(report):
    text = read(report)
    if "== power" not in text:
        raise ReportError(f"{report} has no power section")
    totals = [POWER_TOTAL.match(line) for line in text.split("== power", 1)[1].splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"{report} gives {len(totals)} power totals, not one")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError(f"{report} gives a power total of {total} W that its parts don't add up to")
    return total * 1e3


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    lines = [("route_violations", route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")),
             ("antenna_violations", antenna_violations(logs / "5_2_route.log"))]
    for corner in TIMED_CORNERS:
        timing = corner_figures(reports / f"7_{corner}.rpt")
        lines.append((f"setup_slack_{corner}_ns", timing["setup_slack_ns"]))
        lines.append((f"hold_slack_{corner}_ns", timing["hold_slack_ns"]))

    typical = reports / f"7_{POWER_CORNER}.rpt"
    counted = corner_figures(typical)
    for name in ("logic_cells", "logic_area_um2"):
        if name not in counted:
            raise ReportError(f"{typical} gives no {name}")
    lines.append(("logic_power_mw", power_mw(typical)))
    lines.append(("logic_cells", int(counted["logic_cells"])))
    lines.append(("logic_area_um2", counted["logic_area_um2"]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the routed logic's flow figures as name = value lines.")
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
