import re
import sys

from meas import sdo


def carrier_frequencies(deck_path):
    with open(deck_path, encoding="ascii") as handle:
        deck = handle.read()
    match = re.search(r"\.model\s+carrier_osc\s+d_osc.*?freq_array=\[\s*(\S+)\s+(\S+)\s*\]", deck, re.S)
    if not match:
        raise SystemExit(f"FAIL: no carrier_osc freq_array in {deck_path}")
    return float(match.group(1)), float(match.group(2))


def main(deck_path, record_path):
    positive_hz, negative_hz = carrier_frequencies(deck_path)
    try:
        tester = sdo.read_tester()
        counts = sdo.read_counts(record_path)
    except (OSError, sdo.SdoError) as error:
        print(f"FAIL: {record_path}: {error}")
        return 1

    failures = 0
    for index, (count, frequency) in enumerate(zip(counts, [positive_hz, negative_hz] * 2), 1):
        expected = tester["edges"] * tester["clock_hz"] / frequency
        verdict = "ok" if abs(count - expected) <= 1 else "FAIL"
        failures += verdict != "ok"
        print(f"count{index} = {count}, expected {expected:.2f} ({frequency / 1e3:g} kHz) {verdict}")
    print("PASS" if failures == 0 else f"FAIL: {failures} count(s) off by more than one")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
