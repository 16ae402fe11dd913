"""Third-order intercept from two two-tone runs, one at twice the other's amplitude."""

import argparse
import math
import sys
from pathlib import Path

from measure.waveform import MeasureError, fail, figure, read_table, tone, whole_periods, window


def products(table, start, stop, rf_tones, if_tones, third_tones):
    """(pin amplitude per tone, IF fundamental, mean third-order product) over the window, peak volts."""
    span = stop - start
    for frequency in (*rf_tones, *if_tones, *third_tones):
        whole_periods(span, 1 / frequency, 1e-6 * span, f"tone at {frequency:g} Hz")
    ifd = window(table, table.column("ifd"), start, stop)
    rfd = window(table, table.column("rfd"), start, stop)
    pins = sum(abs(tone(*rfd, frequency)) for frequency in rf_tones) / len(rf_tones)
    wanted = sum(abs(tone(*ifd, frequency)) for frequency in if_tones) / len(if_tones)
    third = sum(abs(tone(*ifd, frequency)) for frequency in third_tones) / len(third_tones)
    if not (pins > 0 and wanted > 0 and third > 0):
        raise MeasureError(f"{table.path}: a tone or product is missing")
    return pins, wanted, third


def intercept(low, high):
    """(slope of the third-order products, IIP3 at the pins from the low run) of two (pins, wanted, third) runs."""
    (low_pins, low_wanted, low_third), (high_pins, high_wanted, high_third) = low, high
    if not high_pins > low_pins:
        raise MeasureError(f"the second run's {high_pins * 1e3:.4g} mV at the pins is not above the first's "
                           f"{low_pins * 1e3:.4g} mV")
    slope = math.log(high_third / low_third) / math.log(high_pins / low_pins)
    return slope, low_pins * math.sqrt(low_wanted / low_third)


def report(slope, iip3):
    """Print the products' slope, then the IIP3 in mV where the slope is that of third order."""
    print(f"im3_slope = {figure(slope)}", flush=True)
    if not 2.5 <= slope <= 3.5:
        raise MeasureError(f"the third-order products grow as amplitude^{slope:.3g}, "
                           "so the tones are not in the third-order range")
    print(f"iip3_mv = {figure(iip3 * 1e3)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.two_tone", description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder holding two_tone_low.dat and two_tone_high.dat")
    parser.add_argument("--start", type=float, default=20e-9, help="window start, s")
    parser.add_argument("--stop", type=float, default=1020e-9, help="window stop, s")
    parser.add_argument("--rf", type=float, nargs=2, default=[1.8e9, 1.801e9], help="RF tones, Hz")
    parser.add_argument("--lo", type=float, default=1.79e9, help="LO, Hz")
    arguments = parser.parse_args(argv)

    low_rf, high_rf = sorted(arguments.rf)
    if_tones = (low_rf - arguments.lo, high_rf - arguments.lo)
    third_tones = (2 * if_tones[0] - if_tones[1], 2 * if_tones[1] - if_tones[0])
    try:
        if not min(third_tones) > 0:
            raise MeasureError(f"the tones {arguments.rf} Hz and the LO {arguments.lo:g} Hz put a product below zero")
        runs = [products(read_table(arguments.folder / name), arguments.start, arguments.stop,
                         (low_rf, high_rf), if_tones, third_tones)
                for name in ("two_tone_low.dat", "two_tone_high.dat")]
        slope, iip3 = intercept(*runs)
    except MeasureError as error:
        return fail(parser.prog, error)

    for name, (pins, wanted, third) in zip(("low", "high"), runs):
        print(f"pins_{name}_mv = {figure(pins * 1e3)}")
        print(f"wanted_{name}_mv = {figure(wanted * 1e3)}")
        print(f"third_{name}_uv = {figure(third * 1e6)}")
    try:
        report(slope, iip3)
    except MeasureError as error:
        return fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
