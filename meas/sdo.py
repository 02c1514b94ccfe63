"""Decode the self-test counts that the sequencer shifts out on SDO.

The input is the VCD record that ngspice's ``eprvcd`` writes of the digital
CLK, SDO and DONE nodes (the d_cosim side, before any dac_bridge).
"""

import argparse
import math
import os
import sys
import tomllib

TESTER_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tester.toml")

# The frame is fixed by the sequencer, the formula's constants by the tester file.
COUNTS = 4
COUNT_BITS = 16
FRAME_BITS = COUNTS * COUNT_BITS


class SdoError(ValueError):
    pass


# TESTER CONSTANTS
TESTER_KEYS = {"k": float, "clock_hz": float, "edges": int, "step_v": float, "invalid_count": int}


def read_tester(path=TESTER_FILE):
    """The constants of the tester formula, as the datasheet gives them."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SdoError(f"{path}: {error}") from None
    problems = [f"no {name}" for name in TESTER_KEYS if name not in table]
    problems += [f"unknown key {name}" for name in table if name not in TESTER_KEYS]
    if problems:
        raise SdoError(f"{path}: " + ", ".join(problems))
    for name, kind in TESTER_KEYS.items():
        value = table[name]
        allowed = (int, float) if kind is float else int
        if isinstance(value, bool) or not isinstance(value, allowed) or not (value > 0 and math.isfinite(value)):
            raise SdoError(f"{path}: {name} = {value!r} is not a positive {kind.__name__}")
    return {name: kind(table[name]) for name, kind in TESTER_KEYS.items()}


# VCD READER
_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def _parse_timescale(text):
    text = text.replace(" ", "")
    for unit in sorted(_SCALE, key=len, reverse=True):
        if text.endswith(unit):
            number = text[: -len(unit)]
            if number in ("1", "10", "100"):
                return int(number) * _SCALE[unit]
    raise SdoError(f"unknown timescale '{text}'")


def read_vcd(text, names):
    """Return {name: [(time_s, value)]} for the named one-bit signals."""
    tokens = text.split()
    position = 0
    timescale = None
    identifiers = {}
    ended = False

    # Header
    while position < len(tokens):
        token = tokens[position]
        if token == "$enddefinitions":
            ended = True
            position += 2
            break
        if not token.startswith("$"):
            raise SdoError(f"unexpected token '{token}' in the VCD header")
        try:
            close = tokens.index("$end", position + 1)
        except ValueError:
            raise SdoError(f"unterminated {token} in the VCD header") from None
        body = tokens[position + 1 : close]
        if token == "$timescale":
            timescale = _parse_timescale("".join(body))
        elif token == "$var":
            if len(body) < 4:
                raise SdoError("short $var declaration")
            identifiers.setdefault(body[2], []).append(body[3])
        position = close + 1

    if not ended:
        raise SdoError("VCD header has no $enddefinitions")
    if timescale is None:
        raise SdoError("VCD header has no $timescale")

    wanted = {}
    for identifier, declared in identifiers.items():
        for name in declared:
            if name in names:
                wanted[identifier] = name
    missing = [name for name in names if name not in wanted.values()]
    if missing:
        raise SdoError("signals not in the record: " + ", ".join(missing))

    # Value changes
    # eprvcd gives the initial values before the first time stamp.
    changes = {name: [] for name in names}
    time = 0
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        if token == "$comment":
            try:
                position = tokens.index("$end", position) + 1
            except ValueError:
                raise SdoError("unterminated $comment") from None
            continue
        if token.startswith("#"):
            try:
                new_time = int(token[1:])
            except ValueError:
                raise SdoError(f"bad time stamp '{token}'") from None
            if new_time < time:
                raise SdoError(f"time goes back at '{token}'")
            time = new_time
            continue
        if token[0] in "bBrR":
            if position >= len(tokens):
                raise SdoError("vector change without identifier")
            identifier = tokens[position]
            position += 1
            if identifier in wanted:
                raise SdoError(f"vector value for one-bit signal {wanted[identifier]}")
            continue
        value, identifier = token[0].lower(), token[1:]
        if value not in "01xz" or not identifier:
            raise SdoError(f"unparsed value change '{token}'")
        if identifier in wanted:
            changes[wanted[identifier]].append((time * timescale, value))
    return changes


# FRAME DECODE
def value_at(changes, time):
    value = None
    for change_time, change_value in changes:
        if change_time > time:
            break
        value = change_value
    return value


def transitions(changes, before, after):
    """Times at which a one-bit signal's value goes from before to after."""
    return [
        time for (time, value), (_, previous) in zip(changes[1:], changes[:-1])
        if previous == before and value == after
    ]


def decode_counts(changes):
    """Return the four counts from CLK, SDO and DONE value changes.

    SDO carries one bit per clock, launched by a rising CLK edge, and DONE
    rises on the clock edge after the last bit. Each bit is sampled at the
    falling CLK edge in its middle, the last 64 falling edges before DONE.
    """
    clock = changes["clk"]
    sdo = changes["sdo"]
    done = changes["done"]

    rises = transitions(done, "0", "1")
    if not done or done[0][1] != "0":
        raise SdoError("DONE does not start low")
    if len(rises) != 1:
        raise SdoError(f"DONE rises {len(rises)} times, expected once")
    done_time = rises[0]
    if any(value != "1" for time, value in done if time > done_time):
        raise SdoError("DONE does not stay high")

    falls = [time for time in transitions(clock, "1", "0") if time < done_time]
    if len(falls) < FRAME_BITS + 1:
        raise SdoError(f"only {len(falls)} falling CLK edges before DONE")
    samples = falls[-FRAME_BITS:]
    periods = sorted(later - earlier for earlier, later in zip(falls[-FRAME_BITS - 1 :], samples))
    period = periods[len(periods) // 2]
    if periods[0] < 0.9 * period or periods[-1] > 1.1 * period:
        raise SdoError("CLK is not periodic across the SDO frame")
    if done_time - samples[-1] > period:
        raise SdoError("DONE does not follow the last SDO bit")

    bits = []
    for time in samples:
        value = value_at(sdo, time)
        if value not in ("0", "1"):
            raise SdoError(f"SDO is {value} at {time:.9g} s")
        bits.append(int(value))

    counts = []
    for index in range(COUNTS):
        word = 0
        for bit in bits[index * COUNT_BITS : (index + 1) * COUNT_BITS]:
            word = (word << 1) | bit
        counts.append(word)
    return counts


def gain_hz_per_uv(counts, tester=None):
    """The tester formula, K (f1 - f2 + f3 - f4) / 2 / (2 x step) with f = edges x clock / N."""
    tester = tester or read_tester()
    if len(counts) != COUNTS:
        raise SdoError(f"{len(counts)} counts, expected {COUNTS}")
    for index, count in enumerate(counts, 1):
        if count == tester["invalid_count"] or count == 0:
            raise SdoError(f"count {index} is {count:#06x}, the carrier was missing or slow")
    f1, f2, f3, f4 = (tester["edges"] * tester["clock_hz"] / count for count in counts)
    gain_hz_per_v = tester["k"] * (f1 - f2 + f3 - f4) / 2 / (2 * tester["step_v"])
    return gain_hz_per_v * 1e-6


def read_counts(path, clock="clk", sdo="sdo", done="done"):
    with open(path, encoding="ascii", errors="strict") as handle:
        text = handle.read()
    changes = read_vcd(text, [clock, sdo, done])
    return decode_counts({"clk": changes[clock], "sdo": changes[sdo], "done": changes[done]})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.sdo", description=__doc__.splitlines()[0])
    parser.add_argument("record", help="VCD written by eprvcd")
    parser.add_argument("--clk", default="clk", help="name of the CLK node in the record")
    parser.add_argument("--sdo", default="sdo", help="name of the SDO node in the record")
    parser.add_argument("--done", default="done", help="name of the DONE node in the record")
    parser.add_argument("--tester", default=TESTER_FILE, help="constants of the tester formula")
    arguments = parser.parse_args(argv)

    try:
        counts = read_counts(arguments.record, arguments.clk, arguments.sdo, arguments.done)
    except (OSError, UnicodeDecodeError, SdoError) as error:
        print(f"sdo: {arguments.record}: {error}", file=sys.stderr)
        return 2

    for index, count in enumerate(counts, 1):
        print(f"count{index} = {count}")
    try:
        gain = gain_hz_per_uv(counts, read_tester(arguments.tester))
    except SdoError as error:
        print(f"sdo: {arguments.record}: {error}", file=sys.stderr)
        return 3
    print(f"count_gain_hz_per_uv = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
