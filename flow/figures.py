"""Routed sequencer figures"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
NO_PATH_NS = 1e3

SLACK = re.compile(r"slack (\S+) (setup|hold) (\S+)")
COUNT = re.compile(r"(antenna_violations|unrouted_nets) (\d+)")
AREA = re.compile(r"(cell_area_um2|die_area_um2) (\S+)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
MARKER = re.compile(r"violation type: ")


class FigureError(Exception):
    """A report is missing, garbled or incomplete"""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise FigureError(f"{what}: '{text}' is not finite")
    return value


def parse_routed(text, corners=CORNERS):
    """Slacks by corner and check, the rule counts and the areas from the routed report"""
    slacks = {}
    counts = {}
    areas = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        where = f"routed report, line {line_number}"

        # Read one figure a line
        match = SLACK.fullmatch(line)
        if match:
            corner, check, value = match.groups()
            key = (corner, check)
            if key in slacks:
                raise FigureError(f"{where}: {corner} {check} slack given twice")
            slacks[key] = number(value, where)
            # Reject the timer's stand-in for a corner with no path at all
            if abs(slacks[key]) > NO_PATH_NS:
                raise FigureError(f"{where}: {corner} {check} slack {value} ns, so no path was timed")
            continue
        match = COUNT.fullmatch(line)
        if match:
            name, value = match.groups()
            if name in counts:
                raise FigureError(f"{where}: {name} given twice")
            counts[name] = int(value)
            continue
        match = AREA.fullmatch(line)
        if match:
            name, value = match.groups()
            if name in areas:
                raise FigureError(f"{where}: {name} given twice")
            areas[name] = number(value, where)
            continue
        raise FigureError(f"{where}: unread line '{line}'")

    # Require every corner and every figure
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FigureError(f"routed report: no {check} slack at the {corner} corner")
    extra = sorted({corner for corner, _ in slacks} - set(corners))
    if extra:
        raise FigureError(f"routed report: unexpected corner {', '.join(extra)}")
    for name in ("antenna_violations", "unrouted_nets"):
        if name not in counts:
            raise FigureError(f"routed report: no {name}")
    if "cell_area_um2" not in areas:
        raise FigureError("routed report: no cell_area_um2")
    if areas["cell_area_um2"] <= 0:
        raise FigureError("routed report: cell area is not positive")
    return {"slacks": slacks, "counts": counts, "areas": areas}


def router_violations(log_text, drc_text):
    """Detailed-route violations: the router's last count, matched by the markers it wrote"""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise FigureError("route log: no final count of detailed-route violations")
    count = int(counts[-1])

    # Check the marker file against the count, because an empty file also means none
    markers = len(MARKER.findall(drc_text))
    if drc_text.strip() and not markers:
        raise FigureError("DRC report: text but no violation markers")
    if markers != count:
        raise FigureError(f"DRC report lists {markers} violations but the router counted {count}")
    return count


def figures(routed, log_text, drc_text, corners=CORNERS):
    """The worst slacks over the corners, the violation count and the cell area"""
    report = parse_routed(routed, corners)
    slacks = report["slacks"]
    setup = min(slacks[(corner, "setup")] for corner in corners)
    hold = min(slacks[(corner, "hold")] for corner in corners)
    violations = (router_violations(log_text, drc_text)
                  + report["counts"]["antenna_violations"]
                  + report["counts"]["unrouted_nets"])
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": violations,
        "area_um2": report["areas"]["cell_area_um2"],
    }, report


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{what}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--routed", required=True, help="report written by flow/report.tcl")
    parser.add_argument("--route-log", required=True, help="log of the detailed-route step")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    args = parser.parse_args(argv)

    try:
        result, report = figures(read(args.routed, "routed report"),
                                 read(args.route_log, "route log"),
                                 read(args.drc, "DRC report"))
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Show each corner, then the figures last
    for (corner, check), value in sorted(report["slacks"].items()):
        print(f"flow: {corner} {check} slack {value:.4f} ns", file=sys.stderr)
    counts = report["counts"]
    print(f"flow: {counts['antenna_violations']} antenna violations, "
          f"{counts['unrouted_nets']} unrouted nets", file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    print(f"area_um2 = {result['area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
