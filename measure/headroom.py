"""Saturation margins of the mixer core's stacked devices, found by the nets on their terminals."""

import argparse
import re
import sys

from measure.core import core_devices, roles
from measure.gain import least as least_of
from measure.ngspice import Runner, deck_body
from measure.waveform import MeasureError, fail, figure

PROBE = re.compile(r"^\s*@(\S+)\[(vds|vdsat|id|gm|gds|vgs|vth)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)

# devices of each role in the schematic, for the per-device figures of the readout
DEVICES = {"rf": 2, "tail": 1, "tail_cascode": 1, "quad": 4, "pmos_source": 2, "pmos_cascode": 2, "load": 2}


def probe_values(text, source):
    """{(device, quantity): value} of the printed operating-point probes of a run."""
    values = {}
    for line in text.splitlines():
        match = PROBE.match(line)
        if match:
            try:
                values[(match[1].lower(), match[2].lower())] = float(match[3])
            except ValueError:
                raise MeasureError(f"{source}: {line.strip()!r} is not a number") from None
    return values


def margins(text, grouped, source):
    """{role: least |V_DS| - |V_dsat| of its devices, V} from the printed probes of a run."""
    values = probe_values(text, source)
    least = {}
    for role, names in grouped.items():
        for name in names:
            if (name, "vds") not in values or (name, "vdsat") not in values:
                raise MeasureError(f"{source}: no operating point printed for {name}")
            margin = abs(values[(name, "vds")]) - abs(values[(name, "vdsat")])
            least[role] = min(least.get(role, margin), margin)
    return least


def loads(found):
    """Fingers of the diode loads: gate at IFP or IFN and tied to one end, either way round."""
    found_loads = []
    for name, device in found.items():
        if not name.startswith("m.") or len(device.nets) != 4:
            continue
        drain, gate, source, _ = device.nets
        if gate in ("ifp", "ifn") and gate in (drain, source) and drain != source:
            found_loads.append(name)
    return sorted(found_loads)


def overdrive_of(values, name):
    """|V_GS| - |V_T| of one finger, from the end that acts as its source.

    The extraction draws some fingers with drain and source swapped, and ngspice then gives V_GS
    to the terminal that acts as the drain. V_T has the sign of the device's type.
    """
    vgs, vds, vth = values[(name, "vgs")], values.get((name, "vds"), 0.0), values[(name, "vth")]
    if vds * vth < 0:
        vgs -= vds
    return abs(vgs) - abs(vth)


def operating_points(text, grouped, source):
    """{role: (drain current, g_m, g_ds, mean V_GS - V_T, mean V_dsat) of one device of the role}.

    Current, g_m and g_ds are summed over the role's fingers and shared among its devices, so a pair's
    figure is that of one side. Magnitudes, so PMOS and NMOS read alike.
    """
    values = probe_values(text, source)
    table = {}
    for role, names in grouped.items():
        needed = [(name, kind) for name in names for kind in ("id", "gm", "gds", "vgs", "vth", "vdsat")]
        missing = [name for name, kind in needed if (name, kind) not in values]
        if missing:
            raise MeasureError(f"{source}: no operating point printed for {missing[0]}")
        current = sum(abs(values[(name, "id")]) for name in names)
        gm = sum(abs(values[(name, "gm")]) for name in names)
        gds = sum(abs(values[(name, "gds")]) for name in names)
        overdrive = sum(overdrive_of(values, name) for name in names) / len(names)
        vdsat = sum(abs(values[(name, "vdsat")]) for name in names) / len(names)
        share = DEVICES.get(role, 1)
        table[role] = (current / share, gm / share, gds / share, overdrive, vdsat)
    return table


def run(deck, instance):
    runner = Runner()
    body = deck_body(deck)
    found = core_devices(runner.folder, runner.header, runner.netlist, body, instance)
    grouped = roles(found)
    readout = {**grouped, "load": loads(found)}
    if not readout["load"]:
        raise MeasureError("no diode-load finger found on ifp or ifn")

    probes = "\n".join(f"print @{name}[vds] @{name}[vdsat] @{name}[id] @{name}[gm] @{name}[gds] "
                       f"@{name}[vgs] @{name}[vth]"
                       for names in readout.values() for name in names)
    control = f".control\nset num_threads=1\nop\n{probes}\n.endc"
    text = runner.run(runner.folder, "headroom run", f"{body}\n{control}", {})
    log = runner.folder / "run.log"
    return (margins(text, grouped, log), {role: len(n) for role, n in grouped.items()},
            operating_points(text, readout, log))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.headroom", description=__doc__)
    parser.add_argument("--deck", required=True, help="deck of the operating point, without a control block")
    parser.add_argument("--instance", default="xcore", help="instance of mixer_core in the deck")
    arguments = parser.parse_args(argv)

    try:
        least, counts, points = run(arguments.deck, arguments.instance)
        role, value = least_of(least)
    except MeasureError as error:
        return fail(parser.prog, error)
    for each, (current, gm, gds, overdrive, vdsat) in sorted(points.items()):
        print(f"# operating point, one {each} device: {current * 1e3:.3f} mA, g_m {gm * 1e3:.2f} mS, "
              f"g_ds {gds * 1e3:.3f} mS, g_m/I_D {gm / current:.1f} /V, V_GS - V_T {overdrive * 1e3:.0f} mV, "
              f"V_dsat {vdsat * 1e3:.0f} mV")
    for each in sorted(least):
        print(f"# {each}: {counts[each]} devices")
        print(f"sat_{each} = {figure(least[each])}")
    print(f"# least margin at {role}")
    print(f"sat_least_mv = {figure(value * 1e3)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
