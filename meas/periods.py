"""Carrier periods from a simulated waveform: fitted frequency, shortest period and in-band frequency noise."""

import argparse
import sys

import numpy

from meas.demod import rising_crossings
from meas.wave import WaveError, read_wrdata


class PeriodError(ValueError):
    pass


def carrier_edges(time, voltage, skip=0, start=0.0, min_swing=0.0):
    """Rising crossings of the carrier's mid-level after start, less the first skip of them.

    min_swing in volts rejects an output stuck at a rail, whose noise would otherwise read as
    edges.
    """
    keep = time >= start
    time, voltage = time[keep], voltage[keep]
    if len(time) < 2:
        raise PeriodError("no record after the start time")
    low, high = numpy.percentile(voltage, [5, 95])
    if not high > low:
        raise PeriodError("the carrier has no swing")
    if high - low < min_swing:
        raise PeriodError(f"the carrier swings {high - low:.3g} V, less than {min_swing:g} V")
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


def band_noise_hz(edges, low_hz, high_hz):
    """Rms of the period-by-period frequency inside a band, from its periodogram."""
    lengths = numpy.diff(edges)
    frequency = 1 / lengths
    step = lengths.mean()
    resolution = 1 / (len(frequency) * step)
    if resolution > low_hz:
        raise PeriodError(f"a record of {len(frequency) * step:.3g} s resolves {resolution:.3g} Hz, above {low_hz:g} Hz")
    count = numpy.arange(len(frequency))
    deviation = frequency - numpy.polyval(numpy.polyfit(count, frequency, 1), count)
    window = numpy.hanning(len(deviation))
    spectrum = numpy.abs(numpy.fft.rfft(deviation * window)) ** 2
    # One-sided density in Hz^2/Hz, with the window's power taken out.
    density = 2 * spectrum * step / numpy.sum(window ** 2)
    bins = numpy.fft.rfftfreq(len(deviation), step)
    inside = (bins >= low_hz) & (bins <= high_hz)
    return float(numpy.sqrt(numpy.sum(density[inside]) * resolution))


def read_conversion(path):
    try:
        with open(path) as handle:
            value = float(handle.read().split()[0])
    except (OSError, ValueError, IndexError) as error:
        raise PeriodError(f"{path}: no conversion gain ({error})") from None
    if not numpy.isfinite(value) or value <= 0:
        raise PeriodError(f"{path}: a conversion gain of {value} Hz/uV")
    return value


def read_carrier(path, skip, start=0.0):
    time, (voltage,) = read_wrdata(path)
    return carrier_edges(time, voltage, skip, start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="wrdata files of the carrier")
    parser.add_argument("--skip", type=int, default=5, help="edges left out at the start, while the ring starts")
    parser.add_argument("--start", type=float, default=0.0, help="first time used, in s")
    parser.add_argument("--band", type=float, nargs=2, metavar=("LOW_HZ", "HIGH_HZ"), help="also print the frequency noise in this band")
    parser.add_argument("--conversion", help="file holding the conversion gain in Hz/uV, which refers the band noise to the input")
    arguments = parser.parse_args(argv)
    if (arguments.band or arguments.conversion) and len(arguments.records) > 1:
        parser.error("--band and --conversion take one record")
    if arguments.conversion and not arguments.band:
        parser.error("--conversion needs --band")

    try:
        edges = [read_carrier(record, arguments.skip, arguments.start) for record in arguments.records]
        figures = {}
        if len(edges) == 1:
            figures["carrier_khz"] = fitted_frequency(edges[0]) / 1e3
        figures["period_ratio_min"] = min(period_ratio_min(each) for each in edges)
        if arguments.band:
            figures["period_jitter_ns"] = 1e9 * float(numpy.std(numpy.diff(edges[0])))
            noise = band_noise_hz(edges[0], *arguments.band)
            figures["band_noise_hz"] = noise
            if arguments.conversion:
                hz_per_uv = read_conversion(arguments.conversion)
                figures["hz_per_uv"] = hz_per_uv
                figures["input_uvrms"] = noise / hz_per_uv
    except (WaveError, PeriodError) as error:
        print(f"periods: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
