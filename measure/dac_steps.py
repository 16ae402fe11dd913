"""Step linearity of the trim DAC from its output current at every code."""

import argparse
import sys

import numpy as np

from measure.waveform import MeasureError, fail, figure, read_table

CODES = 64


def steps(current, direction):
    """LSB from the end points, DNL of every step in LSB (the step into code k at index k - 1),
    the code of the largest, and the count of steps against the direction."""
    current = np.asarray(current, dtype=float)
    if current.shape != (CODES,):
        raise MeasureError(f"{current.size} codes, not {CODES}")
    sign = -1.0 if direction == "decreasing" else 1.0
    lsb = (current[-1] - current[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasureError("the end points are equal, so the LSB is zero")

    # Steps are read in the expected direction against the end points' LSB, so a DAC whose
    # sign is swapped shows every step as non-monotonic and a DNL of about 2.
    step = sign * np.diff(current)
    dnl = step / abs(lsb) - 1
    worst = int(np.argmax(np.abs(dnl)))
    return {"lsb": abs(lsb), "dnl": dnl, "code": worst + 1, "nonmonotonic": int(np.sum(step <= 0))}


def read_codes(path, column):
    table = read_table(path, scale="v-sweep")
    codes = table.time
    if len(codes) != CODES:
        raise MeasureError(f"{path}: {len(codes)} codes, not {CODES}")
    if not np.allclose(codes, np.arange(CODES), atol=1e-6):
        raise MeasureError(f"{path}: the sweep is not the codes 0 to {CODES - 1}")
    return table.column(column)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.dac_steps", description=__doc__)
    parser.add_argument("file", help="wrdata table of a DC sweep over the codes")
    parser.add_argument("--column", required=True, help="differential output current, A")
    parser.add_argument("--direction", required=True, choices=["decreasing", "increasing"],
                        help="the way the current must move as the code rises")
    arguments = parser.parse_args(argv)

    try:
        result = steps(read_codes(arguments.file, arguments.column), arguments.direction)
    except MeasureError as error:
        return fail(parser.prog, error)

    worst = result["code"] - 1
    print(f"lsb_ua = {figure(result['lsb'] * 1e6)}")
    print(f"dnl_lsb = {figure(abs(result['dnl'][worst]))}")
    print(f"dnl_signed_lsb = {figure(result['dnl'][worst])}")
    print(f"dnl_code = {result['code']}")
    print(f"nonmonotonic_steps = {result['nonmonotonic']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
