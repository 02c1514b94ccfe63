"""Worst slacks, electrical violations and routing violations of the sequencer from its flow's reports."""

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
# Each corner is timed with the Liberty of the kit's view that the flow used for it.
LIBERTIES = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# check_setup warnings that the constraints leave on purpose, with every name that each may list:
# the asynchronous inputs and SEL have no timed path, and the first carrier synchroniser flop
# samples an untimed input. Any other warning or name, such as a timed output that lost its
# output delay, voids the report.
EXPECTED_WARNINGS = {
    "input ports missing set_input_delay": ("CARRIER", "RSTN", "TEST"),
    "output ports missing set_output_delay": ("SEL[0]", "SEL[1]"),
    "unconstrained endpoints": ("SEL[0]", "SEL[1]", "carrier_sync[0]$_DFF_PN0_/D"),
}

TIMED_PORTS = ("SDO", "DONE")
CHECKS = ("max_slew", "max_capacitance", "max_fanout")
NO_LIMIT = 1e29                         # OpenSTA gives 1e30 where no limit applies

_CORNER = re.compile(r"corner (\S+)$")
_LIBERTY = re.compile(r"liberty (\S+)$")
_UNIT = re.compile(r" (\w+) (\S+)$")
_WARNING = re.compile(r"Warning: There (?:are|is) (\d+) (.+)\.$")
_LISTED = re.compile(r"  (\S+)$")
_SLACK = re.compile(r"worst slack (max|min) (\S+)$")
_PORT = re.compile(r"port (\S+) slack max (\S+) min (\S+)$")
_CHECK = re.compile(r"check (\w+) limit (\S+)$")
_CHECK_END = re.compile(r"end (\w+)$")

# report_check_types -violators: a title, a header, a rule, then one line a violating pin
_CHECK_TITLES = {"max_slew": "max slew", "max_capacitance": "max capacitance", "max_fanout": "max fanout"}
_CHECK_HEADER = re.compile(r"Pin +Limit +(?:Slew|Cap|Fanout) +Slack$")
_CHECK_RULE = re.compile(r"-+$")
_VIOLATOR = re.compile(r"\S+ +\S+ +\S+ +-\S+ \(VIOLATED\)$")


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {what} is '{text}'") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {what} is {value}, no path is timed")
    return value


def parse_timing(text, source="timing report"):
    """Return one corner's figures: corner, setup and hold slack in ns, and violations of each check."""
    corner = None
    liberty = None
    units = {}
    slacks = {}
    ports = {}
    warnings = {}
    limits = {}
    violations = {}
    listing = None                      # (warning, count, names) while a warning lists its names
    check = None                        # the check whose violators are being read
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"

        # Lists inside a warning or a check
        if listing is not None:
            match = _LISTED.match(line)
            if not match:
                raise FlowError(f"{where}: a warning lists fewer names than it counts")
            listing[2].append(match.group(1))
            if len(listing[2]) == listing[1]:
                _pinned_names(listing[0], listing[2], where)
                listing = None
            continue
        if check is not None:
            match = _CHECK_END.match(line)
            if match:
                if match.group(1) != check:
                    raise FlowError(f"{where}: the {check} check ends as {match.group(1)}")
                check = None
            elif _VIOLATOR.match(line):
                violations[check] += 1
            elif line not in ("", _CHECK_TITLES[check]) and not _CHECK_HEADER.match(line) \
                    and not _CHECK_RULE.match(line):
                raise FlowError(f"{where}: unparsed line in the {check} check '{line}'")
            continue

        if match := _CORNER.match(line):
            if corner is not None:
                raise FlowError(f"{where}: a second corner line")
            corner = match.group(1)
        elif match := _LIBERTY.match(line):
            if liberty is not None:
                raise FlowError(f"{where}: a second liberty line")
            liberty = match.group(1)
        elif match := _UNIT.match(line):
            units[match.group(1)] = match.group(2)
        elif match := _WARNING.match(line):
            warning, count = match.group(2), int(match.group(1))
            if warning not in EXPECTED_WARNINGS:
                raise FlowError(f"{where}: {line.strip()}")
            if warning in warnings:
                raise FlowError(f"{where}: a second warning of {warning}")
            if count < 1:
                raise FlowError(f"{where}: {line.strip()}")
            warnings[warning] = count
            listing = (warning, count, [])
        elif match := _SLACK.match(line):
            kind = match.group(1)
            if kind in slacks:
                raise FlowError(f"{where}: a second worst {kind} slack")
            slacks[kind] = _number(match.group(2), f"worst {kind} slack", where)
        elif match := _PORT.match(line):
            port = match.group(1)
            if port not in TIMED_PORTS:
                raise FlowError(f"{where}: slack of port {port}, which is not timed")
            if port in ports:
                raise FlowError(f"{where}: a second slack of port {port}")
            ports[port] = tuple(_number(value, f"{kind} slack of {port}", where)
                                for kind, value in (("max", match.group(2)), ("min", match.group(3))))
        elif match := _CHECK.match(line):
            check = match.group(1)
            if check not in CHECKS:
                raise FlowError(f"{where}: unknown check {check}")
            if check in limits:
                raise FlowError(f"{where}: a second {check} check")
            limits[check] = _number(match.group(2), f"{check} limit", where)
            if limits[check] >= NO_LIMIT:
                raise FlowError(f"{where}: no {check} limit applies, so the check counts nothing")
            violations[check] = 0
        else:
            raise FlowError(f"{where}: unparsed line '{line}'")

    if listing is not None:
        raise FlowError(f"{source}: the report ends inside a warning's list")
    if check is not None:
        raise FlowError(f"{source}: the report ends inside the {check} check")
    if corner is None:
        raise FlowError(f"{source}: no corner line")
    if corner not in LIBERTIES:
        raise FlowError(f"{source}: corner {corner}, expected one of {', '.join(LIBERTIES)}")
    if liberty != LIBERTIES[corner]:
        raise FlowError(f"{source}: the {corner} corner is timed with {liberty}, expected {LIBERTIES[corner]}")
    if units.get("time") != "1ns":
        raise FlowError(f"{source}: time unit is {units.get('time')}, expected 1ns")
    for warning in EXPECTED_WARNINGS:
        if warning not in warnings:
            raise FlowError(f"{source}: no warning of {warning}, so the constraints are not the expected ones")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{source}: no worst {kind} slack")
    for port in TIMED_PORTS:
        if port not in ports:
            raise FlowError(f"{source}: no slack of port {port}")
    for name in CHECKS:
        if name not in limits:
            raise FlowError(f"{source}: no {name} check")
    return {"corner": corner, "setup": slacks["max"], "hold": slacks["min"], "violations": violations}


def _pinned_names(warning, names, where):
    expected = EXPECTED_WARNINGS[warning]
    if sorted(names) != sorted(expected):
        extra = sorted(set(names) - set(expected))
        missing = sorted(set(expected) - set(names))
        raise FlowError(f"{where}: {warning} lists {', '.join(names)}, expected {', '.join(expected)}"
                        f" (unexpected: {', '.join(extra) or 'none'}, missing: {', '.join(missing) or 'none'})")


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
# Names of the violation figures, by check
VIOLATION_FIGURES = {
    "max_slew": "max_slew_violations",
    "max_capacitance": "max_cap_violations",
    "max_fanout": "max_fanout_violations",
}


def figures(timing_texts, drc, route_log):
    """Figures from (source, text) pairs: the slow and fast corners' timing reports, the DRC report and the route log."""
    corners = {}
    for source, text in timing_texts:
        timing = parse_timing(text, source)
        if timing["corner"] in corners:
            raise FlowError(f"{source}: corner {timing['corner']} given twice")
        corners[timing["corner"]] = timing
    if sorted(corners) != sorted(LIBERTIES):
        raise FlowError(f"corners {', '.join(corners) or 'none'}, expected exactly {' and '.join(LIBERTIES)}")

    violations = count_route_violations(drc[1], drc[0])
    logged = final_log_count(route_log[1], route_log[0])
    if violations != logged:
        raise FlowError(f"the DRC report holds {violations} violations, the route log {logged}")

    values = {}
    for corner, timing in corners.items():
        values[f"setup_slack_{corner}_ns"] = timing["setup"]
        values[f"hold_slack_{corner}_ns"] = timing["hold"]
    values["setup_slack_ns"] = min(timing["setup"] for timing in corners.values())
    values["hold_slack_ns"] = min(timing["hold"] for timing in corners.values())
    values["route_violations"] = violations
    for check, name in VIOLATION_FIGURES.items():
        for corner, timing in corners.items():
            values[f"{name}_{corner}"] = timing["violations"][check]
        values[name] = max(timing["violations"][check] for timing in corners.values())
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
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
