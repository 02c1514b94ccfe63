"""Start-up settling of the LNA outputs and the carrier against their settled values."""

import argparse
import sys

import numpy

from meas.demod import rising_crossings
from meas.wave import WaveError, read_wrdata


class SettleError(ValueError):
    pass


def last_outside(time, values, reference, tolerance):
    """Time of the last sample outside reference +- tolerance, or None."""
    outside = numpy.nonzero(numpy.abs(values - reference) > tolerance)[0]
    return None if len(outside) == 0 else time[outside[-1]]


def carrier_periods(time, carrier, level):
    edges = rising_crossings(time, carrier, level)
    if len(edges) < 3:
        raise SettleError(f"{len(edges)} carrier edges, the carrier does not run")
    return edges[1:], 1 / numpy.diff(edges)


def settle_time(start, reference, ramp_end, output_tolerance=0.02, carrier_tolerance=0.02):
    """Seconds from the end of the ramp until outputs and carrier stay settled.

    start and reference are (time, outp, outn, carrier) records: the start-up run and a run
    from the operating point, whose first sample gives the settled outputs and whose second
    half gives the settled carrier.
    """
    time, outp, outn, carrier = start
    ref_time, ref_outp, ref_outn, ref_carrier = reference
    level = (ref_carrier.max() + ref_carrier.min()) / 2
    _, ref_frequency = carrier_periods(ref_time, ref_carrier, level)
    # The ring starts from one side in the reference run too, so its first periods are left out.
    settled_frequency = ref_frequency[len(ref_frequency) // 2 :]
    settled = {"outp": ref_outp[0], "outn": ref_outn[0], "carrier": numpy.median(settled_frequency),
               "period_ratio_min": numpy.median(settled_frequency) / settled_frequency.max()}

    after = time >= ramp_end
    if after.sum() < 2:
        raise SettleError("the start-up record ends before the ramp does")
    times = [last_outside(time[after], outp[after], settled["outp"], output_tolerance),
             last_outside(time[after], outn[after], settled["outn"], output_tolerance)]
    ends, frequency = carrier_periods(time[after], carrier[after], level)
    times.append(last_outside(ends, frequency, settled["carrier"], carrier_tolerance * settled["carrier"]))
    last = max([ramp_end] + [t for t in times if t is not None])
    return last - ramp_end, time[-1] - ramp_end, settled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("start", help="wrdata of outp, outn and carrier from the supply ramp")
    parser.add_argument("reference", help="wrdata of outp, outn and carrier from the operating point")
    parser.add_argument("ramp_end", help="file holding the end of the supply ramp (or of the late reference), in s")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.ramp_end, encoding="ascii") as handle:
            ramp_end = float(handle.read())
    except (OSError, ValueError) as error:
        print(f"settle: {arguments.ramp_end}: {error}", file=sys.stderr)
        return 1

    try:
        time, start = read_wrdata(arguments.start, columns=3)
        ref_time, reference = read_wrdata(arguments.reference, columns=3)
        settle, record, settled = settle_time((time, *start), (ref_time, *reference), ramp_end)
    except (WaveError, SettleError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    if settle >= record:
        print(f"settle: not settled by the end of the record, {record * 1e6:.0f} us after the ramp", file=sys.stderr)
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"settled_cm_v = {(settled['outp'] + settled['outn']) / 2:.6g}")
    print(f"settled_carrier_khz = {settled['carrier'] / 1e3:.6g}")
    print(f"period_ratio_min = {settled['period_ratio_min']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
