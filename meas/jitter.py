"""Carrier periods from a recorded waveform: frequency, shortest period, and in-band frequency noise."""

import argparse
import sys

import numpy

from meas.demod import rising_crossings
from meas.wave import WaveError, read_wrdata


class PeriodError(ValueError):
    pass


MIN_PERIODS = 10


def periods(time, voltage, start=0.0):
    """Start times and lengths of the periods after start, from rising crossings of mid-swing."""
    keep = time >= start
    time, voltage = time[keep], voltage[keep]
    if len(time) < 2:
        raise PeriodError("no record after the start time")
    level = (voltage.max() + voltage.min()) / 2
    if voltage.max() - voltage.min() <= 0:
        raise PeriodError("the carrier does not move")
    edges = rising_crossings(time, voltage, level)
    if len(edges) < MIN_PERIODS + 1:
        raise PeriodError(f"{max(len(edges) - 1, 0)} periods, at least {MIN_PERIODS} needed")
    return edges[:-1], numpy.diff(edges)


def summary(lengths):
    """Mean frequency in Hz and the shortest period over the median."""
    return 1 / lengths.mean(), lengths.min() / numpy.median(lengths)


def band_noise_hz(lengths, low_hz, high_hz):
    """Rms of the period-by-period frequency inside a band, from its periodogram."""
    frequency = 1 / lengths
    step = lengths.mean()
    resolution = 1 / (len(frequency) * step)
    if resolution > low_hz:
        raise PeriodError(f"a record of {len(frequency) * step:.3g} s resolves {resolution:.3g} Hz, above {low_hz:g} Hz")
    deviation = frequency - numpy.polyval(numpy.polyfit(numpy.arange(len(frequency)), frequency, 1), numpy.arange(len(frequency)))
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the carrier")
    parser.add_argument("--start", type=float, default=0.0, help="first time used, in s")
    parser.add_argument("--band", type=float, nargs=2, metavar=("LOW_HZ", "HIGH_HZ"), help="also print the frequency noise in this band")
    parser.add_argument("--conversion", help="file holding the conversion gain in Hz/uV, which refers the band noise to the input")
    arguments = parser.parse_args(argv)

    try:
        time, (voltage,) = read_wrdata(arguments.record)
        _, lengths = periods(time, voltage, arguments.start)
        frequency, ratio = summary(lengths)
        figures = {"freq_khz": frequency / 1e3, "period_ratio_min": ratio}
        if arguments.band:
            figures["period_jitter_ns"] = 1e9 * float(numpy.std(lengths))
            noise = band_noise_hz(lengths, *arguments.band)
            figures["band_noise_hz"] = noise
            if arguments.conversion:
                hz_per_uv = read_conversion(arguments.conversion)
                figures["hz_per_uv"] = hz_per_uv
                figures["input_uvrms"] = noise / hz_per_uv
    except (WaveError, PeriodError) as error:
        print(f"periods: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
