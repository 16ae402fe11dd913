"""Largest gate-source, gate-drain and drain-source voltage of the mixer core's devices over LO cycles."""

import argparse
import math
import sys

import numpy as np

from measure.core import ROLES, core_devices
from measure.netlist import nodes
from measure.ngspice import Runner, deck_body
from measure.waveform import MeasureError, fail, figure, read_table

KINDS = ("vgs", "vgd", "vds")


def mosfets(found):
    """The MOSFETs of a devices() listing: {name: (drain, gate, source) nets}."""
    chosen = {name: device.nets[:3] for name, device in found.items()
              if name.startswith("m.") and len(device.nets) == 4}
    if not chosen:
        raise MeasureError("no MOSFET in the core")
    return chosen


def extremes(table, terminals, node_names):
    """{device: {kind: largest magnitude over the table, V}} from the node columns of a wrdata table."""
    columns = {}

    def voltage(net):
        node = node_names.get(net)
        if node is None:
            raise MeasureError(f"net {net} has no node name")
        if node == "0":
            return np.zeros(table.time.size)
        if node not in columns:
            columns[node] = table.column(f"v({node})")
        return columns[node]

    found = {}
    gates = set()
    for name, (drain, gate, source) in terminals.items():
        gates.add(gate)
        values = {"vgs": voltage(gate) - voltage(source), "vgd": voltage(gate) - voltage(drain),
                  "vds": voltage(drain) - voltage(source)}
        found[name] = {kind: float(np.max(np.abs(values[kind]))) for kind in KINDS}
    highest = max(float(np.max(voltage(gate))) for gate in gates)
    return found, highest


def worst(found, kind):
    """(device, value) with the largest value of one kind."""
    if not found:
        raise MeasureError("no devices to pick from")
    for name, values in found.items():
        if not math.isfinite(values[kind]):
            raise MeasureError(f"{name} has {kind} = {values[kind]}")
    name = max(sorted(found), key=lambda each: found[each][kind])
    return name, found[name][kind]


def role(terminals, name):
    drain, gate, source = terminals[name]
    if drain == source:
        return "dummy"
    if gate in ("ifp", "ifn"):
        return "load"
    return ROLES.get(gate, "other")


def run(deck, instance, f_lo, settle, periods):
    runner = Runner()
    body = deck_body(deck)
    terminals = mosfets(core_devices(runner.folder, runner.header, runner.netlist, body, instance))
    node_names = nodes(runner.folder, instance)
    probed = sorted({node_names[net] for nets in terminals.values() for net in nets} - {"0"})

    # the bias starts from its operating point, so a few LO periods settle the quad's common sources
    period = 1 / f_lo
    start = settle * period
    stop = (settle + periods) * period
    saves = " ".join(f"v({node})" for node in probed)
    control = (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
               f"save {saves}\ntran 1p {stop:.6g} {start:.6g} 1p\n"
               f"wrdata terminals.dat {saves}\n.endc")
    folder = runner.folder_for("transient")
    runner.run(folder, "device voltages", f"{body}\n{control}", {})
    table = read_table(folder / "terminals.dat")
    if table.time[-1] - table.time[0] < periods * period * (1 - 1e-3):
        raise MeasureError(f"{folder / 'terminals.dat'}: the record is shorter than {periods} LO periods")
    found, highest = extremes(table, terminals, node_names)
    return terminals, found, highest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.device_voltage", description=__doc__)
    parser.add_argument("--deck", required=True, help="deck of the chain, without a control block")
    parser.add_argument("--instance", default="xcore", help="instance of mixer_core in the deck")
    parser.add_argument("--f-lo", type=float, default=1.79e9, help="LO frequency, Hz")
    parser.add_argument("--settle", type=int, default=8, help="LO periods before the record")
    parser.add_argument("--periods", type=int, default=4, help="LO periods recorded")
    arguments = parser.parse_args(argv)

    try:
        terminals, found, highest = run(arguments.deck, arguments.instance, arguments.f_lo,
                                        arguments.settle, arguments.periods)
        picks = {kind: worst(found, kind) for kind in KINDS}
    except MeasureError as error:
        return fail(parser.prog, error)

    # The extraction draws some fingers with drain and source swapped, so a group's largest |V_GS|
    # and |V_GD| come out alike.
    groups = {}
    for name in found:
        groups.setdefault(role(terminals, name), []).append(name)
    for group in sorted(groups):
        largest = {kind: max(found[name][kind] for name in groups[group]) for kind in KINDS}
        print(f"# {group}, {len(groups[group])} devices: |V_GS| {largest['vgs']:.3f} V, "
              f"|V_GD| {largest['vgd']:.3f} V, |V_DS| {largest['vds']:.3f} V")
    for kind, (name, value) in picks.items():
        print(f"# largest |{kind}| at {name} ({role(terminals, name)})")
        print(f"{kind}_max_v = {figure(value)}")
    print(f"# highest gate {highest:.3f} V")
    print(f"largest_v = {figure(max(value for _, value in picks.values()))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
