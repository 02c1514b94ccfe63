"""Batch runs of ngspice and the other simulators that the command benches call."""

import re
import subprocess
import time

# ngspice exits 0 after many failures, so its log is searched as well.
FAILURES = re.compile(
    r"^\s*(error|fatal|pperror)\b|simulation\(s\) aborted|timestep too small|no such vector|unable to open|"
    r"cannot open|undefined parameter|too (few|many) parameters|non-increasing|transient op finished", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def run(command, log, cwd):
    """Run a command with its output in the log, and return that output."""
    with open(log, "w", encoding="ascii", errors="replace") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, check=False)
    with open(log, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise SpiceError(f"{command[0]} exited with {done.returncode}; see {log}:\n{text[-2000:]}")
    return text


def simulate(deck, log, cwd):
    """Run one deck with ngspice, and return its seconds."""
    start = time.monotonic()
    text = run(["ngspice", "-b", deck], log, cwd)
    failure = FAILURES.search(text)
    if failure:
        raise SpiceError(f"ngspice: {failure.group(0).strip()}; see {log}")
    return time.monotonic() - start
