import os
import subprocess
import sys
import tempfile
import unittest

from meas import sdo

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PERIOD_PS = 31250
LAUNCH_PS = 100                  # SDO and DONE follow the rising CLK edge

UNIT_K = {"k": 1.0, "clock_hz": 32e6, "edges": 32, "step_v": 0.999e-3, "invalid_count": 0xFFFF}
TESTER_TEXT = """k = 1.0
clock_hz = 32e6
edges = 32
step_v = 0.999e-3
invalid_count = 0xFFFF
"""


def frame_vcd(counts, sdo_values=None, lead_clocks=8, tail_clocks=4, first_clock=0, launch_ps=LAUNCH_PS):
    """VCD text as eprvcd writes it, with the counts shifted out MSB first."""
    bits = []
    for count in counts:
        bits += [(count >> shift) & 1 for shift in range(15, -1, -1)]
    if sdo_values is None:
        sdo_values = [str(bit) for bit in bits]

    lines = [
        "$timescale 1 ps $end",
        "$var wire 1 ! clk $end",
        '$var wire 1 " sdo $end',
        "$var wire 1 # done $end",
        "$enddefinitions $end",
        "$dumpvars",
        "0!",
        '0"',
        "0#",
        "$end",
    ]
    events = []
    total = lead_clocks + len(bits) + 1 + tail_clocks
    for cycle in range(first_clock, total):
        rise = (cycle + 1) * PERIOD_PS
        events.append((rise, "1!"))
        events.append((rise + PERIOD_PS // 2, "0!"))
        bit_index = cycle - lead_clocks
        if 0 <= bit_index < len(bits):
            events.append((rise + launch_ps, sdo_values[bit_index] + '"'))
        elif bit_index == len(bits):
            events.append((rise + launch_ps, '0"'))
            events.append((rise + launch_ps, "1#"))
    events.sort(key=lambda event: event[0])
    time = None
    for when, change in events:
        if when != time:
            lines.append(f"#{when}")
            time = when
        lines.append(change)
    return "\n".join(lines) + "\n"


def known_record():
    return frame_vcd([4000, 4096, 4000, 4096])


def decode(text):
    changes = sdo.read_vcd(text, ["clk", "sdo", "done"])
    return sdo.decode_counts(changes)


def run_cli(path, *options):
    return subprocess.run(
        [sys.executable, "-m", "meas.sdo", path, *options],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


def run_record(text, tester_text=TESTER_TEXT):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "sdo.vcd")
        with open(path, "w", encoding="ascii") as handle:
            handle.write(text)
        tester = os.path.join(folder, "tester.toml")
        with open(tester, "w", encoding="ascii") as handle:
            handle.write(tester_text)
        return run_cli(path, "--tester", tester)


def read_tester_text(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "tester.toml")
        with open(path, "w", encoding="ascii") as handle:
            handle.write(text)
        return sdo.read_tester(path)


class KnownAnswer(unittest.TestCase):
    def test_known_counts_and_gain(self):
        # 4000 and 4096 clocks are 256 and 250 kHz, so the gain is
        # (256 - 250 + 256 - 250) kHz / 2 / 1.998 mV.
        counts = decode(frame_vcd([4000, 4096, 4000, 4096]))
        self.assertEqual(counts, [4000, 4096, 4000, 4096])
        self.assertAlmostEqual(sdo.gain_hz_per_uv(counts, UNIT_K), 3.003003003, places=8)

    def test_unequal_counts_in_both_orders(self):
        forward = [4000, 4096, 4010, 4100]
        backward = [4100, 4010, 4096, 4000]
        self.assertEqual(decode(frame_vcd(forward)), forward)
        self.assertEqual(decode(frame_vcd(backward)), backward)
        self.assertGreater(sdo.gain_hz_per_uv(forward, UNIT_K), 0)
        self.assertLess(sdo.gain_hz_per_uv(backward, UNIT_K), 0)

    def test_bits_sampled_mid_period(self):
        # A slow output bridge moves SDO a quarter period after the rising edge.
        counts = [4000, 4096, 4010, 4100]
        self.assertEqual(decode(frame_vcd(counts, launch_ps=PERIOD_PS // 4)), counts)

    def test_swapped_steps_change_sign(self):
        self.assertAlmostEqual(sdo.gain_hz_per_uv([4096, 4000, 4096, 4000], UNIT_K), -3.003003003, places=8)

    def test_record_on_command_line(self):
        result = run_record(known_record())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(
            result.stdout.splitlines(),
            ["count1 = 4000", "count2 = 4096", "count3 = 4000", "count4 = 4096",
             "count_gain_hz_per_uv = 3.003"],
        )

    def test_k_scales_the_gain(self):
        half = dict(UNIT_K, k=0.5)
        self.assertAlmostEqual(sdo.gain_hz_per_uv([4000, 4096, 4000, 4096], half), 1.5015015015, places=8)

    def test_committed_k_applied_on_command_line(self):
        # without --tester the decoder takes the committed constants
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sdo.vcd")
            with open(path, "w", encoding="ascii") as handle:
                handle.write(known_record())
            result = run_cli(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = 3.003003003 * sdo.read_tester()["k"]
        self.assertIn(f"count_gain_hz_per_uv = {expected:.6g}", result.stdout.splitlines())


class BadInput(unittest.TestCase):
    def assert_rejected(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("count_gain_hz_per_uv", result.stdout)
        return result

    def test_missing_file(self):
        result = self.assert_rejected(run_cli(os.path.join(CASES, "no_such_record.vcd")))
        self.assertEqual(result.stdout, "")

    def test_truncated_record(self):
        # the record is cut 131 lines before DONE rises
        result = self.assert_rejected(run_record("".join(known_record().splitlines(keepends=True)[:299])))
        self.assertEqual(result.stdout, "")

    def test_garbled_record(self):
        text = known_record().replace("#1218850\n", "#1218850@\n")
        self.assertIn("#1218850@", text)
        result = self.assert_rejected(run_record(text))
        self.assertEqual(result.stdout, "")

    def test_unknown_sdo_bit(self):
        values = [str(bit) for bit in [0, 1] * 32]
        values[20] = "x"
        with self.assertRaises(sdo.SdoError):
            decode(frame_vcd([0, 0, 0, 0], sdo_values=values))

    def test_record_starting_inside_the_frame(self):
        with self.assertRaises(sdo.SdoError):
            decode(frame_vcd([4000, 4096, 4000, 4096], lead_clocks=0, first_clock=10))

    def test_invalid_count_gives_no_gain(self):
        counts = decode(frame_vcd([4000, 0xFFFF, 4000, 4096]))
        self.assertEqual(counts[1], 0xFFFF)
        with self.assertRaises(sdo.SdoError):
            sdo.gain_hz_per_uv(counts, UNIT_K)

    def test_missing_tester_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sdo.vcd")
            with open(path, "w", encoding="ascii") as handle:
                handle.write(known_record())
            result = self.assert_rejected(run_cli(path, "--tester", os.path.join(CASES, "no_such_tester.toml")))
        self.assertIn("no_such_tester.toml", result.stderr)

    def test_garbled_tester_file(self):
        with open(os.path.join(CASES, "tester_garbled.toml"), encoding="ascii") as handle:
            self.assert_rejected(run_record(known_record(), handle.read()))


class TesterFile(unittest.TestCase):
    def test_committed_constants(self):
        tester = sdo.read_tester()
        self.assertEqual((tester["clock_hz"], tester["edges"], tester["invalid_count"]), (32e6, 32, 0xFFFF))
        self.assertEqual(tester["step_v"], 0.999e-3)
        self.assertGreater(tester["k"], 0.9)
        self.assertLess(tester["k"], 1.1)

    def test_known_file(self):
        self.assertEqual(read_tester_text(TESTER_TEXT), UNIT_K)

    def test_missing_file(self):
        with self.assertRaises(sdo.SdoError):
            sdo.read_tester(os.path.join(CASES, "no_such_tester.toml"))

    def test_garbled_file(self):
        with self.assertRaises(sdo.SdoError):
            sdo.read_tester(os.path.join(CASES, "tester_garbled.toml"))

    def test_missing_key(self):
        with self.assertRaises(sdo.SdoError):
            read_tester_text(TESTER_TEXT.replace("k = 1.0\n", ""))

    def test_unknown_key(self):
        with self.assertRaises(sdo.SdoError):
            read_tester_text(TESTER_TEXT + "gain_correction = 1.0\n")

    def test_bad_values(self):
        for old, new in (("k = 1.0", 'k = "1.0"'), ("k = 1.0", "k = -0.98"), ("k = 1.0", "k = nan"),
                         ("edges = 32", "edges = 32.5"), ("edges = 32", "edges = true"), ("step_v = 0.999e-3", "step_v = 0")):
            with self.subTest(new), self.assertRaises(sdo.SdoError):
                read_tester_text(TESTER_TEXT.replace(old, new))


if __name__ == "__main__":
    unittest.main()
