import numpy

from model.chain import RATE
from model.signals import coloured_noise

DURATION_S = 0.25
SEED = 1

# UNITS
# Trough amplitudes in V, and the width of each unit's shape against the first
UNIT_AMPLITUDES_V = (60e-6, 110e-6, 180e-6, 300e-6)
UNIT_WIDTHS = (1.0, 1.15, 0.9, 1.25)
# Fifty spikes in a quarter second is 200 a second over four units. At a few hundred the spikes
# themselves set the median absolute value, and even without noise the threshold passes the
# smallest units (sigma 54 uV at 200 spikes).
SPIKE_COUNT = 50
SPACING_S = 1.0e-3
# Nothing this close to the ends is scored, because the FFT filters wrap round there. The
# record's spikes keep twice this distance.
GUARD_S = 5e-3

FIELD_RMS_V = 30e-6
FIELD_BAND_HZ = (1.0, 200.0)
RIPPLE_V = 10e-3
RIPPLE_HZ = 50.0
# A catheter's motion puts a slow wave of about a millivolt on the electrodes, which sweeps the
# carrier over the whole core range that the gain sweep covers.
SLOW_WAVE_V = 1e-3
SLOW_WAVE_HZ = 2.0


def _biphasic(time):
    trough = numpy.exp(-0.5 * (time / 0.10e-3) ** 2)
    repolarisation = 0.35 * numpy.exp(-0.5 * ((time - 0.30e-3) / 0.22e-3) ** 2)
    return repolarisation - trough


# The positive phase pulls the trough a little early, so the shape is shifted to put it at 0.
_FINE = numpy.linspace(-0.2e-3, 0.2e-3, 40001)
_TROUGH_S = _FINE[numpy.argmin(_biphasic(_FINE))]
_TROUGH_V = _biphasic(_TROUGH_S)


def spike_shape(time, width=1.0):
    """Biphasic unit with its trough of -1 at time 0: a sharp negative phase and a slower positive one."""
    return _biphasic(numpy.asarray(time) / width + _TROUGH_S) / -_TROUGH_V


def spike_times(generator, count=SPIKE_COUNT, duration=DURATION_S, spacing=SPACING_S, guard=2 * GUARD_S):
    """Times with at least the refractory spacing between any two, spread at random over the record."""
    span = duration - 2 * guard - 1e-3
    if count * spacing >= span:
        raise ValueError(f"{count} spikes at {spacing} s spacing do not fit in {span} s")
    extra = generator.exponential(size=count)
    extra *= (span - count * spacing) / extra.sum()
    return guard + numpy.cumsum(spacing + extra) - spacing


def add_spikes(signal, rate, times, units, start=0.0):
    """Add each unit's shape into the signal, with its trough at its time."""
    reach = int(2e-3 * rate)
    for moment, unit in zip(times, units):
        centre = int(round((moment - start) * rate))
        index = numpy.arange(max(centre - reach, 0), min(centre + reach + 1, len(signal)))
        signal[index] += UNIT_AMPLITUDES_V[unit] * spike_shape(start + index / rate - moment, UNIT_WIDTHS[unit])
    return signal


def field_potential(generator, count, rate, rms=FIELD_RMS_V, band=FIELD_BAND_HZ):
    """Slow wave with a 1/f density inside the band, scaled to the rms."""
    low, high = band
    wave = coloured_noise(lambda frequency: ((frequency >= low) & (frequency <= high)) / numpy.maximum(frequency, low),
                          count, rate, generator)
    return wave * rms / numpy.sqrt(numpy.mean(wave ** 2))


def sine(count, rate, amplitude=RIPPLE_V, frequency=RIPPLE_HZ):
    return amplitude * numpy.sin(2 * numpy.pi * frequency * numpy.arange(count) / rate)


def synthetic(params, seed=SEED, duration=DURATION_S, noise=True):
    """The bench's record: spikes, field potential, a slow wave and chain noise at the electrode, ripple on the rail.

    Returns the electrode signal and the rail's deviation at the model rate, and the true spike times.
    """
    generator = numpy.random.default_rng(seed)
    count = int(round(duration * RATE))
    times = spike_times(generator, duration=duration)
    units = generator.integers(len(UNIT_AMPLITUDES_V), size=len(times))
    electrode = add_spikes(numpy.zeros(count), RATE, times, units)
    electrode += field_potential(generator, count, RATE)
    electrode += sine(count, RATE, SLOW_WAVE_V, SLOW_WAVE_HZ)
    if noise:
        electrode += coloured_noise(params.noise_at, count, RATE, generator)
    return electrode, sine(count, RATE), times
