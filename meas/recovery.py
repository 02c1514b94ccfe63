"""Recovery of the LNA outputs after an electrode step."""

import argparse
import sys

import numpy

from meas.wave import WaveError, read_wrdata


class RecoveryError(ValueError):
    pass


def recovery_time(time, outputs, step_at, tolerance=0.01):
    """Seconds from the step until every output stays within tolerance of its value at the step.

    Returns the time and the length of the record after the step. An output still outside at the
    last sample gives the whole record, which the caller reports as a miss.
    """
    before = numpy.nonzero(time <= step_at)[0]
    after = time > step_at
    if len(before) == 0:
        raise RecoveryError(f"the record starts after the step at {step_at} s")
    if after.sum() < 2:
        raise RecoveryError(f"the record ends before the step at {step_at} s")
    record = time[-1] - step_at
    last = step_at
    for values in outputs:
        rest = values[before[-1]]
        outside = numpy.nonzero(numpy.abs(values[after] - rest) > tolerance)[0]
        if len(outside) == 0:
            continue
        if outside[-1] == after.sum() - 1:
            return record, record
        last = max(last, time[after][outside[-1] + 1])
    return last - step_at, record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata of outp and outn")
    parser.add_argument("--step-at", type=float, required=True, help="time of the electrode step, in s")
    parser.add_argument("--tolerance", type=float, default=0.01, help="band about the rest values, in V")
    arguments = parser.parse_args(argv)

    try:
        time, outputs = read_wrdata(arguments.record, columns=2)
        seconds, record = recovery_time(time, outputs, arguments.step_at, arguments.tolerance)
    except (WaveError, RecoveryError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1

    if seconds >= record:
        print(f"recovery: outside the band at the end of the record, {record:.3g} s after the step", file=sys.stderr)
    print(f"recovery_s = {seconds:.6g}")
    print(f"record_s = {record:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
