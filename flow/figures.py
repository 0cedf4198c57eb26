# ==========================================================================
# figures.py  Flow figures read from the OpenROAD reports
# ==========================================================================
import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)\.?\s*$")
CELLS_LINE = re.compile(rf"^\s*(\d+)\s+{NUMBER}\s+cells\s*$")
CORNERS = ("slow", "fast")


class ReportError(ValueError):
    pass


# --------------------------------------------------------------------------
# Report readers
# --------------------------------------------------------------------------
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def worst_slack(text):
    """Least slack of the paths in a report_checks report, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()!r}")
        value = float(match.group(1))
        if (match.group(2) == "VIOLATED") != (value < 0):
            raise ReportError(f"slack and verdict disagree: {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise ReportError("no path in the report")
    return min(slacks)


def route_violations(log_text, report_text):
    """Violations after the last detailed-route iteration.

    Both the last count in the log and the markers in the report are read,
    and the larger is taken.
    """
    counts = [int(match.group(1)) for match in
              (VIOLATIONS_LINE.search(line) for line in log_text.splitlines()) if match]
    if not counts:
        raise ReportError("no violation count in the route log")
    markers = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if report_text.strip() and markers == 0:
        raise ReportError("the route report holds no marker that can be read")
    return max(counts[-1], markers)


def constraints(text):
    """Period in ns and derate in percent as the STA applied them."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
            raise ReportError(f"unreadable constraint line: {line.strip()!r}")
        values[fields[0]] = float(fields[1])
    for key in ("period_ns", "derate_early", "derate_late"):
        if key not in values:
            raise ReportError(f"{key} missing from the constraints report")
    late = (values["derate_late"] - 1.0) * 100.0
    early = (1.0 - values["derate_early"]) * 100.0
    if abs(late - early) > 1e-6:
        raise ReportError(f"early and late derates differ: {early:g}% and {late:g}%")
    return values["period_ns"], round(late, 6)


def cell_count(text):
    """Cells of the synthesised netlist from Yosys's stat."""
    counts = [int(match.group(1)) for match in map(CELLS_LINE.match, text.splitlines()) if match]
    if not counts:
        raise ReportError("no cell count in the synthesis report")
    return counts[-1]


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------
def flow_figures(route_log, route_report, sta_folder):
    sta_folder = Path(sta_folder)
    figures = {}
    applied = {constraints(read_text(sta_folder / corner / "constraints.rpt")) for corner in CORNERS}
    if len(applied) != 1:
        raise ReportError(f"the corners applied different constraints: {sorted(applied)}")
    figures["period_ns"], figures["derate_pct"] = applied.pop()
    figures["route_violations"] = route_violations(read_text(route_log), read_text(route_report))
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = worst_slack(read_text(sta_folder / corner / "setup.rpt"))
        figures[f"hold_slack_{corner}_ns"] = worst_slack(read_text(sta_folder / corner / "hold.rpt"))
    return figures


def format_figures(figures):
    return "\n".join(f"{name} = {value:g}" for name, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Flow figures of ninrow_trim")
    parser.add_argument("--route-log")
    parser.add_argument("--route-report")
    parser.add_argument("--sta", help="folder with one subfolder of reports for each corner")
    parser.add_argument("--cells", help="Yosys stat report")
    args = parser.parse_args(argv)
    try:
        if args.cells:
            print(cell_count(read_text(args.cells)))
        elif args.route_log and args.route_report and args.sta:
            print(format_figures(flow_figures(args.route_log, args.route_report, args.sta)))
        else:
            parser.error("give --cells, or --route-log, --route-report and --sta")
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
