"""Conversion gain at several LO amplitudes, and its largest change from the gain at a reference amplitude."""

import argparse
import math
import sys

from measure.gain import conversion
from measure.waveform import MeasureError, fail, figure, read_table


def parse_run(text):
    """(amplitude in mV, path) from 'MV=FILE'."""
    amplitude, separator, path = text.partition("=")
    if not separator or not path:
        raise MeasureError(f"run {text!r} is not MV=FILE")
    try:
        value = float(amplitude)
    except ValueError:
        raise MeasureError(f"run {text!r}: {amplitude!r} is not an amplitude in mV") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"run {text!r}: the amplitude must be positive")
    return value, path


def largest_change(gains, reference):
    """(amplitude, signed change in dB) of the gain farthest from the gain at reference."""
    if reference not in gains:
        raise MeasureError(f"no run at the reference amplitude {reference:g} mV")
    others = {amplitude: gain - gains[reference] for amplitude, gain in gains.items() if amplitude != reference}
    if not others:
        raise MeasureError("no run beside the reference")
    for amplitude, change in others.items():
        if not math.isfinite(change):
            raise MeasureError(f"the gain at {amplitude:g} mV is not finite")
    amplitude = max(sorted(others), key=lambda each: abs(others[each]))
    return amplitude, others[amplitude]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.lo_drive", description=__doc__)
    parser.add_argument("--run", action="append", required=True, metavar="MV=FILE",
                        help="LO amplitude in mV (peak differential EMF) and its wrdata table")
    parser.add_argument("--reference", type=float, required=True, help="LO amplitude of the reference gain, mV")
    parser.add_argument("--if", dest="if_name", required=True, help="column of the differential IF voltage")
    parser.add_argument("--rf", dest="rf_name", required=True, help="column of the differential RF voltage at the pins")
    parser.add_argument("--f-if", type=float, required=True, help="IF frequency, Hz")
    parser.add_argument("--f-rf", type=float, required=True, help="RF frequency, Hz")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    arguments = parser.parse_args(argv)

    try:
        gains = {}
        for text in arguments.run:
            amplitude, path = parse_run(text)
            if amplitude in gains:
                raise MeasureError(f"two runs at {amplitude:g} mV")
            table = read_table(path)
            gains[amplitude] = conversion(table, arguments.if_name, arguments.rf_name, arguments.f_if,
                                          arguments.f_rf, arguments.start, arguments.stop)[0]
        amplitude, change = largest_change(gains, arguments.reference)
    except MeasureError as error:
        return fail(parser.prog, error)

    for each in sorted(gains):
        print(f"gain_{each:g}_db = {figure(gains[each])}")
    print(f"# largest change at {amplitude:g} mV, {change:+.3f} dB")
    print(f"gain_change_db = {figure(abs(change))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
