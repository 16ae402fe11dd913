"""Runs a deck with its input common mode at the IF level of the mixer chain's operating point."""

import argparse
import sys

from measure.ngspice import Runner, deck_body
from measure.waveform import MeasureError, fail, figure, printed_value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.if_level", description=__doc__)
    parser.add_argument("--level", required=True, help="deck that prints if_level = volts")
    parser.add_argument("--deck", required=True, help="deck that reads the level as a .param")
    parser.add_argument("--param", default="vcm", help="name of that .param")
    parser.add_argument("--figure", action="append", required=True, help="figure of the deck to pass on")
    arguments = parser.parse_args(argv)

    try:
        runner = Runner()
        level_body = deck_body(arguments.level)
        body = deck_body(arguments.deck)

        folder = runner.folder_for("level")
        text = runner.run(folder, "IF level", level_body, {})
        level = printed_value(text, folder / "run.log", "if_level")
        print(f"if_level_v = {figure(level)}", flush=True)

        folder = runner.folder_for("deck")
        text = runner.run(folder, f"at the IF level, {arguments.param} {level:.9g} V", body, {arguments.param: level})
        values = {name: printed_value(text, folder / "run.log", name) for name in arguments.figure}
    except MeasureError as error:
        return fail(parser.prog, error)

    for name, value in values.items():
        print(f"{name} = {figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
