import numpy

# Sample rate of the electrode signal and the carrier
RATE = 4e6
HARMONICS = (1, 3, 5, 7)

# The band-pass is steep, so the carrier's third harmonic (720 kHz) cannot move the crossings.
RECEIVER_BAND_HZ = (100e3, 600e3)
RECEIVER_ORDER = 32

# Rate of the recovered signal
OUTPUT_RATE = 250e3


class ChainError(ValueError):
    pass


def lna_output(params, electrode, rail=None, temp_offset=0.0):
    """Differential LNA output (the core input), in V, from the electrode signal in V.

    x = (1 + lna_T dT + lna_V r) (H * e) + H_s r, where H is the LNA's gain from the electrode
    and H_s its differential output per volt of supply, known at 50 Hz and applied to the
    whole of the rail's deviation r.
    """
    frequency = numpy.fft.rfftfreq(len(electrode), 1 / RATE)
    gain = params.lna_gain_at(frequency)
    gain[0] = 0
    output = numpy.fft.irfft(numpy.fft.rfft(electrode) * gain, len(electrode))
    scale = 1 + params.temperature.lna * temp_offset
    if rail is None:
        return scale * output
    scale = scale + params.supply.lna * rail
    from_rail = numpy.fft.irfft(numpy.fft.rfft(rail) * params.supply_gain, len(rail))
    return scale * output + from_rail


def carrier_frequency(params, core_input, rail=None, temp_offset=0.0):
    """Carrier in Hz: f = F(x) + dT (a_T + b_T x) + r (a_V + b_V x)."""
    frequency = params.curve(core_input)
    frequency = frequency + temp_offset * (params.temperature.rest + params.temperature.slope * core_input)
    if rail is not None:
        frequency = frequency + rail * (params.supply.rest + params.supply.slope * core_input)
    if numpy.any(frequency <= 0):
        raise ChainError("the carrier stops, the core input is far outside its swept range")
    return frequency


def carrier_waveform(frequency):
    """Square carrier whose phase is the running integral of the frequency, with its harmonics below half the rate."""
    phase = 2 * numpy.pi * numpy.cumsum(frequency) / RATE
    kept = [harmonic for harmonic in HARMONICS if harmonic * frequency.max() < RATE / 2]
    if not kept:
        raise ChainError(f"a carrier of {frequency.max():.4g} Hz is above half the model's rate")
    return sum(numpy.sin(harmonic * phase) / harmonic for harmonic in kept)


def receive(waveform):
    """Zero-crossing receiver behind its band-pass: the frequency of each period at its middle.

    The band-passed carrier rises through zero where its analytic phase passes -pi/2, modulo
    2 pi, and the crossings are placed on that phase, which is smooth between samples. A straight
    line between samples of the waveform itself misplaces each crossing of a 240 kHz carrier
    sampled at 4 MHz by up to a nanosecond, which reads as 4 uVrms of period noise at the input.
    """
    spectrum = numpy.fft.fft(waveform)
    frequency = numpy.fft.fftfreq(len(waveform), 1 / RATE)
    low, high = RECEIVER_BAND_HZ
    with numpy.errstate(divide="ignore"):
        gain = 1 / numpy.sqrt((1 + (frequency / high) ** (2 * RECEIVER_ORDER)) * (1 + (low / frequency) ** (2 * RECEIVER_ORDER)))
    spectrum *= numpy.where(frequency > 0, gain, 0)
    phase = numpy.unwrap(numpy.angle(numpy.fft.ifft(spectrum)))
    turns = (phase + numpy.pi / 2) / (2 * numpy.pi)
    index = numpy.nonzero(numpy.floor(turns[1:]) > numpy.floor(turns[:-1]))[0]
    fraction = (numpy.floor(turns[index + 1]) - turns[index]) / (turns[index + 1] - turns[index])
    edges = (index + fraction) / RATE
    if len(edges) < 8:
        raise ChainError(f"the receiver found {len(edges)} carrier edges")
    return (edges[1:] + edges[:-1]) / 2, 1 / numpy.diff(edges)


def recover(times, frequencies, conversion_gain, duration):
    """Electrode signal in V on a uniform grid, from the received frequencies and the conversion gain in Hz/V."""
    grid = numpy.arange(0, duration, 1 / OUTPUT_RATE)
    frequency = numpy.interp(grid, times, frequencies)
    return grid, (frequency - numpy.median(frequency)) / conversion_gain


def run(params, electrode, rail=None, temp_offset=0.0):
    """Electrode signal in V at RATE, through LNA, core, carrier and receiver, back to V at OUTPUT_RATE."""
    core_input = lna_output(params, electrode, rail, temp_offset)
    frequency = carrier_frequency(params, core_input, rail, temp_offset)
    times, frequencies = receive(carrier_waveform(frequency))
    return recover(times, frequencies, params.conversion_gain, len(electrode) / RATE)
