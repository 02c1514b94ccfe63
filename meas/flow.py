"""Worst slacks and routing violations of the sequencer from its flow's reports."""

import argparse
import math
import re
import sys


class FlowError(ValueError):
    pass


def _read(path):
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: {error}") from None


# TIMING REPORT
# check_setup warnings that the constraints leave on purpose: the asynchronous inputs and SEL
# have no timed path. Any other warning, such as unclocked registers, voids the report.
EXPECTED_WARNINGS = (
    "input ports missing set_input_delay",
    "output ports missing set_output_delay",
    "unconstrained endpoints",
)

_CORNER = re.compile(r"corner (\S+)$")
_UNIT = re.compile(r" (\w+) (\S+)$")
_WARNING = re.compile(r"Warning: There (?:are|is) (\d+) (.+)\.$")
_LISTED = re.compile(r"  \S+$")
_SLACK = re.compile(r"worst slack (max|min) (\S+)$")


def parse_timing(text, source="timing report"):
    """Return (corner, setup slack, hold slack) in ns from one corner's report."""
    corner = None
    units = {}
    slacks = {}
    listed = 0
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if listed:
            if not _LISTED.match(line):
                raise FlowError(f"{where}: a warning lists fewer names than it counts")
            listed -= 1
            continue
        if match := _CORNER.match(line):
            if corner is not None:
                raise FlowError(f"{where}: a second corner line")
            corner = match.group(1)
        elif match := _UNIT.match(line):
            units[match.group(1)] = match.group(2)
        elif match := _WARNING.match(line):
            if match.group(2) not in EXPECTED_WARNINGS:
                raise FlowError(f"{where}: {line.strip()}")
            listed = int(match.group(1))
        elif match := _SLACK.match(line):
            kind = match.group(1)
            if kind in slacks:
                raise FlowError(f"{where}: a second worst {kind} slack")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"{where}: worst {kind} slack is '{match.group(2)}'") from None
            if not math.isfinite(value):
                raise FlowError(f"{where}: worst {kind} slack is {value}, no path is timed")
            slacks[kind] = value
        else:
            raise FlowError(f"{where}: unparsed line '{line}'")

    if listed:
        raise FlowError(f"{source}: the report ends inside a warning's list")
    if corner is None:
        raise FlowError(f"{source}: no corner line")
    if units.get("time") != "1ns":
        raise FlowError(f"{source}: time unit is {units.get('time')}, expected 1ns")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{source}: no worst {kind} slack")
    return corner, slacks["max"], slacks["min"]


# DETAILED ROUTER
_VIOLATION = re.compile(r"violation type: \S.*$")
_SOURCES = re.compile(r"\s+srcs:.*$")
_BOX = re.compile(r"\s+bbox = \(.+\) - \(.+\) on Layer \S+$")
_LOG_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
_LOG_DONE = "[INFO DRT-0198] Complete detail routing."


def count_route_violations(text, source="DRC report"):
    """Violations in the detailed router's DRC report. A clean route leaves the report empty."""
    lines = text.splitlines()
    if len(lines) % 3:
        raise FlowError(f"{source}: {len(lines)} lines, not whole three-line entries")
    for start in range(0, len(lines), 3):
        for offset, pattern in enumerate((_VIOLATION, _SOURCES, _BOX)):
            line = lines[start + offset]
            if not pattern.match(line):
                raise FlowError(f"{source}:{start + offset + 1}: unparsed line '{line}'")
    return len(lines) // 3


def final_log_count(text, source="route log"):
    """Violations that the detailed router's log gives after its last iteration."""
    if _LOG_DONE not in text:
        raise FlowError(f"{source}: detailed routing did not complete")
    counts = _LOG_COUNT.findall(text)
    if not counts:
        raise FlowError(f"{source}: no violation count")
    return int(counts[-1])


# FIGURES
def figures(timing_texts, drc, route_log):
    """Figures from (source, text) pairs: every corner's timing report, the DRC report and the route log."""
    corners = {}
    for source, text in timing_texts:
        corner, setup, hold = parse_timing(text, source)
        if corner in corners:
            raise FlowError(f"{source}: corner {corner} given twice")
        corners[corner] = (setup, hold)
    if len(corners) < 2:
        raise FlowError(f"{len(corners)} corner(s), expected the slow and the fast one")

    violations = count_route_violations(drc[1], drc[0])
    logged = final_log_count(route_log[1], route_log[0])
    if violations != logged:
        raise FlowError(f"the DRC report holds {violations} violations, the route log {logged}")

    values = {}
    for corner, (setup, hold) in corners.items():
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    values["setup_slack_ns"] = min(setup for setup, _ in corners.values())
    values["hold_slack_ns"] = min(hold for _, hold in corners.values())
    values["route_violations"] = violations
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.flow", description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="each corner's timing report")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    arguments = parser.parse_args(argv)

    try:
        values = figures(
            [(path, _read(path)) for path in arguments.timing],
            (arguments.drc, _read(arguments.drc)),
            (arguments.route_log, _read(arguments.route_log)),
        )
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if name == "route_violations":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
