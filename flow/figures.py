#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLACE = "ihp-sg13g2/lane_logic/base"
CORNERS = ("slow", "fast")
# the stock report prints two decimals, the corner report three
STOCK_AGREEMENT_NS = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ---- REPORT LAYOUT ---------------------------------------------------------------------------

def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}")


def sections(text, source):
    """{title: body lines} of a report in the stock layout: a rule of '=', the title, a rule of '-'
    and the body up to the next rule of '='."""
    lines = text.splitlines()
    found, title, index = {}, None, 0
    while index < len(lines):
        line = lines[index].strip()
        if re.fullmatch(r"=+", line):
            title = None
            if index + 2 < len(lines) and re.fullmatch(r"-+", lines[index + 2].strip()):
                title = lines[index + 1].strip()
                if title in found:
                    raise FlowError(f"{source} holds the section '{title}' twice")
                found[title] = []
                index += 2
        elif title is not None:
            found[title].append(lines[index])
        index += 1
    return found


def section(found, title, source):
    if title not in found:
        raise FlowError(f"{source} has no section '{title}'")
    return found[title]


def number(text, source):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{source}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{source}: '{text}' is not a finite number")
    return value


def worst_slacks(body, source, kinds=("max", "min")):
    """{kind: slack} from lines 'worst slack max X' and 'worst slack min Y', each kind once."""
    slacks = {}
    for line in body:
        if not line.strip():
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"{source}: unparsed line '{line.strip()}'")
        if match[1] in slacks:
            raise FlowError(f"{source}: worst slack {match[1]} is given twice")
        slacks[match[1]] = number(match[2], source)
    for kind in kinds:
        if kind not in slacks:
            raise FlowError(f"{source}: no worst slack {kind}")
    return slacks


# ---- FIGURES ---------------------------------------------------------------------------------

def slacks(corner_text, stock_text):
    """Worst setup and hold slack over the slow and fast corners, in ns. The stock report's worst
    setup slack over the session's corners must agree, so that the corner report is this run's."""
    found = sections(corner_text, "the corner report")
    setup, hold = [], []
    for corner in CORNERS:
        title = f"finish worst slack -corner {corner}"
        corner_slacks = worst_slacks(section(found, title, "the corner report"), title)
        setup.append(corner_slacks["max"])
        hold.append(corner_slacks["min"])
    stock = sections(stock_text, "the final report")
    stock_setup = worst_slacks(section(stock, "finish report_worst_slack", "the final report"),
                               "finish report_worst_slack", kinds=("max",))["max"]
    if abs(min(setup) - stock_setup) > STOCK_AGREEMENT_NS:
        raise FlowError(f"the corners' worst setup slack {min(setup)} ns is not the final report's "
                        f"{stock_setup} ns")
    return min(setup), min(hold)


def count(text, source):
    value = number(text, source)
    if value != int(value) or value < 0:
        raise FlowError(f"{source}: '{text}' is not a count")
    return int(value)


def drc_violations(report_text, log_text):
    """Entries of the detailed router's DRC report, each a violation type, its sources and its
    box on three lines. The report is empty on a clean route, so the router's last count in its
    log must agree."""
    lines = [line.strip() for line in report_text.splitlines() if line.strip()]
    patterns = (r"violation type: \S.*", r"srcs:.*", r"bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+")
    for index, line in enumerate(lines):
        if not re.fullmatch(patterns[index % 3], line):
            raise FlowError(f"the DRC report: unparsed line '{line}'")
    if len(lines) % 3:
        raise FlowError("the DRC report ends inside an entry")
    counted = re.findall(r"^\[INFO DRT-0199\] +Number of violations = (\S+)\.$", log_text, re.M)
    if not counted:
        raise FlowError("the route log has no count of violations")
    last = count(counted[-1], "the route log's last count of violations")
    if last != len(lines) // 3:
        raise FlowError(f"the DRC report holds {len(lines) // 3} violations and the route log's last "
                        f"count {last}")
    return last


def antenna_violations(log_text):
    """Nets in breach of the antenna rules at the check that ends detailed routing (the last in
    the route log; the repair loop checks before it)."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\n"
                       r"\[INFO ANT-0001\] Found (\S+) pin violations\.$", log_text, re.M)
    if not found:
        raise FlowError("the route log has no antenna check")
    nets, pins = (count(text, "the antenna check") for text in found[-1])
    if (nets == 0) != (pins == 0):
        raise FlowError(f"the antenna check gives {nets} nets and {pins} pins in breach")
    return nets


def design_area(log_text):
    """(cell area in um^2, utilisation in %) from the final report's report_design_area."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", log_text, re.M)
    if len(found) != 1:
        raise FlowError(f"the final log holds {len(found)} design areas, not one")
    return number(found[0][0], "the design area"), number(found[0][1], "the utilisation")


def cell_count(log_text):
    """Instances of the final netlist less fill cells, from report_cell_usage."""
    match = re.search(r"^Cell type report:.*$\n((?:^ +\S.*$\n?)+)", log_text, re.M)
    if not match:
        raise FlowError("the final log has no cell type report")
    counts = {}
    for line in match[1].splitlines():
        row = re.fullmatch(r" +(\S.*?) +(\d+) +(" + NUMBER + r")", line)
        if not row:
            raise FlowError(f"the cell type report: unparsed line '{line.strip()}'")
        if row[1] in counts:
            raise FlowError(f"the cell type report gives '{row[1]}' twice")
        counts[row[1]] = int(row[2])
    if "Total" not in counts:
        raise FlowError("the cell type report has no total")
    parts = sum(value for name, value in counts.items() if name != "Total")
    if parts != counts["Total"]:
        raise FlowError(f"the cell type report's rows add up to {parts}, not its total {counts['Total']}")
    return counts["Total"] - counts.get("Fill cell", 0)


# ---- BENCH -----------------------------------------------------------------------------------

def figures(work):
    work = Path(work)
    reports, logs = work / "reports" / PLACE, work / "logs" / PLACE
    setup, hold = slacks(read(reports / "6_finish_corners.rpt"), read(reports / "6_finish.rpt"))
    final_log = read(logs / "6_report.log")
    route_log = read(logs / "5_2_route.log")
    area, utilisation = design_area(final_log)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": drc_violations(read(reports / "5_route_drc.rpt"), route_log)
        + antenna_violations(route_log),
        "cell_count": cell_count(final_log),
        "area_um2": area,
        "utilisation_pct": utilisation,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the stock flow's final reports")
    parser.add_argument("work", nargs="?", default=ROOT / "build" / "flow", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        values = figures(args.work)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
