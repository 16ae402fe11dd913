"""Saturation margins of the mixer core's stacked devices, found by the nets on their terminals."""

import argparse
import re
import sys

from measure.core import core_devices, roles
from measure.gain import least as least_of
from measure.ngspice import Runner, deck_body
from measure.waveform import MeasureError, fail, figure

PROBE = re.compile(r"^\s*@(\S+)\[(vds|vdsat)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


def margins(text, grouped, source):
    """{role: least |V_DS| - |V_dsat| of its devices, V} from the printed probes of a run."""
    values = {}
    for line in text.splitlines():
        match = PROBE.match(line)
        if match:
            try:
                values[(match[1].lower(), match[2].lower())] = float(match[3])
            except ValueError:
                raise MeasureError(f"{source}: {line.strip()!r} is not a number") from None
    least = {}
    for role, names in grouped.items():
        for name in names:
            if (name, "vds") not in values or (name, "vdsat") not in values:
                raise MeasureError(f"{source}: no operating point printed for {name}")
            margin = abs(values[(name, "vds")]) - abs(values[(name, "vdsat")])
            least[role] = min(least.get(role, margin), margin)
    return least


def run(deck, instance):
    runner = Runner()
    body = deck_body(deck)
    grouped = roles(core_devices(runner.folder, runner.header, runner.netlist, body, instance))

    probes = "\n".join(f"print @{name}[vds] @{name}[vdsat]" for names in grouped.values() for name in names)
    control = f".control\nset num_threads=1\nop\n{probes}\n.endc"
    text = runner.run(runner.folder, "headroom run", f"{body}\n{control}", {})
    return margins(text, grouped, runner.folder / "run.log"), {role: len(n) for role, n in grouped.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.headroom", description=__doc__)
    parser.add_argument("--deck", required=True, help="deck of the operating point, without a control block")
    parser.add_argument("--instance", default="xcore", help="instance of mixer_core in the deck")
    arguments = parser.parse_args(argv)

    try:
        least, counts = run(arguments.deck, arguments.instance)
        role, value = least_of(least)
    except MeasureError as error:
        return fail(parser.prog, error)
    for each in sorted(least):
        print(f"# {each}: {counts[each]} devices")
        print(f"sat_{each} = {figure(least[each])}")
    print(f"# least margin at {role}")
    print(f"sat_least_mv = {figure(value * 1e3)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
