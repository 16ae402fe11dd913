"""Input-referred noise of the mixer at the pins, from the noise bench's .noise, .op, .ac and .tran files."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure.netlist import devices, nodes
from measure.rawfile import read_raw
from measure.waveform import MeasureError, fail, figure

RAILS = ("vss", "vdd")

# relative slack of the checks on the bench's own files
SUM_TOLERANCE = 1e-4
FREQUENCY_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 2e-3


class Nets(NamedTuple):
    sources: tuple
    folds: tuple
    gates: tuple
    output: tuple


def channel_nets(instance, gates, output):
    """The nets of a mixer_core instance inside the top instance, as devices() names them."""
    return Nets((f"{instance}_dp", f"{instance}_dn"), (f"{instance}_fp", f"{instance}_fn"), gates, output)


# nets of mixer_core that the classification rests on, and its IF
SINGLE = Nets(("dp", "dn"), ("fp", "fn"), ("lp", "ln"), ("ifp", "ifn"))

# the pair's channels in mixer_iq
PAIR = {
    "i": channel_nets("xi", ("lip", "lin"), ("ifip", "ifin")),
    "q": channel_nets("xq", ("lqp", "lqn"), ("ifqp", "ifqn")),
}
PAIR_COUPLINGS = ("xcrf1", "xcrf2")


class Core(NamedTuple):
    ahead: frozenset
    quad: dict


class Lo(NamedTuple):
    amplitude: float
    slope: float
    time: np.ndarray
    difference: np.ndarray
    start: float
    stop: float


class Switch(NamedTuple):
    white: float
    flicker: float
    cap: float
    current: float
    steering: float
    gm: float
    capacitance: float


# reading the noise plots

def contributions(plot, known):
    """{device: (total, flicker)} in V^2/Hz at the output, checked against the plot's own total."""
    parts = {}
    for name, values in plot.vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        rest = name[len("onoise") + 1:]
        device = _owner(rest, known)
        if device is None:
            raise MeasureError(f"{plot.path}: {name} belongs to no device of the netlist")
        suffix = rest[len(device) + 1:]
        parts.setdefault(device, {})[suffix] = _single(plot, name, values)

    found = {}
    for device, components in parts.items():
        for part in ("", "1overf"):
            if part not in components:
                raise MeasureError(f"{plot.path}: {device} has no {'total' if not part else part} vector")
        total = components[""]
        flicker = components["1overf"]
        if total < 0 or flicker < 0 or flicker > total * (1 + SUM_TOLERANCE):
            raise MeasureError(f"{plot.path}: {device} has the total {total:.4g} and flicker {flicker:.4g}")
        found[device] = (total, min(flicker, total))
    if not found:
        raise MeasureError(f"{plot.path}: no device contributions; the .noise needs a summary point")

    expected = plot.value("onoise_spectrum").real
    summed = sum(total for total, _ in found.values())
    if not expected > 0 or abs(summed - expected) > SUM_TOLERANCE * expected:
        raise MeasureError(f"{plot.path}: the devices add up to {summed:.6g} V^2/Hz, the plot's total is "
                           f"{expected:.6g}")
    return found


def _owner(rest, known):
    for length in range(len(rest), 0, -1):
        if (length == len(rest) or rest[length] in "._") and rest[:length] in known:
            return rest[:length]
    return None


def _single(plot, name, values):
    if values.size != 1:
        raise MeasureError(f"{plot.path}: {name} has {values.size} points, not one")
    value = float(values[0].real)
    if not math.isfinite(value):
        raise MeasureError(f"{plot.path}: {name} is {value}")
    return value


def check_frequency(plot, frequency):
    found = plot.value("frequency").real
    if abs(found - frequency) > FREQUENCY_TOLERANCE * frequency:
        raise MeasureError(f"{plot.path}: the analysis ran at {found:.6g} Hz, not {frequency:.6g} Hz")


def gain_squared(plot, frequency):
    check_frequency(plot, frequency)
    output = plot.value("onoise_spectrum").real
    source = plot.value("inoise_spectrum").real
    if not (output > 0 and source > 0):
        raise MeasureError(f"{plot.path}: output {output:.4g} and input {source:.4g} V^2/Hz give no gain")
    return output / source


# the core's devices, by the nets on their terminals

def classify(core, nets=SINGLE):
    """Core(ahead, quad): the quad as {(source net, gate net): [devices]}."""
    channels = {}
    for name, device in core.items():
        if name.split(".", 1)[0] != "m":
            continue
        if len(device.nets) != 4:
            raise MeasureError(f"{name} has {len(device.nets)} terminals, not 4")
        drain, gate, source, _ = device.nets
        channels[name] = (frozenset((drain, source)), gate)

    quad = {}
    for name, (ends, gate) in channels.items():
        if ends & set(nets.sources) and ends & set(nets.folds):
            if gate not in nets.gates:
                raise MeasureError(f"{name} joins a common source to a fold node, but its gate is on {gate}")
            source = next(iter(ends & set(nets.sources)))
            quad.setdefault((source, gate), []).append(name)
    expected = {(source, gate) for source in nets.sources for gate in nets.gates}
    if set(quad) != expected:
        raise MeasureError(f"the quad's devices sit on {sorted(quad)}, not on every pair of "
                           f"{nets.sources} and {nets.gates}")

    # ahead of the quad: every channel reached from the common sources without crossing the quad
    switches = {name for names in quad.values() for name in names}
    ahead, reached, frontier = set(), set(nets.sources), list(nets.sources)
    while frontier:
        net = frontier.pop()
        for name, (ends, _) in channels.items():
            if name in switches or name in ahead or net not in ends:
                continue
            ahead.add(name)
            for other in ends - reached:
                if other not in RAILS:
                    reached.add(other)
                    frontier.append(other)
    if not ahead:
        raise MeasureError(f"no device hangs below the common sources {nets.sources}")
    return Core(frozenset(ahead), quad)


# the quad at its crossing

def _channel_current(plot, name):
    # ngspice gives a reversed device's current with either sign, so the magnitude is taken; the
    # quad's channels always carry current from the fold node to the common source
    return abs(plot.value(f"i(@{name}[id])").real)


def pair_current(op, quad, source_net, gates):
    current = 0.0
    for gate in gates:
        for name in quad[(source_net, gate)]:
            current += _channel_current(op, name)
    if not current > 0:
        raise MeasureError(f"{op.path}: the pair on {source_net} carries {current:.4g} A")
    return current


def transconductance(plus, minus, quad, node_names, source_net, gate):
    step = []
    for op in (plus, minus):
        gate_source = (op.value(f"v({node_names[gate]})").real - op.value(f"v({node_names[source_net]})").real)
        current = sum(_channel_current(op, name) for name in quad[(source_net, gate)])
        step.append((gate_source, current))
    swing = step[0][0] - step[1][0]
    if not abs(swing) > 1e-4:
        raise MeasureError(f"{plus.path}, {minus.path}: the gate-source voltage on {gate} moved by "
                           f"{swing:.3g} V, too little for a transconductance")
    gm = (step[0][1] - step[1][1]) / swing
    if not gm > 0:
        raise MeasureError(f"the devices on {source_net} and {gate} show a transconductance of {gm:.4g} S")
    return gm


def source_capacitance(plot, node_names, frequency, sources):
    """{common source: its capacitance in F}, with 1 A drawn out of DP and 1 A driven into DN."""
    check_frequency(plot, frequency)
    capacitance = {}
    for net, current in zip(sources, (-1.0, 1.0)):
        voltage = plot.value(f"v({node_names[net]})")
        if voltage == 0:
            raise MeasureError(f"{plot.path}: no response at {net}")
        value = (current / voltage).imag / (2 * math.pi * frequency)
        if not value > 0:
            raise MeasureError(f"{plot.path}: {net} shows {value:.4g} F, not a capacitance")
        capacitance[net] = value
    return capacitance


def fold_transimpedance(plot, frequency, output):
    """|V(IFP) - V(IFN)| for 1 A out of one fold node and into the other."""
    check_frequency(plot, frequency)
    value = abs(plot.value(f"v({output[0]})") - plot.value(f"v({output[1]})"))
    if not value > 0:
        raise MeasureError(f"{plot.path}: no IF response to the fold-node current")
    return value


def lo_at_gates(plot, positive, negative, frequency):
    """Lo(peak differential amplitude in V, mean slope at the zero crossings in V/s, the record, and
    the first and last crossing that bound whole periods)."""
    time = plot.vector("time").real
    difference = (plot.vector(f"v({positive})") - plot.vector(f"v({negative})")).real
    if not (np.isfinite(time).all() and np.isfinite(difference).all()):
        raise MeasureError(f"{plot.path}: the LO record holds a value that is not finite")
    if time.size < 3 or (np.diff(time) <= 0).any():
        raise MeasureError(f"{plot.path}: the time axis does not increase")
    period = 1 / frequency
    if time[-1] - time[0] < 2 * period * (1 - PERIOD_TOLERANCE):
        raise MeasureError(f"{plot.path}: the LO record spans {(time[-1] - time[0]) / period:.2f} periods, "
                           "at least 2 are needed")

    # slope from a cubic through the samples within a 25th of a period of each crossing, which a
    # sine does not bias as a straight line would
    crossings = []
    change = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    half = period / 25
    for index in change:
        step = time[index + 1] - time[index]
        at = time[index] - difference[index] * step / (difference[index + 1] - difference[index])
        near = np.abs(time - at) <= half
        if at - half < time[0] or at + half > time[-1] or np.count_nonzero(near) < 8:
            continue
        slope = np.polyfit((time[near] - at) / half, difference[near], 3)[2] / half
        crossings.append((at, slope))
    if len(crossings) < 4:
        raise MeasureError(f"{plot.path}: {len(crossings)} whole zero crossings of the LO, at least 4 are needed")

    times = np.array([at for at, _ in crossings])
    slopes = np.array([slope for _, slope in crossings])
    if (np.signbit(slopes[1:]) == np.signbit(slopes[:-1])).any():
        raise MeasureError(f"{plot.path}: the LO crossings do not alternate in direction")
    spacing = times[2:] - times[:-2]
    if (np.abs(spacing - period) > PERIOD_TOLERANCE * period).any():
        raise MeasureError(f"{plot.path}: the LO at the gates repeats every {np.mean(spacing):.5g} s, "
                           f"not every {period:.5g} s")
    amplitude = (difference.max() - difference.min()) / 2
    periods = (len(times) - 1) // 2
    return Lo(amplitude, float(np.mean(np.abs(slopes))), time, difference, times[0], times[2 * periods])


def steering(sweep, quad, node_names, source_net, gates, lo):
    """The pair's differential transconductance averaged over whole periods of the LO at the gates.

    The sweep holds the balanced quad with the gate difference stepped over the LO swing, so the
    pair's output (one gate's devices less the other's) and its slope are known at every LO level.
    """
    swing = (sweep.vector(f"v({node_names[gates[0]]})") - sweep.vector(f"v({node_names[gates[1]]})")).real
    if swing.size < 5 or (np.diff(swing) <= 0).any():
        raise MeasureError(f"{sweep.path}: the LO difference does not rise through the sweep")
    if swing[0] > lo.difference.min() or swing[-1] < lo.difference.max():
        raise MeasureError(f"{sweep.path}: the sweep covers {swing[0]:.3g} to {swing[-1]:.3g} V, the LO at the "
                           f"gates {lo.difference.min():.3g} to {lo.difference.max():.3g} V")
    output = np.zeros(swing.size)
    for gate, sign in zip(gates, (1, -1)):
        for name in quad[(source_net, gate)]:
            current = np.abs(sweep.vector(f"i(@{name}[id])").real)
            if not np.isfinite(current).all():
                raise MeasureError(f"{sweep.path}: {name} has a current that is not finite")
            output += sign * current
    slope = np.gradient(output, swing)

    inside = (lo.time > lo.start) & (lo.time < lo.stop)
    time = np.concatenate(([lo.start], lo.time[inside], [lo.stop]))
    level = np.interp(time, lo.time, lo.difference)
    return float(np.trapezoid(np.interp(level, swing, slope), time) / (lo.stop - lo.start))


def switching(folder, core_name, f_lo, copy_name, noise_balanced, groups, fold_ratio, nets=SINGLE, channel=""):
    """Switch(white, flicker, cap, ...) with the three terms in V^2/Hz at the IF output.

    The terms follow Darabi and Abidi, "Noise in RF-CMOS Mixers: A Simple Physical Model". The
    balanced quad's noise reaches the IF through the fold nodes as they are loaded at the crossing,
    so fold_ratio, the held over the balanced transimpedance squared, puts it on the held core's
    scale, where the gain that refers it to the pins was taken.
    """
    node_names = nodes(folder, core_name)
    op = read_raw(_raw(folder, "op_balanced", channel))
    plus = read_raw(_raw(folder, "op_plus", channel))
    minus = read_raw(_raw(folder, "op_minus", channel))
    levels = [op.value(f"v({node_names[gate]})").real for gate in nets.gates]
    if abs(levels[0] - levels[1]) > 1e-6:
        raise MeasureError(f"{op.path}: the LO gates differ by {levels[0] - levels[1]:.3g} V, "
                           "so the quad is not balanced")

    capacitance = source_capacitance(read_raw(_raw(folder, "source_admittance", channel)), node_names, f_lo,
                                     nets.sources)
    copy_nodes = nodes(folder, copy_name)
    lo = lo_at_gates(read_raw(folder / "lo_gates.raw"), copy_nodes[nets.gates[0]], copy_nodes[nets.gates[1]], f_lo)
    sweep = read_raw(_raw(folder, "quad_sweep", channel))

    white = flicker = cap = 0.0
    currents, steerings, gms = [], [], []
    for source in nets.sources:
        current = pair_current(op, groups.quad, source, nets.gates)

        # For a short crossing this is 4 I f_LO over the slope, the pair current over the LO slope
        # at each of two crossings a period; the sweep also counts the time spent near them.
        average = steering(sweep, groups.quad, node_names, source, nets.gates, lo)

        # The common source steps by the gate noise at each crossing. We take all of that charge as
        # passing through the device that turns on, which bounds the term from above.
        charge = 2 * f_lo * capacitance[source]
        # drain noise over g_m for the white part, and gate-referred flicker
        thermal_sum = flicker_sum = 0.0
        for gate in nets.gates:
            gm = transconductance(plus, minus, groups.quad, node_names, source, gate)
            gms.append(gm)
            for name in groups.quad[(source, gate)]:
                total, own_flicker = noise_balanced[name]
                thermal_sum += (total - own_flicker) / gm
                flicker_sum += own_flicker / gm**2
        # White noise with S_id in proportion to g_m averages to <G> S_id / g_m per device. Slow gate
        # noise moves both crossings of the pair the same way and adds <G> v_n to the output.
        white += fold_ratio * average * thermal_sum
        flicker += fold_ratio * average**2 * flicker_sum
        cap += fold_ratio * ((average + charge)**2 - average**2) * flicker_sum
        currents.append(current)
        steerings.append(average)
    return (Switch(white, flicker, cap, float(np.mean(currents)), float(np.mean(steerings)), float(np.mean(gms)),
                   float(np.mean(list(capacitance.values())))), lo)


# the estimate

def estimate(folder, core_name="xcore", coupling_names=("xcrf",), copy_name="xcopy",
             f_if=10e6, f_rf=1.8e9, f_lo=1.79e9, nets=SINGLE, channel=""):
    """{figure name: value} of every printed part, in nV/rtHz at the pins unless named otherwise.

    A channel of the pair reads the files that the bench wrote for it (noise_held_i.raw for "i"),
    and shares the couplings' and the LO's files with the other channel.
    """
    folder = Path(folder)
    everything = devices(folder)
    core = devices(folder, core_name)
    coupling = {}
    for name in coupling_names:
        coupling.update(devices(folder, name))
    groups = classify(core, nets)

    held = read_raw(_raw(folder, "noise_held", channel))
    balanced = read_raw(_raw(folder, "noise_balanced", channel))
    pins = read_raw(folder / "noise_coupling.raw")
    held_gain = gain_squared(held, f_if)
    coupling_gain = gain_squared(pins, f_rf)
    check_frequency(balanced, f_if)
    held_parts = contributions(held, everything)
    balanced_parts = contributions(balanced, everything)
    coupling_parts = contributions(pins, everything)

    # the held quad's own noise is left to the switching terms
    switch_devices = {name for names in groups.quad.values() for name in names}
    ahead = sum(total - flicker for name, (total, flicker) in held_parts.items() if name in groups.ahead)
    after = sum(total for name, (total, _) in held_parts.items()
                if name not in groups.ahead and name not in switch_devices)
    own = sum(total for name, (total, _) in coupling_parts.items() if name in coupling)
    if not own > 0:
        raise MeasureError(f"{pins.path}: the coupling {', '.join(coupling_names)} adds no noise")

    to_pins = 1 / (held_gain * coupling_gain)
    bracket = {"ahead": ahead * to_pins, "after": after * to_pins, "coupling": own / coupling_gain}
    static = sum(bracket.values())

    fold_held = fold_transimpedance(read_raw(_raw(folder, "fold_held", channel)), f_if, nets.output)
    fold_balanced = fold_transimpedance(read_raw(_raw(folder, "fold_balanced", channel)), f_if, nets.output)
    fold_ratio = (fold_held / fold_balanced)**2
    switch, lo = switching(folder, core_name, f_lo, copy_name, balanced_parts, groups, fold_ratio, nets, channel)
    conversion = (math.pi / 2)**2 * to_pins
    switched = {"white": switch.white * conversion, "flicker": switch.flicker * conversion,
                "cap": switch.cap * conversion}

    # S_in = (pi/2)^2 (S_ahead + S_after + S_coupling) + S_white + S_flicker + S_cap, V^2/Hz at the pins
    total = (math.pi / 2)**2 * static + sum(switched.values())

    # all-at-10-MHz estimate times pi/2 plus 3 dB, as the first cut printed it
    old = (held.value("inoise_spectrum").real / coupling_gain + pins.value("inoise_spectrum").real)
    old_nv = 1e9 * math.sqrt(old) * math.pi / 2 * 10**(3 / 20)

    figures = {
        "noise_ahead_nv": _nv(bracket["ahead"]),
        "noise_after_nv": _nv(bracket["after"]),
        "noise_coupling_nv": _nv(bracket["coupling"]),
        "noise_static_nv": _nv(static),
        "switch_white_nv": _nv(switched["white"]),
        "switch_flicker_nv": _nv(switched["flicker"]),
        "switch_cap_nv": _nv(switched["cap"]),
        "noise_switch_nv": _nv(sum(switched.values())),
        "input_nv": _nv(total),
        "input_old_nv": old_nv,
        "coupling_loss_db": -10 * math.log10(coupling_gain),
        "fold_balanced_db": -10 * math.log10(fold_ratio),
        "lo_gate_mv": 1e3 * lo.amplitude,
        "lo_slope_mv_ps": 1e-9 * lo.slope,
        "quad_pair_ma": 1e3 * switch.current,
        "quad_steering_ms": 1e3 * switch.steering,
        "quad_gm_ms": 1e3 * switch.gm,
        "quad_source_ff": 1e15 * switch.capacitance,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    return figures


def _raw(folder, name, channel):
    return folder / (f"{name}_{channel}.raw" if channel else f"{name}.raw")


# units that end the printed names, the longest first
UNITS = ("_mv_ps", "_nv", "_db", "_mv", "_ma", "_ms", "_ff")


def tagged(name, channel):
    """name with the channel's letter before its unit: input_nv becomes input_i_nv."""
    unit = next((unit for unit in UNITS if name.endswith(unit)), None)
    if unit is None:
        raise MeasureError(f"{name} ends in no known unit")
    return f"{name[:-len(unit)]}_{channel}{unit}"


def _nv(density):
    if not density >= 0:
        raise MeasureError(f"a noise density of {density:.4g} V^2/Hz")
    return 1e9 * math.sqrt(density)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.noise", description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="run folder of the noise bench")
    parser.add_argument("--core", default="xcore",
                        help="instance of mixer_core (mixer_iq with --pair) with the quad held and balanced")
    parser.add_argument("--coupling", action="append",
                        help="instance of the RF coupling, once for each (default xcrf, or xcrf1 and xcrf2 "
                             "with --pair)")
    parser.add_argument("--copy", default="xcopy",
                        help="instance of mixer_core (mixer_iq with --pair) behind the LO coupling")
    parser.add_argument("--f-if", type=float, default=10e6, help="IF, Hz")
    parser.add_argument("--f-rf", type=float, default=1.8e9, help="RF, Hz")
    parser.add_argument("--f-lo", type=float, default=1.79e9, help="LO, Hz")
    parser.add_argument("--pair", action="store_true",
                        help="the quadrature pair's bench: mixer_iq with channels i and q, each figure "
                             "printed with its channel's letter")
    arguments = parser.parse_args(argv)
    couplings = tuple(arguments.coupling or (PAIR_COUPLINGS if arguments.pair else ("xcrf",)))

    try:
        if arguments.pair:
            found = {}
            for channel, nets in PAIR.items():
                parts = estimate(arguments.folder, arguments.core, couplings, arguments.copy,
                                 arguments.f_if, arguments.f_rf, arguments.f_lo, nets, channel)
                found.update({tagged(name, channel): value for name, value in parts.items()})
        else:
            found = estimate(arguments.folder, arguments.core, couplings, arguments.copy,
                             arguments.f_if, arguments.f_rf, arguments.f_lo)
    except MeasureError as error:
        return fail(parser.prog, error)
    for name, value in found.items():
        print(f"{name} = {figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
