import os
import tempfile
import unittest

import numpy

from meas import recovery


def record(tails, step_at=2.0, duration=22.0, rest=0.9, sample=1e-3):
    """Outputs at rest until the step, then each its own (size, time constant) tail."""
    time = numpy.arange(0, duration, sample)
    outputs = []
    for size, tau in tails:
        values = numpy.full_like(time, rest)
        after = time > step_at
        values[after] += size * numpy.exp(-(time[after] - step_at) / tau)
        outputs.append(values)
    return time, outputs


class RecoveryTest(unittest.TestCase):
    def test_known_tail(self):
        # 0.5 V decaying with 1 s stays within 10 mV after 1 s * ln(50)
        time, outputs = record([(0.5, 1.0), (0.0, 1.0)])
        seconds, length = recovery.recovery_time(time, outputs, 2.0)
        self.assertAlmostEqual(seconds, 3.912, delta=0.01)
        self.assertAlmostEqual(length, 20.0, delta=0.01)

    def test_negative_tail(self):
        time, outputs = record([(0.0, 1.0), (-0.5, 2.0)])
        seconds, _ = recovery.recovery_time(time, outputs, 2.0)
        self.assertAlmostEqual(seconds, 7.824, delta=0.01)

    def test_slower_output_counts_in_either_order(self):
        for tails in (((0.5, 1.0), (-0.5, 2.0)), ((-0.5, 2.0), (0.5, 1.0))):
            time, outputs = record(tails)
            seconds, _ = recovery.recovery_time(time, outputs, 2.0)
            self.assertAlmostEqual(seconds, 7.824, delta=0.01)

    def test_rest_taken_at_the_step(self):
        time, outputs = record([(0.5, 1.0), (0.0, 1.0)], rest=0.4)
        seconds, _ = recovery.recovery_time(time, outputs, 2.0)
        self.assertAlmostEqual(seconds, 3.912, delta=0.01)

    def test_outside_at_the_end_is_the_whole_record(self):
        time, outputs = record([(0.5, 100.0), (0.0, 1.0)])
        seconds, length = recovery.recovery_time(time, outputs, 2.0)
        self.assertEqual(seconds, length)

    def test_step_outside_the_record_fails(self):
        time, outputs = record([(0.5, 1.0), (0.0, 1.0)])
        with self.assertRaises(recovery.RecoveryError):
            recovery.recovery_time(time, outputs, 30.0)
        with self.assertRaises(recovery.RecoveryError):
            recovery.recovery_time(time + 5.0, outputs, 2.0)

    def test_command_line(self):
        time, outputs = record([(0.5, 1.0), (0.0, 1.0)])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "recovery.txt")
            numpy.savetxt(path, numpy.column_stack([time, outputs[0], time, outputs[1]]))
            self.assertEqual(recovery.main([path, "--step-at", "2"]), 0)

    def test_missing_file_fails(self):
        self.assertEqual(recovery.main(["/nonexistent/recovery.txt", "--step-at", "2"]), 1)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "recovery.txt")
            with open(path, "w", encoding="ascii") as handle:
                handle.write("0 0.9 0 0.9\n1 0.9 nonsense\n")
            self.assertEqual(recovery.main([path, "--step-at", "0.5"]), 1)

    def test_one_output_fails(self):
        time, outputs = record([(0.5, 1.0)])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "recovery.txt")
            numpy.savetxt(path, numpy.column_stack([time, outputs[0]]))
            self.assertEqual(recovery.main([path, "--step-at", "2"]), 1)


if __name__ == "__main__":
    unittest.main()
