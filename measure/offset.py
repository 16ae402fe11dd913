"""IF DC offset over whole LO periods, and the trim code read from the DAC bits."""

import argparse
import os
import re
import sys

import numpy as np

from measure.waveform import MeasureError, fail, figure, mean, read_table, whole_periods, window


def offset(table, name, start, stop, period):
    """Mean of a column in volts, over a window of whole periods."""
    if not period > 0:
        raise MeasureError(f"the period must be positive, not {period!r}")
    whole_periods(stop - start, period, 1e-3 * period, "LO")
    return mean(*window(table, table.column(name), start, stop))


def trim_code(table, names, at, vdd):
    """The code whose bit k is the column names[k] at time at."""
    time = table.time
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{table.path}: data cover {float(time[0]):.9g} to {float(time[-1]):.9g} s, "
                           f"not {at:.9g} s")
    if not vdd > 0:
        raise MeasureError(f"the supply must be positive, not {vdd!r}")

    code = 0
    for bit, name in enumerate(names):
        level = float(np.interp(at, time, table.column(name)))
        if level > 0.8 * vdd:
            code |= 1 << bit
        elif not level < 0.2 * vdd:
            raise MeasureError(f"{table.path}: bit {bit} ({name}) is unresolved at {at!r} s: "
                               f"{level:.4g} V with a {vdd:g} V supply")
    return code


def split_names(text):
    # Split on commas outside parentheses, since v(a,b) is one name.
    names = [name.strip() for name in re.split(r",(?![^()]*\))", text)]
    if not all(names):
        raise MeasureError(f"empty name in the bit list {text!r}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.offset", description=__doc__)
    parser.add_argument("file", help="wrdata table")
    parser.add_argument("--col", help="column of the differential IF voltage")
    parser.add_argument("--start", type=float, help="window start, s")
    parser.add_argument("--stop", type=float, help="window stop, s")
    parser.add_argument("--period", type=float, help="LO period, s")
    parser.add_argument("--name", default="offset", help="the offset prints as NAME_mv and NAME_signed_mv")
    parser.add_argument("--reference", help="a second table over the same window: print the step from it to "
                                            "the first, divided by --span, as NAME_mv")
    parser.add_argument("--span", type=int, help="codes between the two tables, with --reference")
    parser.add_argument("--code", help="bit columns, bit 0 first, comma separated")
    parser.add_argument("--at", type=float, help="time at which the bits are read, s")
    parser.add_argument("--code-name", default="trim_code", help="the code prints as CODE_NAME")
    parser.add_argument("--vdd", type=float, help="supply, V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    if (arguments.col is None) == (arguments.code is None):
        parser.error("give either --col or --code")
    needed = ("start", "stop", "period") if arguments.col is not None else ("at",)
    for option in needed:
        if getattr(arguments, option) is None:
            parser.error(f"--{option} is needed")
    if (arguments.reference is None) != (arguments.span is None) or (arguments.reference and arguments.col is None):
        parser.error("--reference and --span go together, with --col")
    if arguments.span is not None and arguments.span < 1:
        parser.error("--span must be at least one code")

    try:
        table = read_table(arguments.file)
        if arguments.reference is not None:
            value = offset(table, arguments.col, arguments.start, arguments.stop, arguments.period)
            base = offset(read_table(arguments.reference), arguments.col, arguments.start, arguments.stop,
                          arguments.period)
            print(f"{arguments.name}_mv = {figure((value - base) / arguments.span * 1e3)}")
        elif arguments.col is not None:
            value = offset(table, arguments.col, arguments.start, arguments.stop, arguments.period)
            print(f"{arguments.name}_mv = {figure(abs(value) * 1e3)}")
            print(f"{arguments.name}_signed_mv = {figure(value * 1e3)}")
        else:
            vdd = arguments.vdd if arguments.vdd is not None else supply()
            print(f"{arguments.code_name} = {trim_code(table, split_names(arguments.code), arguments.at, vdd)}")
    except MeasureError as error:
        return fail(parser.prog, error)
    return 0


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no --vdd given and SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {text!r}, not a number") from None


if __name__ == "__main__":
    sys.exit(main())
