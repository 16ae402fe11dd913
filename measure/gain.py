"""Conversion gain from one IF and one RF tone, and the least-margin pick."""

import argparse
import math
import sys

from measure.waveform import MeasureError, fail, figure, read_table, tone, whole_periods, window


def amplitude(table, values, frequency, start, stop, what):
    if not frequency > 0:
        raise MeasureError(f"the {what} frequency must be positive, not {frequency!r}")
    whole_periods(stop - start, 1 / frequency, 1e-6 * (stop - start), f"{what} at {frequency:g} Hz")
    peak = abs(tone(*window(table, values, start, stop), frequency))
    if not peak > 0:
        raise MeasureError(f"{table.path}: no {what} tone at {frequency:g} Hz")
    return peak


def conversion(table, if_name, rf_name, f_if, f_rf, start, stop):
    """(gain in dB, IF peak, RF peak) over the window, amplitudes in volts."""
    if_values = table.column(if_name)
    rf_values = table.column(rf_name)
    if_peak = amplitude(table, if_values, f_if, start, stop, "IF")
    rf_peak = amplitude(table, rf_values, f_rf, start, stop, "RF")
    return 20 * math.log10(if_peak / rf_peak), if_peak, rf_peak


def least(margins):
    """The (name, value) of the smallest margin."""
    if not margins:
        raise MeasureError("no margins to pick from")
    for name, value in margins.items():
        if not math.isfinite(value):
            raise MeasureError(f"margin {name} is {value}")
    name = min(margins, key=lambda each: (margins[each], each))
    return name, margins[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.gain", description=__doc__)
    parser.add_argument("file", help="wrdata table")
    parser.add_argument("--if", dest="if_name", required=True, help="column of the differential IF voltage")
    parser.add_argument("--rf", dest="rf_name", required=True, help="column of the differential RF voltage at the pins")
    parser.add_argument("--f-if", type=float, required=True, help="IF frequency, Hz")
    parser.add_argument("--f-rf", type=float, required=True, help="RF frequency, Hz")
    parser.add_argument("--start", type=float, required=True, help="window start, s")
    parser.add_argument("--stop", type=float, required=True, help="window stop, s")
    parser.add_argument("--prefix", default="gain", help="the gain prints as PREFIX_db")
    arguments = parser.parse_args(argv)

    try:
        table = read_table(arguments.file)
        gain, if_peak, rf_peak = conversion(table, arguments.if_name, arguments.rf_name, arguments.f_if,
                                            arguments.f_rf, arguments.start, arguments.stop)
    except MeasureError as error:
        return fail(parser.prog, error)

    print(f"{arguments.prefix}_db = {figure(gain)}")
    print(f"if_mv = {figure(if_peak * 1e3)}")
    print(f"rf_mv = {figure(rf_peak * 1e3)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
