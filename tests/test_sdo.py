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


def run_cli(path):
    return subprocess.run(
        [sys.executable, "-m", "meas.sdo", path],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


def run_record(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "sdo.vcd")
        with open(path, "w", encoding="ascii") as handle:
            handle.write(text)
        return run_cli(path)


class KnownAnswer(unittest.TestCase):
    def test_known_counts_and_gain(self):
        # 4000 and 4096 clocks are 256 and 250 kHz, so the gain is
        # (256 - 250 + 256 - 250) kHz / 2 / 1.998 mV.
        counts = decode(frame_vcd([4000, 4096, 4000, 4096]))
        self.assertEqual(counts, [4000, 4096, 4000, 4096])
        self.assertAlmostEqual(sdo.gain_hz_per_uv(counts), 3.003003003, places=8)

    def test_unequal_counts_in_both_orders(self):
        forward = [4000, 4096, 4010, 4100]
        backward = [4100, 4010, 4096, 4000]
        self.assertEqual(decode(frame_vcd(forward)), forward)
        self.assertEqual(decode(frame_vcd(backward)), backward)
        self.assertGreater(sdo.gain_hz_per_uv(forward), 0)
        self.assertLess(sdo.gain_hz_per_uv(backward), 0)

    def test_bits_sampled_mid_period(self):
        # A slow output bridge moves SDO a quarter period after the rising edge.
        counts = [4000, 4096, 4010, 4100]
        self.assertEqual(decode(frame_vcd(counts, launch_ps=PERIOD_PS // 4)), counts)

    def test_swapped_steps_change_sign(self):
        self.assertAlmostEqual(sdo.gain_hz_per_uv([4096, 4000, 4096, 4000]), -3.003003003, places=8)

    def test_record_on_command_line(self):
        result = run_record(known_record())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(
            result.stdout.splitlines(),
            ["count1 = 4000", "count2 = 4096", "count3 = 4000", "count4 = 4096",
             "count_gain_hz_per_uv = 3.003"],
        )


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
            sdo.gain_hz_per_uv(counts)


if __name__ == "__main__":
    unittest.main()
