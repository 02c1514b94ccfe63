"""Best-line fit of a static transfer curve and its largest deviation."""

import argparse
import sys

import numpy

from meas.wave import WaveError, read_wrdata


class FitError(ValueError):
    pass


def best_line(inputs, outputs):
    """Slope, offset and the largest deviation from the line as a share of the span, in %."""
    inputs = numpy.asarray(inputs, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise FitError(f"{len(inputs)} inputs and {len(outputs)} outputs, at least 3 pairs needed")
    if len(numpy.unique(inputs)) != len(inputs):
        raise FitError("an input value is repeated")
    slope, offset = numpy.polyfit(inputs, outputs, 1)
    span = outputs.max() - outputs.min()
    if span <= 0:
        raise FitError("the output does not move")
    deviation = numpy.abs(outputs - (slope * inputs + offset)).max()
    return slope, offset, 100 * deviation / span


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="two columns: core input referred to the LNA input (V), carrier (Hz)")
    arguments = parser.parse_args(argv)

    try:
        inputs, (carrier,) = read_wrdata(arguments.record)
        slope, offset, linearity = best_line(inputs, carrier)
    except (WaveError, FitError) as error:
        print(f"linefit: {error}", file=sys.stderr)
        return 1

    print(f"conversion_hz_per_uv = {slope * 1e-6:.6g}")
    print(f"linearity_pct = {linearity:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
