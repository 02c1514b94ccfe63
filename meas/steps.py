"""LNA output steps in the self-test, against the rest level held in SHORT."""

import argparse
import sys

import numpy

from meas.sdo import SdoError, read_tester
from meas.wave import WaveError, read_wrdata

ELECTRODE, SHORT, STEP_POS, STEP_NEG = range(4)


class StepError(ValueError):
    pass


def segments(time, code):
    """(state, start, end) of each run of one mux state."""
    change = numpy.nonzero(numpy.diff(code))[0] + 1
    starts = numpy.concatenate([[0], change])
    ends = numpy.concatenate([change, [len(code)]])
    return [(int(code[start]), time[start], time[end - 1]) for start, end in zip(starts, ends)]


def window_mean(time, values, start, end, share=0.75):
    kept = (time >= end - share * (end - start)) & (time <= end)
    if kept.sum() < 2:
        raise StepError(f"no samples between {start:.6g} and {end:.6g} s")
    return values[kept].mean()


def steps(time, differential, sel1, sel0, supply):
    code = 2 * (sel1 > supply / 2) + (sel0 > supply / 2)
    runs = segments(time, code)
    first_step = next((index for index, run in enumerate(runs) if run[0] == STEP_POS), None)
    if first_step is None or first_step == 0 or runs[first_step - 1][0] != SHORT:
        raise StepError("the record has no SHORT state followed by STEP_POS")
    rest = window_mean(time, differential, *runs[first_step - 1][1:])
    positive = [window_mean(time, differential, start, end) - rest for state, start, end in runs if state == STEP_POS]
    negative = [rest - window_mean(time, differential, start, end) for state, start, end in runs if state == STEP_NEG]
    if len(positive) != 2 or len(negative) != 2:
        raise StepError(f"{len(positive)} STEP_POS and {len(negative)} STEP_NEG states, expected 2 each")
    positive, negative = numpy.mean(positive), numpy.mean(negative)
    mean = (positive + negative) / 2
    if mean <= 0:
        raise StepError("the LNA output does not follow the step")
    return rest, positive, negative, 100 * (positive - negative) / mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata of the LNA differential output, SEL1 and SEL0")
    parser.add_argument("--supply", type=float, required=True, help="logic high level of SEL, V")
    arguments = parser.parse_args(argv)

    try:
        step_v = read_tester()["step_v"]
        time, (differential, sel1, sel0) = read_wrdata(arguments.record, columns=3)
        rest, positive, negative, asymmetry = steps(time, differential, sel1, sel0, arguments.supply)
    except (SdoError, WaveError, StepError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    print(f"rest_mv = {rest * 1e3:.6g}")
    print(f"step_pos_mv = {positive * 1e3:.6g}")
    print(f"step_neg_mv = {negative * 1e3:.6g}")
    print(f"step_asymmetry_signed_pct = {asymmetry:.6g}")
    print(f"step_asymmetry_pct = {abs(asymmetry):.6g}")
    print(f"lna_step_gain = {(positive + negative) / 2 / step_v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
