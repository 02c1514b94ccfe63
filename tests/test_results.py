import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))

import results  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")


def case(name):
    return os.path.join(CASES, name)


RUN = [(case("rows.toml"), case("run"))]


class ResultsTable(unittest.TestCase):
    def test_corner_values_limits_and_verdict(self):
        text = results.table(RUN, "a test")
        lines = [line.strip() for line in text.splitlines()]
        gain = lines.index("* - gain")
        self.assertEqual(lines[gain + 1 : gain + 6], ["- 10 to 40 Hz/uV", "- 21.5", "- 18.25", "-", "- met"])
        spread = lines.index("* - spread")
        self.assertEqual(lines[spread + 1], "- at most 30 mV/V")

    def test_markdown_row(self):
        text = results.markdown(RUN)
        self.assertIn("| gain | 10 to 40 Hz/uV | 21.5 | 18.25 |  | met | extracted core |", text.splitlines())

    def test_failed_row_written_as_failing_with_its_samples(self):
        lines = results.markdown(RUN).splitlines()
        self.assertIn("| spread | at most 30 mV/V | 3 to 7.5 (2 of 3 samples, 1 gave no value) |  |  "
                      "| fails: 1 of 3 runs gave no value (open item) | extracted core |", lines)

    def test_stretch_row_takes_the_note(self):
        lines = results.markdown(RUN).splitlines()
        self.assertIn("| quiet (stretch) | at most 3.5 uVrms | 2 |  |  | stretch, met on the schematic "
                      "| extracted core |", lines)

    def test_row_without_verdict_fails(self):
        with self.assertRaises(results.ResultsError):
            list(results.records([(case("rows.toml"), case("absent-run"))]))
        with self.assertRaises(results.ResultsError):
            list(results.records([(case("unjudged-rows.toml"), case("run"))]))

    def test_readme_table_replaced_between_markers(self):
        text = results.replace_in_readme(case("readme.md"), "| new |\n")
        self.assertIn(results.README_START + "\n| new |\n" + results.README_END, text)
        self.assertNotIn("| old | table |", text)
        self.assertTrue(text.endswith("After the table.\n"))
        with self.assertRaises(results.ResultsError):
            results.replace_in_readme(case("rows.toml"), "| new |\n")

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
