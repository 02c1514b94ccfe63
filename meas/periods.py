"""Carrier periods from a simulated waveform: fitted frequency and the shortest period."""

import argparse
import sys

import numpy

from meas.demod import rising_crossings
from meas.wave import WaveError, read_wrdata


class PeriodError(ValueError):
    pass


def carrier_edges(time, voltage, skip=0):
    """Rising crossings of the carrier's mid-level, less the first skip of them."""
    low, high = numpy.percentile(voltage, [5, 95])
    if not high > low:
        raise PeriodError("the carrier has no swing")
    edges = rising_crossings(time, voltage, (low + high) / 2)[skip:]
    if len(edges) < 4:
        raise PeriodError(f"{len(edges)} carrier edges after the first {skip}, at least 4 are needed")
    return edges


def fitted_frequency(edges):
    """Frequency from a least-squares line through the edge times against their count."""
    period, _ = numpy.polyfit(numpy.arange(len(edges)), edges, 1)
    return 1 / period


def period_ratio_min(edges):
    """Shortest period over the median period; a runt pulse or a double edge reads far below 1."""
    periods = numpy.diff(edges)
    return periods.min() / numpy.median(periods)


def read_carrier(path, skip):
    time, (voltage,) = read_wrdata(path)
    return carrier_edges(time, voltage, skip)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="wrdata files of the carrier")
    parser.add_argument("--skip", type=int, default=5, help="edges left out at the start, while the ring starts")
    arguments = parser.parse_args(argv)

    try:
        edges = [read_carrier(record, arguments.skip) for record in arguments.records]
    except (WaveError, PeriodError) as error:
        print(f"periods: {error}", file=sys.stderr)
        return 1

    if len(edges) == 1:
        print(f"carrier_khz = {fitted_frequency(edges[0]) / 1e3:.7g}")
    print(f"period_ratio_min = {min(period_ratio_min(each) for each in edges):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
