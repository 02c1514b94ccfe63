import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
BENCH = os.path.join(ROOT, "tests", "sequencer_reset_tb.sv")

# A non-blocking assignment at the start of a statement, after a condition or a case label
_ASSIGNED = re.compile(r"(?:^|\bbegin\b|\belse\b|\)|:)\s*(\w+)(?:\s*\[[^\]]*\])?\s*<=", re.M)
_LISTED = re.compile(r"\$isunknown\(dut\.(\w+)\)")


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def registers(text):
    return set(_ASSIGNED.findall(re.sub(r"//.*", "", text)))


class ResetFlopList(unittest.TestCase):
    def test_every_register_is_listed(self):
        assigned = registers(read(RTL))
        listed = _LISTED.findall(read(BENCH))
        self.assertGreater(len(assigned), 10)
        self.assertEqual(len(listed), len(set(listed)), "a flop is listed twice")
        self.assertEqual(set(listed), assigned)

    def test_pattern_finds_each_form(self):
        text = (
            "    if (!run_n) carrier_sync <= 3'b000;\n"
            "    else        release_sync <= {release_sync[0], 1'b1};\n"
            "      SKIP: if (timer == SKIP_LAST) phase <= WAIT;\n"
            "      results[3] <= 1'b0;  // a <= b in a comment\n"
            "    if (count <= limit) begin done_flag <= 1'b1;\n"
        )
        self.assertEqual(registers(text), {"carrier_sync", "release_sync", "phase", "results", "done_flag"})


if __name__ == "__main__":
    unittest.main()
