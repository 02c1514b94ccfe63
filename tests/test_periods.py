import math
import os
import tempfile
import unittest

import numpy

from meas import periods, sweep


def square(frequency_hz, duration, step=1e-8, runt_at=None, runt_s=70e-9):
    """A 0 to 1.8 V carrier, with one short pulse in the low half after runt_at."""
    time = numpy.arange(0, duration, step)
    voltage = 1.8 * ((time * frequency_hz) % 1 < 0.5)
    if runt_at is not None:
        start = numpy.ceil(runt_at * frequency_hz) / frequency_hz + 0.75 / frequency_hz
        voltage[(time >= start) & (time < start + runt_s)] = 1.8
    return time, voltage


def edges_of(lengths):
    return numpy.concatenate([[0.0], numpy.cumsum(lengths)])


def square_of(lengths, step=4e-8):
    """A 0 to 1.8 V square wave whose periods have the given lengths."""
    edges = edges_of(lengths)
    time = numpy.arange(0, edges[-1], step)
    cycle = numpy.searchsorted(edges, time, side="right") - 1
    phase = (time - edges[cycle]) / numpy.diff(edges)[cycle]
    return time, 1.8 * (phase < 0.5)


def write(path, time, voltage):
    numpy.savetxt(path, numpy.column_stack([time, voltage]))


class PeriodsTest(unittest.TestCase):
    def test_known_frequency(self):
        edges = periods.carrier_edges(*square(240e3, 200e-6), skip=5)
        self.assertAlmostEqual(periods.fitted_frequency(edges) / 240e3, 1, delta=1e-5)
        self.assertAlmostEqual(periods.period_ratio_min(edges), 1, delta=0.01)

    def test_half_frequency(self):
        edges = periods.carrier_edges(*square(120e3, 200e-6))
        self.assertAlmostEqual(periods.fitted_frequency(edges) / 120e3, 1, delta=1e-5)

    def test_runt_shows(self):
        # A runt three quarters of a period after an edge splits that period 3 to 1.
        edges = periods.carrier_edges(*square(240e3, 200e-6, runt_at=100e-6), skip=5)
        self.assertAlmostEqual(periods.period_ratio_min(edges), 0.25, delta=0.02)

    def test_shortest_period_wherever_it_lies(self):
        for runt_at in (40e-6, 180e-6):
            edges = periods.carrier_edges(*square(240e3, 200e-6, runt_at=runt_at), skip=5)
            self.assertLess(periods.period_ratio_min(edges), 0.6)

    def test_dead_carrier_fails(self):
        time = numpy.arange(0, 1e-4, 1e-8)
        with self.assertRaises(periods.PeriodError):
            periods.carrier_edges(time, numpy.zeros_like(time))

    def test_too_few_edges_fail(self):
        with self.assertRaises(periods.PeriodError):
            periods.carrier_edges(*square(240e3, 30e-6), skip=5)

    def test_missing_file_fails(self):
        self.assertEqual(periods.main(["/nonexistent/carrier.txt"]), 1)


class BandNoiseTest(unittest.TestCase):
    def test_band_noise_of_a_tone(self):
        # A 1 kHz frequency tone of 100 Hz amplitude is 70.7 Hz rms inside 300 Hz to 6 kHz,
        # and nothing outside it.
        lengths = numpy.empty(2400)
        start = 0.0
        for index in range(len(lengths)):
            lengths[index] = 1 / (240e3 + 100 * numpy.sin(2 * numpy.pi * 1e3 * start))
            start += lengths[index]
        edges = edges_of(lengths)
        self.assertAlmostEqual(periods.band_noise_hz(edges, 300, 6e3), 100 / math.sqrt(2), delta=2)
        self.assertLess(periods.band_noise_hz(edges, 2e3, 6e3), 5)

    def test_short_record_for_the_band_fails(self):
        with self.assertRaises(periods.PeriodError):
            periods.band_noise_hz(edges_of(numpy.full(100, 1 / 240e3)), 300, 6e3)

    def test_start_leaves_out_the_first_periods(self):
        lengths = numpy.concatenate([numpy.full(20, 1 / 120e3), numpy.full(60, 1 / 240e3)])
        time, voltage = square_of(lengths, step=5e-9)
        edges = periods.carrier_edges(time, voltage, start=20 / 120e3 + 1e-7)
        self.assertAlmostEqual(periods.fitted_frequency(edges) / 240e3, 1, delta=1e-3)

    def test_command_line_with_conversion(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "carrier.txt")
            write(path, *square_of(numpy.full(900, 1 / 240e3)))
            conversion = os.path.join(folder, "conversion.txt")
            with open(conversion, "w") as handle:
                handle.write("20\n")
            self.assertEqual(periods.main([path, "--skip", "0", "--band", "300", "6000", "--conversion", conversion]), 0)

    def test_falling_or_garbled_conversion_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            conversion = os.path.join(folder, "conversion.txt")
            for text in ("-20\n", "gain\n", ""):
                with open(conversion, "w") as handle:
                    handle.write(text)
                with self.assertRaises(periods.PeriodError):
                    periods.read_conversion(conversion)

    def test_flat_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "carrier.txt")
            time = numpy.arange(0, 1e-4, 1e-8)
            write(path, time, numpy.zeros_like(time))
            self.assertEqual(periods.main([path]), 1)


class SweepTest(unittest.TestCase):
    def sweep(self, folder, frequencies, runt_point=None, inputs=None):
        """Records of the carrier and of a ring node, a slow triangle at the same frequency."""
        inputs = numpy.linspace(-1e-3, 1e-3, len(frequencies)) if inputs is None else inputs
        with open(os.path.join(folder, "sweep.txt"), "w") as index:
            for point, (value, frequency) in enumerate(zip(inputs, frequencies)):
                runt_at = 100e-6 if point == runt_point else None
                time, carrier = square(frequency, 200e-6, runt_at=runt_at)
                ring = 1.8 * numpy.abs(2 * ((time * frequency + 0.25) % 1) - 1)
                numpy.savetxt(os.path.join(folder, f"carrier_{point}.txt"), numpy.column_stack([time, carrier, time, ring]))
                index.write(f"{value} carrier_{point}.txt\n")
        return os.path.join(folder, "sweep.txt")

    def test_straight_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            inputs = numpy.linspace(-1e-3, 1e-3, 5)
            path = self.sweep(folder, 240e3 + 2e7 * inputs)
            values, frequencies, ratio = sweep.measure(sweep.read_index(path), skip=5)
            slope = numpy.polyfit(values, frequencies, 1)[0]
            self.assertAlmostEqual(slope * 1e-6, 20, delta=0.02)
            self.assertGreater(ratio, 0.98)
            self.assertEqual(sweep.main([path]), 0)

    def test_falling_sweep_gives_negative_gain(self):
        with tempfile.TemporaryDirectory() as folder:
            inputs = numpy.linspace(-1e-3, 1e-3, 5)
            path = self.sweep(folder, 240e3 - 2e7 * inputs)
            values, frequencies, _ = sweep.measure(sweep.read_index(path), skip=5)
            self.assertLess(numpy.polyfit(values, frequencies, 1)[0], 0)

    def test_runt_leaves_the_frequency(self):
        with tempfile.TemporaryDirectory() as folder:
            inputs = numpy.linspace(-1e-3, 1e-3, 5)
            path = self.sweep(folder, 240e3 + 2e7 * inputs, runt_point=4)
            _, frequencies, ratio = sweep.measure(sweep.read_index(path), skip=5)
            self.assertAlmostEqual(frequencies[4] / 260e3, 1, delta=1e-4)
            self.assertLess(ratio, 0.6)

    def test_carrier_stuck_at_a_rail_fails(self):
        # Microvolt noise on a stuck output crosses its own mid-level many times.
        with tempfile.TemporaryDirectory() as folder:
            path = self.sweep(folder, numpy.full(3, 240e3))
            time, _, _, ring = numpy.loadtxt(os.path.join(folder, "carrier_1.txt"), unpack=True)
            noise = 1e-6 * numpy.random.default_rng(1).standard_normal(len(time))
            numpy.savetxt(os.path.join(folder, "carrier_1.txt"), numpy.column_stack([time, noise, time, ring]))
            with self.assertRaises(periods.PeriodError):
                sweep.measure(sweep.read_index(path), skip=5)
            self.assertEqual(sweep.main([path]), 1)

    def test_one_record_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            write(os.path.join(folder, "carrier_0.txt"), *square(240e3, 200e-6))
            with open(path, "w") as index:
                index.write("0 carrier_0.txt\n")
            self.assertEqual(sweep.main([path]), 1)

    def test_worst_ratio_from_any_point(self):
        with tempfile.TemporaryDirectory() as folder:
            inputs = numpy.linspace(-1e-3, 1e-3, 5)
            for point in (0, 4):
                path = self.sweep(folder, 240e3 + 2e7 * inputs, runt_point=point)
                _, _, ratio = sweep.measure(sweep.read_index(path), skip=5)
                self.assertLess(ratio, 0.6)

    def test_no_zero_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            inputs = numpy.array([-1e-3, -0.5e-3, 0.5e-3, 1e-3])
            path = self.sweep(folder, 240e3 + 2e7 * inputs, inputs=inputs)
            self.assertEqual(sweep.main([path]), 1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            with open(path, "w") as index:
                index.write("0 carrier_0.txt\n")
            self.assertEqual(sweep.main([path]), 1)

    def test_garbled_index_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            with open(path, "w") as index:
                index.write("zero carrier_0.txt\n")
            self.assertEqual(sweep.main([path]), 1)

    def test_empty_index_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            open(path, "w").close()
            self.assertEqual(sweep.main([path]), 1)


if __name__ == "__main__":
    unittest.main()
