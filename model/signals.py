import numpy


def band_pass(signal, rate, low, high, order):
    """Zero-phase band-pass by FFT with the magnitude of a Butterworth filter of this order at each edge.

    low = 0 gives a low-pass. The FFT wraps the record round, so its ends are not to be trusted.
    """
    spectrum = numpy.fft.rfft(signal)
    frequency = numpy.fft.rfftfreq(len(signal), 1 / rate)
    gain = 1 / numpy.sqrt(1 + (frequency / high) ** (2 * order))
    if low > 0:
        with numpy.errstate(divide="ignore"):
            gain = gain / numpy.sqrt(1 + (low / frequency) ** (2 * order))
    return numpy.fft.irfft(spectrum * gain, len(signal))


def coloured_noise(density, count, rate, generator):
    """Gaussian noise whose one-sided density in V^2/Hz is density(frequency)."""
    frequency = numpy.fft.rfftfreq(count, 1 / rate)
    scale = numpy.sqrt(density(frequency) * rate * count / 4)
    scale[0] = 0
    spectrum = scale * (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency)))
    return numpy.fft.irfft(spectrum, count)


def band_rms(density, low, high, points=4000):
    """Rms of a density between two frequencies, integrated on a log grid."""
    frequency = numpy.geomspace(low, high, points)
    values = density(frequency)
    return float(numpy.sqrt(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(frequency))))
