"""Input 1 dB compression of the behaviour model and of the transistors at the run's corner, one search each."""

import argparse
import math
import sys
from pathlib import Path

from measure import compression
from measure.model import characterisation_arguments, characterised, conversion_run, model_params
from measure.ngspice import deck_body
from measure.waveform import MeasureError, fail, figure


def error_db(model, transistors):
    """|20 log10(model / transistors)| of two compression points."""
    if not (model > 0 and transistors > 0):
        raise MeasureError(f"compression points of {model:.4g} and {transistors:.4g} V are not both positive")
    return abs(20 * math.log10(model / transistors))


class ModelGain:
    """Conversion gain of the model at one RF EMF, with the pin-to-EMF ratio of each run."""

    def __init__(self, bench, deck):
        self.bench = bench
        self.body = deck_body(deck)
        self.pins = {}

    def __call__(self, amplitude):
        name = f"model_a{round(amplitude * 1e6)}"
        gain, if_peak, rf_peak = conversion_run(self.bench, name, self.body,
                                                {**model_params(self.bench.parameters), "amp": amplitude})
        self.pins[amplitude] = rf_peak / amplitude
        print(f"# model, amp {amplitude * 1e3:.4f} mV: rf {rf_peak * 1e3:.4f} mV, if {if_peak * 1e3:.4f} mV, "
              f"gain {gain:.4f} dB", flush=True)
        return gain


def at_pins(search, pins):
    """The search's answer as the amplitude at the pins, through the run nearest it."""
    return search.p1db * pins[search.nearest()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.model_compression", description=__doc__)
    characterisation_arguments(parser)
    parser.add_argument("--deck", default="benches/compression.sp", help="the transistors' compression deck")
    parser.add_argument("--small", type=float, default=5e-3, help="amplitude of both small-signal runs, V")
    parser.add_argument("--start", type=float, default=50e-3, help="first amplitude of the model's step-up, V")
    parser.add_argument("--factor", type=float, default=1.5, help="the model's step-up factor")
    parser.add_argument("--seed-factor", type=float, default=1.25,
                        help="the transistors' step-up starts this factor below the model's answer and steps by it")
    parser.add_argument("--tolerance", type=float, default=0.5e-3, help="search tolerance, V")
    parser.add_argument("--budget", type=int, default=9, help="most model runs, the small-signal run included")
    parser.add_argument("--transistor-budget", type=int, default=7,
                        help="most transistor runs, the small-signal run included")
    arguments = parser.parse_args(argv)

    try:
        bench = characterised(arguments)

        gain = ModelGain(bench, Path(arguments.decks) / "model_conv.sp")
        model = compression.find_p1db(gain, arguments.small, arguments.start, arguments.factor,
                                      arguments.tolerance, arguments.budget)

        # The transistors' search starts just below the model's answer, which saves step-up runs;
        # its answer is still bracketed and refined by its own runs.
        transistors = compression.Bench(argparse.Namespace(deck=Path(arguments.deck), file="if.dat", if_name="ifd",
                                                           rf_name="rfd", f_if=10e6, f_rf=1.8e9))
        start = max(model.p1db / arguments.seed_factor, 1.5 * arguments.small)
        search = compression.find_p1db(transistors.gain, arguments.small, start, arguments.seed_factor,
                                       arguments.tolerance, arguments.transistor_budget)
        model_pins, transistor_pins = at_pins(model, gain.pins), at_pins(search, transistors.pins)
        error = error_db(model_pins, transistor_pins)
    except MeasureError as error:
        return fail(parser.prog, error)

    print(f"p1db_model_mv = {figure(model_pins * 1e3)}")
    print(f"p1db_transistors_mv = {figure(transistor_pins * 1e3)}")
    print(f"p1db_error_db = {figure(error)}")
    print(f"g0_model_db = {figure(model.g0_db)}")
    print(f"g0_transistors_db = {figure(search.g0_db)}")
    print(f"cascode_min_ua = {figure(transistors.cascode[search.nearest()] * 1e6)}")
    print(f"runs_model = {model.count}")
    print(f"runs_transistors = {search.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
