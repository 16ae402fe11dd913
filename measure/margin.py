"""Least saturation margin among the devices that a log prints."""

import argparse
import sys

from measure.gain import least
from measure.waveform import MeasureError, fail, figure, printed, read_text


def margins(text, source, prefix):
    """{device: least margin in volts} from the lines 'PREFIXdevice = number'."""
    found = {}
    for name, value in printed(text, source, lambda each: each.startswith(prefix)):
        device = name[len(prefix):]
        if not device:
            raise MeasureError(f"{source}: {name} names no device")
        found[device] = min(value, found.get(device, value))
    if not found:
        raise MeasureError(f"{source}: no line '{prefix}DEVICE = number'")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.margin", description=__doc__)
    parser.add_argument("log", help="ngspice log")
    parser.add_argument("--prefix", default="sat_", help="name prefix of the margins, printed in volts")
    arguments = parser.parse_args(argv)

    try:
        device, value = least(margins(read_text(arguments.log), arguments.log, arguments.prefix))
    except MeasureError as error:
        return fail(parser.prog, error)

    print(f"{arguments.prefix}least_mv = {figure(value * 1e3)}")
    print(f"# least margin at {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
