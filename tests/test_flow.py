import os
import subprocess
import sys
import tempfile
import unittest

from meas import flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Hand-written reports in the flow's format
SLOW = os.path.join(CASES, "flow_timing_slow.rpt")
FAST = os.path.join(CASES, "flow_timing_fast.rpt")
DRC = os.path.join(CASES, "flow_route_drc.rpt")
LOG = os.path.join(CASES, "flow_route.log")

# Reports of real flow runs. The first pair comes from a run with the output delay of SDO and DONE
# removed from the constraints. The fanout report comes from a run without buffers along the clock
# tree, whose root then drove 16 leaf buffers. The tight-limits report times the routed sequencer
# with a scratch copy of the constraints that adds set_max_transition 0.85 and
# set_max_capacitance 0.04. The mislabelled report is the real slow report with its corner line
# edited by hand to read fast.
NO_DELAY_SLOW = os.path.join(CASES, "flow_no_output_delay_slow.rpt")
NO_DELAY_FAST = os.path.join(CASES, "flow_no_output_delay_fast.rpt")
FANOUT_SLOW = os.path.join(CASES, "flow_timing_slow_clock_root_fanout.rpt")
TIGHT_SLOW = os.path.join(CASES, "flow_timing_slow_tight_limits.rpt")
SLOW_AS_FAST = os.path.join(CASES, "flow_timing_slow_as_fast_hand_edited.rpt")
TIGHT_SLEW = 4                   # violators in the tight-limits report
TIGHT_CAP = 13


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
        for name in ("max_slew_violations", "max_cap_violations", "max_fanout_violations"):
            for suffix in ("_slow", "_fast", ""):
                self.assertEqual(values[name + suffix], 0)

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
             "setup_slack_ns = 12.5000", "hold_slack_ns = 0.1250", "route_violations = 3",
             "max_slew_violations_slow = 0", "max_slew_violations_fast = 0", "max_slew_violations = 0",
             "max_cap_violations_slow = 0", "max_cap_violations_fast = 0", "max_cap_violations = 0",
             "max_fanout_violations_slow = 0", "max_fanout_violations_fast = 0", "max_fanout_violations = 0"],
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
        self.assert_rejected(run_cli([SLOW], DRC, LOG))
        self.assert_rejected(run_cli([SLOW, SLOW], DRC, LOG))

    def test_slow_corner_labelled_fast(self):
        with self.assertRaisesRegex(flow.FlowError, "timed with sky130_fd_sc_hd__ss_100C_1v60.lib"):
            flow.parse_timing(case(SLOW_AS_FAST))
        self.assert_rejected(run_cli([SLOW, SLOW_AS_FAST], DRC, LOG))

    def test_corner_names(self):
        self.assert_timing_rejected(case(SLOW).replace("corner slow", "corner typical"))
        self.assert_rejected(run_cli([SLOW, FAST, FAST], DRC, LOG))

    def test_extra_warning_name(self):
        self.assert_timing_rejected(case(SLOW).replace(
            "There are 3 input ports missing set_input_delay.\n",
            "There are 4 input ports missing set_input_delay.\n  SDO\n"))

    def test_missing_warning(self):
        text = case(SLOW).replace("Warning: There are 3 input ports missing set_input_delay.\n  CARRIER\n  RSTN\n  TEST\n", "")
        self.assert_timing_rejected(text)

    def test_port_slack(self):
        self.assert_timing_rejected(case(SLOW).replace("port DONE slack max 12.7500", "port DONE slack max INF"))
        self.assert_timing_rejected(case(SLOW).replace("port SDO slack max 12.5000 min 17.2500\n", ""))
        self.assert_timing_rejected(case(SLOW).replace("port SDO slack", "port SEL[0] slack"))

    def test_check_without_limit(self):
        self.assert_timing_rejected(case(SLOW).replace("check max_fanout limit 10.0", "check max_fanout limit 1e+30"))

    def test_missing_check(self):
        self.assert_timing_rejected(case(SLOW).replace("check max_slew limit 1.5000\nend max_slew\n", ""))
        self.assert_timing_rejected(case(SLOW).replace("end max_fanout\n", ""))

    def test_garbled_violator(self):
        text = case(TIGHT_SLOW)
        self.assertIn("(VIOLATED)", text)
        self.assert_timing_rejected(text.replace("(VIOLATED)", "(VIOL)", 1))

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


class RealReports(unittest.TestCase):
    def test_no_output_delay(self):
        for path in (NO_DELAY_SLOW, NO_DELAY_FAST):
            with self.assertRaisesRegex(flow.FlowError, "unexpected: DONE, SDO"):
                flow.parse_timing(case(path), path)
        result = run_cli([NO_DELAY_SLOW, NO_DELAY_FAST], DRC, LOG)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_no_output_delay_without_its_warnings(self):
        # The ports' own slack still voids the report if the warnings were left out.
        for path in (NO_DELAY_SLOW, NO_DELAY_FAST):
            text = case(path).replace("  DONE\n  SDO\n  SEL[0]", "  SEL[0]")
            text = text.replace("There are 4 output ports", "There are 2 output ports")
            text = text.replace("There are 5 unconstrained endpoints", "There are 3 unconstrained endpoints")
            with self.assertRaisesRegex(flow.FlowError, "max slack of SDO is inf"):
                flow.parse_timing(text, path)

    def test_clock_root_fanout(self):
        timing = flow.parse_timing(case(FANOUT_SLOW), FANOUT_SLOW)
        self.assertEqual(timing["violations"], {"max_slew": 0, "max_capacitance": 0, "max_fanout": 1})

    def test_tight_limits(self):
        timing = flow.parse_timing(case(TIGHT_SLOW), TIGHT_SLOW)
        self.assertEqual(timing["violations"], {"max_slew": TIGHT_SLEW, "max_capacitance": TIGHT_CAP, "max_fanout": 0})
        result = run_cli([TIGHT_SLOW, FAST], DRC, LOG)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        for line in (f"max_slew_violations_slow = {TIGHT_SLEW}", "max_slew_violations_fast = 0",
                     f"max_slew_violations = {TIGHT_SLEW}", f"max_cap_violations = {TIGHT_CAP}",
                     "max_fanout_violations = 0"):
            self.assertIn(line, lines)


if __name__ == "__main__":
    unittest.main()
