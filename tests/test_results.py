import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import results  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")


def case(name):
    return os.path.join(CASES, name)


class ResultsTable(unittest.TestCase):
    def test_corner_values_and_limits(self):
        text = results.table([(case("rows.toml"), case("values.csv"))], "a test")
        lines = [line.strip() for line in text.splitlines()]
        gain = lines.index("* - gain")
        self.assertEqual(lines[gain + 1 : gain + 5], ["- 10 to 40 Hz/uV", "- 21.5", "- 18.25", "-"])
        spread = lines.index("* - spread")
        self.assertEqual(lines[spread + 1], "- at most 30 mV/V")

    def test_markdown_row(self):
        text = results.markdown([(case("rows.toml"), case("values.csv"))])
        self.assertIn("| gain | 10 to 40 Hz/uV | 21.5 | 18.25 |  | extracted core |", text.splitlines())

    def test_sample_range_in_both_orders(self):
        for name in ("values.csv", "reversed.csv"):
            values = results.read_values(case(name))
            self.assertEqual(results.corner_text(values["spread"], "tt"), "3 to 7.5 (3 samples)")

    def test_row_settings_named(self):
        values = results.read_values(case("values.csv"))
        self.assertEqual(results.corner_text(values["ramp"], "tt"), "0 (tramp=10m)")
        self.assertEqual(results.corner_text(values["ramp"], "ss_cold"), "4.5 (tramp=10m)")
        self.assertEqual(results.corner_text(values["ramp"], "ff_hot"), "")

    def test_garbled_value_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(case("garbled.csv"))

    def test_missing_file_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(case("absent.csv"))
        with self.assertRaises(results.ResultsError):
            results.read_rows(case("absent.toml"))


if __name__ == "__main__":
    unittest.main()
