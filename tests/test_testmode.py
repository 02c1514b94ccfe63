import contextlib
import io
import os
import subprocess
import tempfile
import unittest
from unittest import mock

import numpy

from meas import sdo, spice, testmode
from meas.steps import SHORT, STEP_NEG, STEP_POS, StepError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")


def select_changes(states, times):
    """Value changes of SEL1 and SEL0 for a list of mux states entered at the given times."""
    sel1, sel0 = [], []
    for state, time in zip(states, times):
        sel1.append((time, str(state >> 1)))
        sel0.append((time, str(state & 1)))
    return sel1, sel0


def step_record(input_pos, input_neg, output_pos, output_neg, rest=0.002, order=(1, 2, 3, 2, 3, 1)):
    """LNA input and output differences, SEL1 and SEL0 for a sequence of mux states."""
    time = numpy.arange(0, 3e-3, 1e-6)
    code = numpy.repeat(order, len(time) // len(order))
    time = time[: len(code)]
    inputs = numpy.select([code == STEP_POS, code == STEP_NEG], [input_pos, -input_neg], 0.0)
    output = rest + numpy.select([code == STEP_POS, code == STEP_NEG], [output_pos, -output_neg], 0.0)
    return time, output, inputs, 1.8 * (code >= 2), 1.8 * (code % 2 == 1)


class FiguresTest(unittest.TestCase):
    def read(self, text, names=("lna_gain_1k", "lna_cm_v")):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "lna.txt")
            with open(path, "w", encoding="ascii") as handle:
                handle.write(text)
            return spice.read_figures(path, names)

    def test_known_figures(self):
        figures = self.read("lna_cm_v 0.90284\nlna_gain_1k 96.2876\n")
        self.assertEqual(figures, {"lna_cm_v": 0.90284, "lna_gain_1k": 96.2876})

    def test_missing_figure_fails(self):
        with self.assertRaises(spice.FigureError):
            self.read("lna_cm_v 0.90284\n")

    def test_garbled_line_fails(self):
        for text in ("lna_cm_v 0.9\nlna_gain_1k 96.2 extra\n", "lna_cm_v 0.9\nlna_gain_1k nine\n",
                     "lna_cm_v 0.9\nlna_gain_1k nan\n", "lna_cm_v 0.9\nlna_gain_1k 96\nlna_gain_1k 97\n"):
            with self.subTest(text), self.assertRaises(spice.FigureError):
                self.read(text)

    def test_missing_file_fails(self):
        with self.assertRaises(spice.FigureError):
            spice.read_figures(os.path.join(CASES, "no_such_figures.txt"), ["lna_gain_1k"])


class ScheduleTest(unittest.TestCase):
    TIMES = [1e-6, 125e-6, 625e-6, 1125e-6, 1625e-6, 2125e-6]

    def test_known_schedule(self):
        changes = select_changes(testmode.SCHEDULE, self.TIMES)
        self.assertEqual(testmode.schedule_times(testmode.select_states(*changes)), self.TIMES[1:])

    def test_swapped_steps_fail(self):
        order = (SHORT, STEP_NEG, STEP_POS, STEP_NEG, STEP_POS, SHORT)
        with self.assertRaises(testmode.TestModeError):
            testmode.schedule_times(testmode.select_states(*select_changes(order, self.TIMES)))

    def test_unchanged_bit_makes_no_edge(self):
        # SEL0 is written again with its own value, which is no change of state
        sel1, sel0 = select_changes(testmode.SCHEDULE, self.TIMES)
        sel0.insert(1, (50e-6, "1"))
        self.assertEqual(len(testmode.select_states(sel1, sel0)), 6)

    def test_unknown_bit_fails(self):
        sel1, sel0 = select_changes(testmode.SCHEDULE, self.TIMES)
        sel0[2] = (sel0[2][0], "x")
        with self.assertRaises(testmode.TestModeError):
            testmode.select_states(sel1, sel0)

    def test_known_select_lines(self):
        states = testmode.select_states(*select_changes(testmode.SCHEDULE, self.TIMES))
        sel1, sel0 = testmode.select_pwl(states, 1.8, edge=1e-9)
        self.assertEqual(sel1, [(0.0, 0.0), (125e-6, 0.0), (125e-6 + 1e-9, 1.8), (2125e-6, 1.8), (2125e-6 + 1e-9, 0.0)])
        self.assertEqual(sel0, [(0.0, 1.8), (125e-6, 1.8), (125e-6 + 1e-9, 0.0), (625e-6, 0.0), (625e-6 + 1e-9, 1.8),
                                (1125e-6, 1.8), (1125e-6 + 1e-9, 0.0), (1625e-6, 0.0), (1625e-6 + 1e-9, 1.8)])

    def test_done_rise(self):
        self.assertEqual(testmode.done_rise([(0.0, "0"), (2.127e-3, "1")]), 2.127e-3)
        for done in ([(0.0, "0")], [(0.0, "0"), (1e-3, "1"), (2e-3, "0"), (3e-3, "1")]):
            with self.subTest(done), self.assertRaises(testmode.TestModeError):
                testmode.done_rise(done)


class StepTest(unittest.TestCase):
    def test_known_gain(self):
        step_pos, step_neg, gain = testmode.step_response(*step_record(1e-3, 1e-3, 0.098, 0.098), supply=1.8)
        self.assertAlmostEqual(step_pos, 1e-3, places=12)
        self.assertAlmostEqual(step_neg, 1e-3, places=12)
        self.assertAlmostEqual(gain, 98.0, places=9)

    def test_unequal_steps_both_orders(self):
        # the gain is the output swing over the input swing, whichever side is larger
        for values in ((0.9e-3, 1.1e-3, 0.0882, 0.1078), (1.1e-3, 0.9e-3, 0.1078, 0.0882)):
            with self.subTest(values):
                step_pos, step_neg, gain = testmode.step_response(*step_record(*values), supply=1.8)
                self.assertAlmostEqual(step_pos, values[0], places=12)
                self.assertAlmostEqual(step_neg, values[1], places=12)
                self.assertAlmostEqual(gain, 98.0, places=9)

    def test_swapped_input_fails(self):
        with self.assertRaises(StepError):
            testmode.step_response(*step_record(-1e-3, -1e-3, 0.098, 0.098), supply=1.8)
        with self.assertRaises(testmode.TestModeError):
            testmode.step_response(*step_record(1e-3, -0.5e-3, 0.098, 0.098), supply=1.8)

    def test_missing_state_fails(self):
        with self.assertRaises(StepError):
            testmode.step_response(*step_record(1e-3, 1e-3, 0.098, 0.098, order=(1, 2, 3, 2, 1, 1)), supply=1.8)


class CurveTest(unittest.TestCase):
    INPUTS = numpy.array([-1.1, -1, -2 / 3, -1 / 3, 0, 1 / 3, 2 / 3, 1, 1.1]) * 1e-3

    def test_swept_gain_over_full_scale_only(self):
        # 21 Hz/uV inside full scale, and outer points off the line that the fit must leave out
        frequencies = 243e3 + 21e6 * self.INPUTS
        frequencies[[0, -1]] += (-500, 500)
        slope, linearity = testmode.swept_gain(self.INPUTS, frequencies)
        self.assertAlmostEqual(slope * 1e-6, 21.0, places=9)
        self.assertLess(linearity, 1e-9)

    def test_curve_sorted_and_scaled(self):
        order = numpy.arange(9)[::-1]
        core, frequency = testmode.carrier_curve(self.INPUTS[order], 243e3 + 21e6 * self.INPUTS[order], 96.0)
        self.assertAlmostEqual(core[0], -1.1e-3 * 96.0)
        self.assertAlmostEqual(frequency[-1], 243e3 + 21e6 * 1.1e-3)

    def test_falling_curve_fails(self):
        frequencies = 243e3 + 21e6 * self.INPUTS
        frequencies[5] = frequencies[3]
        with self.assertRaises(testmode.TestModeError):
            testmode.carrier_curve(self.INPUTS, frequencies, 96.0)

    def test_known_table(self):
        # a ramp of the LNA output from -0.1 to 0.1 V through a curve of 200 kHz/V about 240 kHz
        core = numpy.array([-0.11, 0.0, 0.11])
        frequency = 240e3 + 2e5 * core
        time = numpy.linspace(0, 1e-4, 11)
        grid, table = testmode.carrier_table(time, -0.1 + 2e3 * time, core, frequency, step=1e-6)
        self.assertEqual(len(grid), 101)
        self.assertAlmostEqual(grid[50], 50e-6)
        self.assertAlmostEqual(grid[-1], 1e-4)
        self.assertAlmostEqual(table[50], 240e3, places=6)
        self.assertAlmostEqual(table[0], 240e3 - 2e4, places=6)

    def test_output_beyond_curve_fails(self):
        core = numpy.array([-0.11, 0.0, 0.11])
        time = numpy.linspace(0, 1e-4, 11)
        with self.assertRaises(testmode.TestModeError):
            testmode.carrier_table(time, 0.12 * numpy.ones_like(time), core, 240e3 + 2e5 * core, step=1e-6)

    def test_record_not_from_zero_fails(self):
        core = numpy.array([-0.11, 0.0, 0.11])
        time = numpy.linspace(1e-6, 1e-4, 11)
        with self.assertRaises(testmode.TestModeError):
            testmode.carrier_table(time, numpy.zeros_like(time), core, 240e3 + 2e5 * core, step=1e-6)


class ErrorTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(testmode.gain_error_pct(21.42, 21.0), 2.0)
        self.assertAlmostEqual(testmode.gain_error_pct(20.58, 21.0), 2.0)
        self.assertAlmostEqual(testmode.gain_error_pct(42.0, 21.0), 100.0)

    def test_no_swept_gain_fails(self):
        for swept in (0.0, -21.0, float("nan")):
            with self.subTest(swept), self.assertRaises(testmode.TestModeError):
                testmode.gain_error_pct(21.0, swept)


class CommandTest(unittest.TestCase):
    def test_missing_corner_files_fail(self):
        # the sequencer runs, and the transistor run then finds no header or cells
        with tempfile.TemporaryDirectory() as folder:
            missing = os.path.join(CASES, "no_such_header.spice")
            with contextlib.redirect_stderr(io.StringIO()) as messages:
                self.assertEqual(testmode.main(["--folder", folder, "--header", missing, "--netlist", missing, "--supply", "1.8"]), 1)
            self.assertIn("no_such_header.spice", messages.getvalue())
            self.assertTrue(os.path.exists(os.path.join(folder, "schedule.vcd")))
            self.assertFalse(os.path.exists(os.path.join(folder, "testmode.vcd")))

    def test_no_run_folder_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, environment, clear=True), contextlib.redirect_stderr(io.StringIO()), \
                self.assertRaises(SystemExit):
            testmode.main(["--supply", "1.8", "--header", "header.spice", "--netlist", "cells.spice"])


class CarrierDriverTest(unittest.TestCase):
    """The SystemVerilog carrier in Icarus against the phase of a known table."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.program = os.path.join(cls.folder.name, "carrier.vvp")
        sources = [os.path.join(HERE, "testmode_carrier_tb.sv"), os.path.join(testmode.ROOT, "benches", "testmode_carrier.sv")]
        subprocess.run(["iverilog", "-g2012", "-o", cls.program, *sources], check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def rising_edges(self, rows, stop_ns):
        table = os.path.join(self.folder.name, "table.txt")
        record = os.path.join(self.folder.name, "carrier.vcd")
        with open(table, "w", encoding="ascii") as handle:
            handle.write(rows)
        done = subprocess.run(["vvp", "-n", self.program, f"+table={table}", f"+vcd={record}", f"+stop_ns={stop_ns}"],
                              capture_output=True, text=True, check=False)
        if done.returncode != 0:
            raise testmode.TestModeError(done.stdout + done.stderr)
        with open(record, encoding="ascii") as handle:
            changes = sdo.read_vcd(handle.read(), ["carrier"])["carrier"]
        return [time for (time, value), (_, previous) in zip(changes[1:], changes[:-1]) if value == "1" and previous == "0"]

    def test_constant_frequency(self):
        edges = self.rising_edges("0 250e3\n1e-4 250e3\n", 50000)
        self.assertEqual(len(edges), 12)
        self.assertTrue(numpy.allclose(edges, 4e-6 * numpy.arange(1, 13), rtol=0, atol=1e-15))

    def test_linear_chirp(self):
        # 200 to 300 kHz over 100 us in four rows: phase 200e3 t + 5e8 t^2 cycles
        rows = "".join(f"{time:.6e} {200e3 + 1e9 * time:.6e}\n" for time in numpy.linspace(0, 1e-4, 5))
        edges = numpy.array(self.rising_edges(rows, 100000))
        cycles = numpy.arange(1, len(edges) + 1)
        expected = (-200e3 + numpy.sqrt(200e3**2 + 2e9 * cycles)) / 1e9
        self.assertEqual(len(edges), 25)
        self.assertLess(numpy.abs(edges - expected).max(), 1e-12)

    def test_falling_time_fails(self):
        with self.assertRaises(testmode.TestModeError):
            self.rising_edges("0 250e3\n1e-4 250e3\n0.5e-4 250e3\n", 1000)

    def test_garbled_table_fails(self):
        with open(os.path.join(CASES, "carrier_table_garbled.txt"), encoding="ascii") as handle:
            rows = handle.read()
        with self.assertRaises(testmode.TestModeError):
            self.rising_edges(rows, 1000)


if __name__ == "__main__":
    unittest.main()
