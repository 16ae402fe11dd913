"""Gain, phase and image rejection of the quadrature pair."""

import argparse
import math
import re
import sys

import numpy as np

from measure.waveform import MeasureError, fail, figure, read_table, tone, whole_periods, window

CAP_DB = 100.0
CAPPED = ("irr_db", "irr_measured_db", "irr_formula_db")
CAP_NOTE = (f"An image rejection above {CAP_DB:g} dB, as from an exact pair whose rejection is infinite, "
            f"prints as {CAP_DB:g} dB with a note on stderr. One below -{CAP_DB:g} dB prints as -{CAP_DB:g} dB.")

CONV_TEXT = ("Both channels' gains, their imbalance, the phase of the Q channel's IF less the I channel's "
             "and its distance from 90 degrees, and the image rejection from those, over one window of one run. "
             "The distance is wrapped, so the phase error lies between 0 and 180 degrees. " + CAP_NOTE)
IMAGE_TEXT = ("Image rejection measured from a run at the wanted RF and one at the image, with the Q channel "
              "shifted by 90 degrees and added to the I channel, beside the formula's value from the wanted run's "
              "gain and phase. " + CAP_NOTE)


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def phasor(table, name, frequency, start, stop, what):
    """Complex peak amplitude of one tone of a column over a window of whole periods, in volts."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"the {what} frequency must be positive and finite, not {frequency!r}")
    span = stop - start
    whole_periods(span, 1 / frequency, 1e-6 * span, f"{what} at {frequency:g} Hz")
    time, values = window(table, table.column(name), start, stop)
    value = tone(time, values, frequency)

    # A column without the tone still projects a small residue of rounding and of its other tones, so a tone
    # must exceed a millionth of the column's largest value in the window.
    largest = float(np.max(np.abs(values)))
    if not (math.isfinite(abs(value)) and abs(value) > 1e-6 * largest):
        raise MeasureError(f"{table.path}: no {what} tone at {frequency:g} Hz in {name!r} "
                           f"({abs(value):.3g} V against {largest:.3g} V in the window)")
    return value


def pair(table, i_name, q_name, rf_name, f_if, f_rf, start, stop):
    """(I phasor, Q phasor, RF peak) of one run, in volts."""
    i_tone = phasor(table, i_name, f_if, start, stop, "I channel IF")
    q_tone = phasor(table, q_name, f_if, start, stop, "Q channel IF")
    rf_peak = abs(phasor(table, rf_name, f_rf, start, stop, "RF"))
    return i_tone, q_tone, rf_peak


def wrap(degrees):
    """An angle moved into (-180, 180]."""
    return degrees - 360 * math.ceil((degrees - 180) / 360)


def clamp(decibels):
    return min(max(decibels, -CAP_DB), CAP_DB)


def rejection_db(ratio, error):
    """Image rejection in dB from the ratio of the IF amplitudes and the phase error in radians.

    The formula's numerator and denominator are written as (1 + e)^2 - 4 e sin^2(phi/2) and
    (1 - e)^2 + 4 e sin^2(phi/2), which cancel no digits for a nearly exact pair.
    """
    if not (math.isfinite(ratio) and ratio > 0 and math.isfinite(error)):
        raise MeasureError(f"the amplitude ratio {ratio!r} and phase error {error!r} give no image rejection")
    spread = 4 * ratio * math.sin(error / 2) ** 2
    above = (1 + ratio) ** 2 - spread
    below = (1 - ratio) ** 2 + spread
    if below <= 0:
        return CAP_DB
    if above <= 0:
        return -CAP_DB
    return clamp(10 * math.log10(above / below))


def balance(i_tone, q_tone, rf_peak):
    """The pair's figures from the two IF phasors and the RF peak, as (name, value) in print order."""
    gain_i = 20 * math.log10(abs(i_tone) / rf_peak)
    gain_q = 20 * math.log10(abs(q_tone) / rf_peak)

    # With the Q LO lagging and the RF above the LO, the Q channel's IF leads by 90 degrees.
    quadrature = wrap(math.degrees(np.angle(q_tone * np.conj(i_tone))))
    error = abs(wrap(quadrature - 90))

    return [("gain_i_db", gain_i),
            ("gain_q_db", gain_q),
            ("gain_imbalance_db", abs(gain_i - gain_q)),
            ("quadrature_deg", quadrature),
            ("phase_error_deg", error),
            ("irr_db", rejection_db(abs(q_tone) / abs(i_tone), math.radians(error)))]


def combined(i_tone, q_tone):
    """Magnitude of the I channel plus the Q channel delayed by 90 degrees, which keeps the upper sideband.

    A single tone delayed by a quarter of its period has its phasor turned by -90 degrees, so the
    shift of the Q channel is a product with -j. The upper sideband's Q leads by 90 degrees and adds
    to I, and the image's Q lags by 90 degrees and cancels it.
    """
    return abs(i_tone - 1j * q_tone)


def image(wanted, unwanted, f_if, f_wanted, f_image, start, stop, names):
    """Measured and formula rejection from a run at the wanted RF and one at the image.

    The formula takes its phase error from the wanted run alone. An LO phase error turns the Q channel's
    IF one way in the wanted run and the other way in the image run, while a phase error after the mixer
    turns it the same way in both, so the two agree exactly only when the error lies wholly in one place.
    """
    if not abs((f_wanted - f_image) - 2 * f_if) <= 1e-6 * f_wanted:
        raise MeasureError(f"the wanted {f_wanted:g} Hz less the image {f_image:g} Hz is not twice the IF "
                           f"{f_if:g} Hz, so the image does not lie below an LO under the wanted RF")
    wanted_run = pair(wanted, *names, f_if, f_wanted, start, stop)
    image_run = pair(unwanted, *names, f_if, f_image, start, stop)

    wanted_level = combined(*wanted_run[:2]) / wanted_run[2]
    image_level = combined(*image_run[:2]) / image_run[2]
    if image_level == 0:
        measured = CAP_DB
    elif wanted_level == 0:
        measured = -CAP_DB
    else:
        measured = clamp(20 * math.log10(wanted_level / image_level))
    formula = dict(balance(*wanted_run))["irr_db"]
    return [("irr_measured_db", measured),
            ("irr_formula_db", formula),
            ("irr_formula_error_db", abs(measured - formula))]


def report(program, results):
    for name, value in results:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    for name, value in results:
        if name.endswith(CAPPED) and abs(value) >= CAP_DB:
            print(f"{program}: note: {name} is at the {CAP_DB:g} dB cap", file=sys.stderr)
        print(f"{name} = {figure(value)}")


def columns(command):
    command.add_argument("--i", dest="i_name", required=True, help="column of the I channel's differential IF")
    command.add_argument("--q", dest="q_name", required=True, help="column of the Q channel's differential IF")
    command.add_argument("--rf", dest="rf_name", required=True,
                         help="column of the differential RF voltage at the pins")
    command.add_argument("--f-if", type=finite, required=True, help="IF frequency, Hz")


def span(command):
    command.add_argument("--start", type=finite, required=True, help="window start, s")
    command.add_argument("--stop", type=finite, required=True, help="window stop, s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.iq", description=__doc__, epilog=CAP_NOTE)
    commands = parser.add_subparsers(dest="command", required=True)

    conv = commands.add_parser("conv", description=CONV_TEXT, help="gain, phase and image rejection from one run")
    conv.add_argument("file", help="wrdata table")
    columns(conv)
    conv.add_argument("--f-rf", type=finite, required=True, help="RF frequency, Hz")
    span(conv)
    conv.add_argument("--prefix", help="the figures print as PREFIX_gain_i_db and so on")

    rejection = commands.add_parser("image", description=IMAGE_TEXT,
                                    help="image rejection from a wanted and an image run")
    rejection.add_argument("--wanted", required=True, help="wrdata table of the run at the wanted RF")
    rejection.add_argument("--image", required=True, help="wrdata table of the run at the image")
    columns(rejection)
    rejection.add_argument("--f-wanted", type=finite, required=True, help="wanted RF frequency, above the LO, Hz")
    rejection.add_argument("--f-image", type=finite, required=True, help="image frequency, below the LO, Hz")
    span(rejection)
    rejection.add_argument("--prefix", help="the figures print as PREFIX_irr_measured_db and so on")
    arguments = parser.parse_args(argv)

    prefix = getattr(arguments, "prefix", None)
    if prefix is not None and not re.fullmatch(r"[A-Za-z_]\w*", prefix):
        parser.error(f"--prefix {prefix!r} is not a name")

    names = (arguments.i_name, arguments.q_name, arguments.rf_name)
    try:
        if arguments.command == "conv":
            results = balance(*pair(read_table(arguments.file), *names, arguments.f_if, arguments.f_rf,
                                    arguments.start, arguments.stop))
        else:
            results = image(read_table(arguments.wanted), read_table(arguments.image), arguments.f_if,
                            arguments.f_wanted, arguments.f_image, arguments.start, arguments.stop, names)
        if prefix:
            results = [(f"{prefix}_{name}", value) for name, value in results]
        report(parser.prog, results)
    except MeasureError as error:
        return fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
