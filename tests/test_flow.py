import os
import subprocess
import sys
import tempfile
import unittest

from meas import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SLOW = os.path.join(CASES, "flow_timing_slow.rpt")
FAST = os.path.join(CASES, "flow_timing_fast.rpt")
DRC = os.path.join(CASES, "flow_route_drc.rpt")
LOG = os.path.join(CASES, "flow_route.log")


def case(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def with_slacks(path, setup, hold):
    text = case(path)
    for kind, value in (("max", setup), ("min", hold)):
        line = next(line for line in text.splitlines() if line.startswith(f"worst slack {kind} "))
        text = text.replace(line, f"worst slack {kind} {value}")
    return text


def clean_log(count=0):
    return case(LOG).replace("Number of violations = 3.", f"Number of violations = {count}.")


def run_cli(timing, drc, route_log):
    return subprocess.run(
        [sys.executable, "-m", "meas.flow", "--timing", *timing, "--drc", drc, "--route-log", route_log],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


def run_texts(timing_texts, drc_text, log_text):
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for index, text in enumerate(timing_texts):
            paths.append(os.path.join(folder, f"timing_{index}.rpt"))
            with open(paths[-1], "w", encoding="utf-8") as handle:
                handle.write(text)
        drc = os.path.join(folder, "drc.rpt")
        route_log = os.path.join(folder, "route.log")
        for path, text in ((drc, drc_text), (route_log, log_text)):
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(text)
        return run_cli(paths, drc, route_log)


class KnownAnswer(unittest.TestCase):
    def test_case_reports(self):
        values = flow.figures([(SLOW, case(SLOW)), (FAST, case(FAST))], (DRC, case(DRC)), (LOG, case(LOG)))
        self.assertEqual(values["setup_slack_slow_ns"], 12.5)
        self.assertEqual(values["hold_slack_slow_ns"], 0.75)
        self.assertEqual(values["setup_slack_fast_ns"], 14.25)
        self.assertEqual(values["hold_slack_fast_ns"], 0.125)
        self.assertEqual(values["setup_slack_ns"], 12.5)
        self.assertEqual(values["hold_slack_ns"], 0.125)
        self.assertEqual(values["route_violations"], 3)

    def test_worst_corner_in_both_orders(self):
        slow = with_slacks(SLOW, "15.0000", "0.0625")
        fast = with_slacks(FAST, "11.0000", "0.5000")
        for order in ([("slow", slow), ("fast", fast)], [("fast", fast), ("slow", slow)]):
            values = flow.figures(order, ("drc", case(DRC)), ("log", case(LOG)))
            self.assertEqual(values["setup_slack_ns"], 11.0)
            self.assertEqual(values["hold_slack_ns"], 0.0625)

    def test_negative_slack_keeps_its_sign(self):
        slow = with_slacks(SLOW, "-0.2500", "-0.0300")
        values = flow.figures([("slow", slow), ("fast", case(FAST))], ("drc", ""), ("log", clean_log()))
        self.assertEqual(values["setup_slack_ns"], -0.25)
        self.assertEqual(values["hold_slack_ns"], -0.03)

    def test_clean_route_leaves_an_empty_report(self):
        self.assertEqual(flow.count_route_violations(""), 0)
        values = flow.figures([("slow", case(SLOW)), ("fast", case(FAST))], ("drc", ""), ("log", clean_log()))
        self.assertEqual(values["route_violations"], 0)

    def test_command_line(self):
        result = run_cli([SLOW, FAST], DRC, LOG)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(
            result.stdout.splitlines(),
            ["setup_slack_slow_ns = 12.5000", "hold_slack_slow_ns = 0.7500",
             "setup_slack_fast_ns = 14.2500", "hold_slack_fast_ns = 0.1250",
             "setup_slack_ns = 12.5000", "hold_slack_ns = 0.1250", "route_violations = 3"],
        )


class BadInput(unittest.TestCase):
    def assert_rejected(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def assert_timing_rejected(self, text):
        with self.assertRaises(flow.FlowError):
            flow.parse_timing(text)
        self.assert_rejected(run_texts([text, case(FAST)], case(DRC), case(LOG)))

    def test_missing_reports(self):
        missing = os.path.join(CASES, "no_such_report.rpt")
        self.assert_rejected(run_cli([SLOW, missing], DRC, LOG))
        self.assert_rejected(run_cli([SLOW, FAST], missing, LOG))
        self.assert_rejected(run_cli([SLOW, FAST], DRC, missing))

    def test_garbled_slack(self):
        self.assert_timing_rejected(case(SLOW).replace("worst slack max 12.5000", "worst slack max 12.5O00"))

    def test_no_timed_path(self):
        self.assert_timing_rejected(with_slacks(SLOW, "INF", "0.7500"))

    def test_missing_hold_slack(self):
        self.assert_timing_rejected(case(SLOW).replace("worst slack min 0.7500\n", ""))

    def test_unclocked_registers(self):
        self.assert_timing_rejected(case(SLOW).replace(
            "worst slack max", "Warning: There are 2 unclocked register/latch pins.\n  a/CLK\n  b/CLK\nworst slack max"))

    def test_short_warning_list(self):
        self.assert_timing_rejected(case(SLOW).replace("  RSTN\n", ""))

    def test_time_unit(self):
        self.assert_timing_rejected(case(SLOW).replace(" time 1ns", " time 1ps"))

    def test_stray_line(self):
        self.assert_timing_rejected(case(SLOW).replace("worst slack max", "[WARNING STA-1234] unknown\nworst slack max"))

    def test_one_corner(self):
        with self.assertRaises(flow.FlowError):
            flow.figures([("slow", case(SLOW))], ("drc", case(DRC)), ("log", case(LOG)))
        with self.assertRaises(flow.FlowError):
            flow.figures([("slow", case(SLOW)), ("again", case(SLOW))], ("drc", case(DRC)), ("log", case(LOG)))

    def test_truncated_drc_report(self):
        text = "".join(case(DRC).splitlines(keepends=True)[:-1])
        with self.assertRaises(flow.FlowError):
            flow.count_route_violations(text)
        self.assert_rejected(run_texts([case(SLOW), case(FAST)], text, case(LOG)))

    def test_garbled_drc_entry(self):
        text = case(DRC).replace("on Layer met2", "on met2")
        self.assert_rejected(run_texts([case(SLOW), case(FAST)], text, case(LOG)))

    def test_report_and_log_disagree(self):
        self.assert_rejected(run_texts([case(SLOW), case(FAST)], "", case(LOG)))
        self.assert_rejected(run_texts([case(SLOW), case(FAST)], case(DRC), clean_log(4)))

    def test_unfinished_route(self):
        text = case(LOG).replace("[INFO DRT-0198] Complete detail routing.\n", "")
        self.assert_rejected(run_texts([case(SLOW), case(FAST)], case(DRC), text))


if __name__ == "__main__":
    unittest.main()
