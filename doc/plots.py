"""Draw the datasheet's curves from the model bench's parameter files and the noise bench's electrode record."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model.params import ParamError, load  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def figure():
    fig, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)
    print(f"plots: {path}")


def carrier_curve(corners, path):
    fig, axes = figure()
    for name, parameters in corners:
        # Core input referred to the LNA input by the LNA's gain at 1 kHz
        lna = abs(parameters.lna_gain_at(1e3))
        inputs = parameters.core_input / lna * 1e3
        axes.plot(inputs, parameters.core_carrier / 1e3, "o", markersize=3)
        fine = numpy.linspace(parameters.core_input[0], parameters.core_input[-1], 101)
        axes.plot(fine / lna * 1e3, parameters.curve(fine) / 1e3, "-", label=name,
                  color=axes.lines[-1].get_color())
    axes.set_xlabel("input at the LNA (mV)")
    axes.set_ylabel("carrier (kHz)")
    axes.legend()
    save(fig, path)


def spectrum(corners, path, curve, label, band=None):
    """One log-log curve a corner, from curve(parameters) giving frequencies and values."""
    fig, axes = figure()
    for name, parameters in corners:
        axes.loglog(*curve(parameters), label=name)
    if band:
        axes.axvspan(*band, alpha=0.08)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(label)
    axes.legend()
    save(fig, path)


def lna_gain(parameters):
    return parameters.lna_frequency, numpy.abs(parameters.lna_gain)


def input_noise(parameters):
    return parameters.noise_frequency, numpy.sqrt(parameters.noise_density) * 1e9


def read_electrode(path):
    """Pairs of electrode capacitance (F) and LNA gain at 1 kHz; the last, 1 F, is an ideal source."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParamError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 3:
        raise ParamError(f"{path}: expected lines of capacitance and gain")
    return data[:-1, 0], data[:-1, 1], data[-1, 1]


def electrode_gain(path_in, path):
    capacitance, gain, ideal = read_electrode(path_in)
    fig, axes = figure()
    axes.semilogx(capacitance * 1e12, gain, "o-", markersize=3, label="behind the electrode")
    axes.axhline(ideal, linestyle="--", linewidth=0.8, label="ideal source")
    axes.set_xlabel("electrode capacitance (pF)")
    axes.set_ylabel("LNA gain at 1 kHz, tt")
    axes.legend()
    save(fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="+", help="CORNER=PATH of a model parameter file")
    parser.add_argument("--electrode", required=True, help="electrode.txt of the noise bench")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        corners = []
        for pair in arguments.params:
            name, separator, path = pair.partition("=")
            if not separator:
                raise ParamError(f"{pair!r} is not CORNER=PATH")
            corners.append((name, load(path)))
        carrier_curve(corners, os.path.join(arguments.out, "carrier_curve.png"))
        spectrum(corners, os.path.join(arguments.out, "lna_gain.png"), lna_gain, "LNA gain behind the electrode")
        spectrum(corners, os.path.join(arguments.out, "input_noise.png"), input_noise,
                 "input noise (nV/sqrt(Hz))", band=(300, 6000))
        electrode_gain(arguments.electrode, os.path.join(arguments.out, "electrode_gain.png"))
    except ParamError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
