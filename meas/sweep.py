"""Conversion gain, linearity and carrier edges from the core sweep of the gain bench."""

import argparse
import os
import sys

import numpy

from meas.linefit import FitError, best_line
from meas.periods import PeriodError, carrier_edges, fitted_frequency, period_ratio_min
from meas.wave import WaveError, read_wrdata


def read_index(path):
    """Pairs of (input referred to the LNA input in V, carrier record path) from the index file."""
    try:
        with open(path) as index:
            lines = [line.split() for line in index if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error}") from None
    points = []
    for fields in lines:
        if len(fields) != 2:
            raise WaveError(f"{path}: line {' '.join(fields)!r} is not an input and a record")
        try:
            value = float(fields[0])
        except ValueError:
            raise WaveError(f"{path}: {fields[0]!r} is not a number") from None
        points.append((value, os.path.join(os.path.dirname(path), fields[1])))
    if not points:
        raise WaveError(f"{path}: no sweep points")
    return points


# Half of the lowest supply; the carrier runs rail to rail.
CARRIER_SWING = 0.85


def record_carrier(record, skip):
    """Ring frequency and the carrier's worst period ratio of one record of the carrier and the last ring node.

    The frequency comes from the ring node's slow edges, and the shortest period from the
    carrier, where a runt would show.
    """
    time, (carrier, ring) = read_wrdata(record, columns=2)
    frequency = fitted_frequency(carrier_edges(time, ring, skip))
    return frequency, period_ratio_min(carrier_edges(time, carrier, skip, min_swing=CARRIER_SWING))


def measure(points, skip):
    """Inputs, ring frequencies and the carrier's worst period ratio over every point."""
    inputs, frequencies, ratios = [], [], []
    for value, record in points:
        frequency, ratio = record_carrier(record, skip)
        inputs.append(value)
        frequencies.append(frequency)
        ratios.append(ratio)
    return numpy.array(inputs), numpy.array(frequencies), min(ratios)


def sweep_figures(points, skip):
    """Conversion gain in Hz/uV, linearity in % of span, rest carrier and worst period ratio."""
    inputs, frequencies, ratio = measure(points, skip)
    slope, _, linearity = best_line(inputs, frequencies)
    rest = numpy.abs(inputs).argmin()
    if inputs[rest] != 0:
        raise WaveError("no sweep point at zero input for the rest carrier")
    return {"conversion_hz_per_uv": slope * 1e-6, "linearity_pct": linearity,
            "rest_khz": frequencies[rest] / 1e3, "period_ratio_min": ratio}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("index", help="lines of input (V, referred to the LNA input) and record of carrier and last ring node")
    parser.add_argument("--skip", type=int, default=5, help="edges left out at the start of each record")
    arguments = parser.parse_args(argv)

    try:
        figures = sweep_figures(read_index(arguments.index), arguments.skip)
    except (WaveError, PeriodError, FitError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
