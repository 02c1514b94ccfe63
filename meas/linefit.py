"""Best-line fit of a static transfer curve and its largest deviation."""

import numpy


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
