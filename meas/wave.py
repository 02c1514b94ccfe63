"""Read what ngspice's wrdata writes: columns of (scale, value) pairs."""

import numpy


class WaveError(ValueError):
    pass


def read_wrdata(path, columns=1):
    """Return the scale and a list of value arrays from a wrdata file."""
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if table.shape[1] != 2 * columns:
        raise WaveError(f"{path}: {table.shape[1]} columns, expected {2 * columns}")
    if len(table) < 2:
        raise WaveError(f"{path}: {len(table)} rows")
    if not numpy.all(numpy.isfinite(table)):
        raise WaveError(f"{path}: holds a value that is not a number")
    scale = table[:, 0]
    if numpy.any(numpy.diff(scale) < 0):
        raise WaveError(f"{path}: the scale goes back, so it holds more than one run")
    return scale, [table[:, 2 * index + 1] for index in range(columns)]
