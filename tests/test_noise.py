"""Tests of the noise estimate on bench files written with known parts."""

import math
import shutil

import numpy as np
import pytest

from conftest import ROOT, figures, run_module
from measure.netlist import devices
from measure.noise import PAIR, classify, lo_at_gates, tagged
from measure.rawfile import read_raw
from measure.waveform import MeasureError

CASES = ROOT / "tests" / "cases"
F_IF, F_RF, F_LO = 10e6, 1.8e9, 1.79e9

# fingers of each core device in the flat case, and how a device's values are shared among them
FINGERS = {
    "xmp": ["x4", "x16"], "xmn": ["x9", "x22"], "xmc": ["x8", "x19"], "xmt": ["x1"],
    "xm1": ["x2", "x10", "x20"], "xm2": ["x0", "x11", "x18"], "xm3": ["x5", "x15", "x23"],
    "xm4": ["x7", "x14", "x25"], "xmsp": ["x6", "x24"], "xmsn": ["x13", "x26"], "xmcp": ["x3"],
    "xmcn": ["x21"], "xmlp": ["x17"], "xmln": ["x12"],
}
SHARES = {1: (1.0,), 2: (0.7, 0.3), 3: (0.5, 0.3, 0.2)}

# (total, flicker) in V^2/Hz at the IF with the quad held
HELD = {
    "xmp": (5e-17, 3e-17), "xmn": (4e-17, 1e-17), "xmc": (2e-18, 0.0), "xmt": (1e-17, 1e-17),
    "xm1": (1e-17, 5e-18), "xm2": (2e-17, 5e-18), "xm3": (3e-17, 1e-17), "xm4": (4e-17, 1e-17),
    "xmsp": (2e-17, 5e-18), "xmsn": (1.5e-17, 5e-18), "xmcp": (1e-19, 0.0), "xmcn": (2e-19, 0.0),
    "xmlp": (1.2e-17, 1e-18), "xmln": (1.1e-17, 2e-18),
}
OUTSIDE = 1e-19
HELD_GAIN = 80.0
COUPLING_GAIN = 0.25
COUPLING_OWN = {"r.xcrf.xrp.rbody": 3e-21, "r.xcrf.xrp.rhead": 1e-21, "r.xcrf.xrn.rbody": 2e-21,
                "r.xcrf.xrn.rhead": 0.5e-21}
COUPLING_OTHER = 5e-22
FOLD_HELD = 1000 + 500j
FOLD_BALANCED = 500

# the quad at its crossing: the pairs first, then each device
PAIRS = {"dp": {"current": 1e-3, "charge": 1e-3, "level": 0.70},
         "dn": {"current": 2e-3, "charge": 2e-3, "level": 0.68}}
QUAD = {"xm1": ("dp", "lp"), "xm2": ("dp", "ln"), "xm3": ("dn", "lp"), "xm4": ("dn", "ln")}
SHARE = {"xm1": 0.5, "xm2": 0.5, "xm3": 0.6, "xm4": 0.4}
GM = {"xm1": 10e-3, "xm2": 20e-3, "xm3": 5e-3, "xm4": 40e-3}
BALANCED = {"xm1": (2.3e-16, 2e-16), "xm2": (1.2e-16, 1e-16), "xm3": (3.4e-16, 3e-16),
            "xm4": (0.6e-16, 0.5e-16)}
LO_AMPLITUDE = 0.3
GATE_LEVEL = 1.5
STEP = 2.5e-3
SWEEP = np.linspace(-0.45, 0.45, 181)
SPREAD = 0.05


def swapped(swap, pairs=PAIRS):
    """The tables with the two pairs' values exchanged, so that a mix-up of pairs shows."""
    if not swap:
        return pairs, SHARE, GM, BALANCED
    other = {"xm1": "xm3", "xm2": "xm4", "xm3": "xm1", "xm4": "xm2"}
    pairs = {"dp": pairs["dn"], "dn": pairs["dp"]}
    return (pairs, {name: SHARE[other[name]] for name in SHARE}, {name: GM[other[name]] for name in GM},
            {name: BALANCED[other[name]] for name in BALANCED})


def expected(swap, case="noise_schematic", pairs=PAIRS):
    pairs, _, gm, balanced = swapped(swap, pairs)
    pins = 1 / (HELD_GAIN * COUPLING_GAIN)
    conversion = (math.pi / 2)**2 * pins
    fold = abs(FOLD_HELD / FOLD_BALANCED)**2

    ahead = sum(HELD[name][0] - HELD[name][1] for name in ("xmp", "xmn", "xmc", "xmt")) * pins
    after_core = sum(HELD[name][0] for name in ("xmsp", "xmsn", "xmcp", "xmcn", "xmlp", "xmln"))
    after = (after_core + OUTSIDE * outside_count(case)) * pins
    coupling = sum(COUPLING_OWN.values()) / COUPLING_GAIN
    static = ahead + after + coupling

    # the pair's output is I tanh(v / SPREAD); a triangle LO spends equal time at every level, so
    # the steering transconductance averages to I tanh(A / SPREAD) / A
    white = flicker = cap = 0.0
    for source, pair in pairs.items():
        steering = pair["current"] * math.tanh(LO_AMPLITUDE / SPREAD) / LO_AMPLITUDE
        devices_here = [name for name in QUAD if QUAD[name][0] == source]
        thermal = sum((balanced[name][0] - balanced[name][1]) / gm[name] for name in devices_here)
        gate = sum(balanced[name][1] / gm[name]**2 for name in devices_here)
        white += steering * thermal
        flicker += steering**2 * gate
        cap += ((steering + pair["charge"])**2 - steering**2) * gate
    white, flicker, cap = (fold * conversion * value for value in (white, flicker, cap))

    held_total = sum(total for total, _ in HELD.values()) + OUTSIDE * outside_count(case)
    coupling_total = sum(COUPLING_OWN.values()) + COUPLING_OTHER * coupling_other_count(case)
    old = held_total / HELD_GAIN / COUPLING_GAIN + coupling_total / COUPLING_GAIN

    def nv(value):
        return 1e9 * math.sqrt(value)
    return {
        "noise_ahead_nv": nv(ahead), "noise_after_nv": nv(after), "noise_coupling_nv": nv(coupling),
        "noise_static_nv": nv(static), "switch_white_nv": nv(white), "switch_flicker_nv": nv(flicker),
        "switch_cap_nv": nv(cap), "noise_switch_nv": nv(white + flicker + cap),
        "input_nv": nv((math.pi / 2)**2 * static + white + flicker + cap),
        "input_old_nv": nv(old) * math.pi / 2 * 10**(3 / 20),
        "coupling_loss_db": -10 * math.log10(COUPLING_GAIN),
        "fold_balanced_db": -10 * math.log10(fold),
        "quad_pair_ma": 1.5, "quad_gm_ms": 18.75,
        "quad_steering_ms": 1e3 * 1.5e-3 * math.tanh(LO_AMPLITUDE / SPREAD) / LO_AMPLITUDE,
    }


def test_expected_parts_by_hand():
    # a hand check of the table above, so that expected() can't drift with the code
    parts = expected(False)
    assert parts["noise_ahead_nv"] == pytest.approx(1e9 * math.sqrt(5.2e-17 / 20))
    # dp: (1e-3 / 0.3) * (3e-17 / 10e-3 + 2e-17 / 20e-3) = 1.3333e-17
    # dn: (2e-3 / 0.3) * (4e-17 / 5e-3 + 1e-17 / 40e-3) = 5.5e-17; times 5 for the fold, over 20 to the pins
    white = (1e-3 / 0.3 * 4e-15 + 2e-3 / 0.3 * 8.25e-15) * 5 * (math.pi / 2)**2 / 20 * math.tanh(6)
    assert parts["switch_white_nv"] == pytest.approx(1e9 * math.sqrt(white))


# writing the bench's files

def write_raw(path, vectors, complex_values=False):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test bench", "Date: none", "Plotname: written by the test",
             f"Flags: {'complex' if complex_values else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = vectors[name][point]
            text = f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"
            lines.append((f" {point}\t" if index == 0 else "\t") + text)
    path.write_text("\n".join(lines) + "\n")


def outside_count(case):
    found = devices(CASES / case)
    return len([name for name in found if _noisy(name) and not name.startswith(("m.xcore.", "r.xcore."))])


def coupling_other_count(case):
    found = devices(CASES / case)
    return len([name for name in found
                if _noisy(name) and name not in COUPLING_OWN and not name.startswith("m.xcore.")])


def _noisy(name):
    return name[0] in "mr"


def core_keys(folder, flat):
    """{device: [(ngspice name, share)]} of the core's fourteen devices."""
    found = devices(folder, "xcore")
    keys = {}
    for device in HELD:
        if flat:
            names = [next(name for name in found if name.startswith(f"m.xcore.{finger}.")) for finger in FINGERS[device]]
        else:
            names = [next(name for name in found if f".{device}." in name)]
        keys[device] = list(zip(names, SHARES[len(names)]))
    return keys


def noise_plot(path, found, values, gain, frequency, other):
    vectors = {"frequency": [frequency], "i(@c.xcore.cwdp[i])": [0.0]}
    total_sum = 0.0
    for name in found:
        if not _noisy(name):
            continue
        total, flicker = values.get(name, (other, 0.0))
        total_sum += total
        if name.startswith("m."):
            vectors[f"onoise.{name}"] = [total]
            vectors[f"onoise.{name}.1overf"] = [flicker]
            vectors[f"onoise.{name}.id"] = [total - flicker]
        else:
            vectors[f"onoise_{name}"] = [total]
            vectors[f"onoise_{name}_1overf"] = [flicker]
            vectors[f"onoise_{name}_thermal"] = [total - flicker]
    vectors["onoise_spectrum"] = [total_sum]
    vectors["inoise_spectrum"] = [total_sum / gain]
    write_raw(path, vectors)


def op_plot(path, core, keys, share, gm, pairs, step):
    gates = {"lp": GATE_LEVEL + step, "ln": GATE_LEVEL - step}
    vectors = {"v(lp)": [gates["lp"]], "v(ln)": [gates["ln"]],
               "v(xcore.dp)": [pairs["dp"]["level"] + abs(step) * 0.04],
               "v(xcore.dn)": [pairs["dn"]["level"] + abs(step) * 0.04]}
    for name in core:
        if name.startswith("m."):
            vectors[f"i(@{name}[id])"] = [1e-6]
    for device, (source, gate) in QUAD.items():
        moved = gates[gate] - GATE_LEVEL - abs(step) * 0.04
        current = pairs[source]["current"] * share[device] + gm[device] * moved
        for name, part in keys[device]:
            # a finger listed with its drain on the common source reads negative
            sign = -1 if core[name].nets[0] == source else 1
            vectors[f"i(@{name}[id])"] = [sign * part * current]
    write_raw(path, vectors)


def sweep_plot(path, core, keys, pairs):
    vectors = {"v(lp)": GATE_LEVEL + SWEEP / 2, "v(ln)": GATE_LEVEL - SWEEP / 2}
    for name in core:
        if name.startswith("m."):
            vectors[f"i(@{name}[id])"] = np.full(SWEEP.size, 1e-6)
    for device, (source, gate) in QUAD.items():
        side = 1 if gate == "lp" else -1
        current = pairs[source]["current"] * (1 + side * np.tanh(SWEEP / SPREAD)) / 2
        for name, part in keys[device]:
            sign = -1 if core[name].nets[0] == source else 1
            vectors[f"i(@{name}[id])"] = sign * part * current
    write_raw(path, vectors)


def build(tmp_path, case="noise_schematic", swap=False):
    shutil.copy(CASES / "noise_kit.spice", tmp_path / "noise_kit.spice")
    folder = tmp_path / "run"
    shutil.copytree(CASES / case, folder)
    found = devices(folder)
    keys = core_keys(folder, case == "noise_flat")
    pairs, share, gm, balanced = swapped(swap)

    def spread(table):
        return {name: (part * total, part * flicker) for device, (total, flicker) in table.items()
                for name, part in keys[device]}
    held = spread(HELD)
    held.update({name: (0.0, 0.0) for name in found if name.startswith("m.xcore.") and name not in held})
    noise_plot(folder / "noise_held.raw", found, held, HELD_GAIN, F_IF, OUTSIDE)
    noise_plot(folder / "noise_balanced.raw", found, spread(balanced), 1e-12, F_IF, 1e-19)
    coupling = {name: (0.0, 0.0) for name in found if name.startswith("m.xcore.")}
    coupling.update({name: (value, 0.0) for name, value in COUPLING_OWN.items()})
    noise_plot(folder / "noise_coupling.raw", found, coupling, COUPLING_GAIN, F_RF, COUPLING_OTHER)

    core = devices(folder, "xcore")
    op_plot(folder / "op_balanced.raw", core, keys, share, gm, pairs, 0.0)
    op_plot(folder / "op_plus.raw", core, keys, share, gm, pairs, STEP)
    op_plot(folder / "op_minus.raw", core, keys, share, gm, pairs, -STEP)
    sweep_plot(folder / "quad_sweep.raw", core, keys, pairs)

    admittance = {}
    for source, sign in (("dp", -1), ("dn", 1)):
        capacitance = pairs[source]["charge"] / (2 * F_LO)
        admittance[f"v(xcore.{source})"] = [sign / (0.02 + 2j * math.pi * F_LO * capacitance)]
    write_raw(folder / "source_admittance.raw", {"frequency": [F_LO + 0j], **admittance}, complex_values=True)
    for name, value in (("fold_held.raw", FOLD_HELD), ("fold_balanced.raw", FOLD_BALANCED)):
        write_raw(folder / name, {"frequency": [F_IF + 0j], "v(ifp)": [value / 2 + 0j], "v(ifn)": [-value / 2 + 0j]},
                  complex_values=True)

    time = np.arange(4.47e-9, 6.7e-9, 1e-12)
    triangle = LO_AMPLITUDE * 2 / math.pi * np.arcsin(np.sin(2 * math.pi * F_LO * time))
    write_raw(folder / "lo_gates.raw", {"time": time, "v(lp2)": 1.4 + triangle / 2, "v(ln2)": 1.4 - triangle / 2})
    return folder


def estimate_cli(folder):
    return run_module("measure.noise", folder)


@pytest.mark.parametrize("case", ["noise_schematic", "noise_flat"])
@pytest.mark.parametrize("swap", [False, True])
def test_known_parts(tmp_path, case, swap):
    done = estimate_cli(build(tmp_path, case, swap))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for name, value in expected(swap, case).items():
        assert found[name] == pytest.approx(value, rel=1e-5), name
    assert found["lo_gate_mv"] == pytest.approx(300, rel=5e-3)
    assert found["lo_slope_mv_ps"] == pytest.approx(4 * LO_AMPLITUDE * F_LO * 1e-9, rel=1e-6)
    assert found["quad_source_ff"] == pytest.approx(1e15 * 1.5e-3 / (2 * F_LO), rel=1e-6)


def test_pair_mix_up_would_show():
    # one pair's current with the other pair's devices must move every switching part
    right = expected(False)
    crossed = {"dp": dict(PAIRS["dp"], current=PAIRS["dn"]["current"]),
               "dn": dict(PAIRS["dn"], current=PAIRS["dp"]["current"])}
    wrong = expected(False, pairs=crossed)
    for name in ("switch_white_nv", "switch_flicker_nv", "switch_cap_nv"):
        assert abs(wrong[name] / right[name] - 1) > 0.05, name


# the LO reader on a sine

def lo_plot(tmp_path, amplitude, frequency, periods=4.0, step=1e-12):
    time = np.arange(0, periods / frequency, step)
    wave = amplitude * np.sin(2 * math.pi * frequency * time + 0.3)
    path = tmp_path / "lo.raw"
    write_raw(path, {"time": time, "v(a)": 1.2 + wave / 2, "v(b)": 1.2 - wave / 2})
    return read_raw(path)


def test_lo_sine_amplitude_and_slope(tmp_path):
    lo = lo_at_gates(lo_plot(tmp_path, 0.35, F_LO), "a", "b", F_LO)
    assert lo.amplitude == pytest.approx(0.35, rel=1e-4)
    assert lo.slope == pytest.approx(2 * math.pi * F_LO * 0.35, rel=1e-3)
    assert (lo.stop - lo.start) * F_LO == pytest.approx(3, rel=1e-6)


@pytest.mark.parametrize("claimed, periods, message", [
    (1.8e9, 4.0, "repeats every"),
    (F_LO, 1.2, "at least 2"),
])
def test_lo_reader_refuses(tmp_path, claimed, periods, message):
    with pytest.raises(MeasureError, match=message):
        lo_at_gates(lo_plot(tmp_path, 0.35, F_LO, periods), "a", "b", claimed)


# inputs that must void the figure

FILES = ["noise_held.raw", "noise_balanced.raw", "noise_coupling.raw", "op_balanced.raw", "op_plus.raw",
         "op_minus.raw", "quad_sweep.raw", "source_admittance.raw", "fold_held.raw", "fold_balanced.raw", "lo_gates.raw",
         "run.sp", "cells.spice"]


def assert_void(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr, done.stderr


@pytest.mark.parametrize("name", FILES)
def test_missing_file_voids(tmp_path, name):
    folder = build(tmp_path)
    (folder / name).unlink()
    done = estimate_cli(folder)
    assert done.returncode != 0
    assert done.stdout == ""


def replace(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


def set_value(path, name, text):
    """Write text as the one value of a vector, in place of the number there."""
    head, values = path.read_text().split("Values:\n", 1)
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[1].splitlines()]
    lines = values.splitlines()
    index = names.index(name)
    lines[index] = lines[index].split("\t")[0] + "\t" + text
    path.write_text(head + "Values:\n" + "\n".join(lines) + "\n")


def test_nan_device_part_voids(tmp_path):
    folder = build(tmp_path)
    set_value(folder / "noise_held.raw", "onoise.m.xcore.xgm.xmp.msky130_fd_pr__nfet_01v8.1overf", "nan")
    assert_void(estimate_cli(folder), "is nan")


def test_garbled_number_voids(tmp_path):
    folder = build(tmp_path)
    set_value(folder / "op_plus.raw", "v(xcore.dp)", "7.001e-0x")
    assert_void(estimate_cli(folder), "not a number")


def test_truncated_file_voids(tmp_path):
    folder = build(tmp_path)
    path = folder / "noise_balanced.raw"
    path.write_text(path.read_text().rsplit("\n", 3)[0] + "\n")
    assert_void(estimate_cli(folder), "truncated")


def test_missing_flicker_part_voids(tmp_path):
    folder = build(tmp_path)
    path = folder / "noise_held.raw"
    replace(path, "\tonoise.m.xcore.xgm.xmp.msky130_fd_pr__nfet_01v8.1overf\t",
            "\tonoise.m.xcore.xgm.xmp.msky130_fd_pr__nfet_01v8.flicker\t")
    assert_void(estimate_cli(folder), "has no 1overf vector")


def test_unknown_device_voids(tmp_path):
    folder = build(tmp_path)
    replace(folder / "noise_coupling.raw", "\tonoise_rif\t", "\tonoise_rfoo\t")
    assert_void(estimate_cli(folder), "belongs to no device")


def test_parts_that_miss_the_total_void(tmp_path):
    folder = build(tmp_path)
    set_value(folder / "noise_held.raw", "onoise_spectrum", "9.0e-15")
    assert_void(estimate_cli(folder), "add up to")


def test_wrong_frequency_voids(tmp_path):
    folder = build(tmp_path)
    replace(folder / "noise_coupling.raw", "1.800000000000000e+09", "1.790000000000000e+09")
    assert_void(estimate_cli(folder), "not 1.8e+09 Hz")


def test_unbalanced_quad_voids(tmp_path):
    folder = build(tmp_path)
    set_value(folder / "op_balanced.raw", "v(lp)", "1.5001")
    assert_void(estimate_cli(folder), "not balanced")


def test_source_current_of_the_wrong_sense_voids(tmp_path):
    folder = build(tmp_path)
    path = folder / "source_admittance.raw"
    value = -read_raw(path).value("v(xcore.dp)")
    set_value(path, "v(xcore.dp)", f"{value.real:.15e},{value.imag:.15e}")
    assert_void(estimate_cli(folder), "not a capacitance")


def test_sweep_short_of_the_lo_voids(tmp_path):
    folder = build(tmp_path)
    plot = read_raw(folder / "quad_sweep.raw")
    inside = np.abs(SWEEP) <= 0.25
    write_raw(folder / "quad_sweep.raw", {name: values[inside] for name, values in plot.vectors.items()})
    assert_void(estimate_cli(folder), "the sweep covers")


def test_quad_group_missing_voids(tmp_path):
    folder = build(tmp_path, "noise_flat")
    text = (folder / "run.sp").read_text()
    for finger in ("X7 ", "X14 ", "X25 "):
        line = next(line for line in text.splitlines() if line.startswith(finger))
        text = text.replace(line + "\n", "")
    (folder / "run.sp").write_text(text)
    assert_void(estimate_cli(folder), "quad's devices sit on")


# the quadrature pair: mixer_iq's two cores on one RF gate pair, read with --pair

PAIR_CASES = ["noise_iq_schematic", "noise_iq_flat"]

# each channel's instance in mixer_iq, its LO gates and its IF
PAIR_NETS = {"i": ("xi", "lip", "lin", "ifip", "ifin"), "q": ("xq", "lqp", "lqn", "ifqp", "ifqn")}

# fingers of each core device in the flat case, and the dummy on each tail
PAIR_FINGERS = {
    "xi": {"xmp": ["x1", "x30"], "xmn": ["x5", "x22"], "xmc": ["x9", "x41"], "xmt": ["x14"],
           "xm1": ["x3", "x17", "x35"], "xm2": ["x7", "x26"], "xm3": ["x11", "x38"], "xm4": ["x19", "x44"],
           "xmsp": ["x24"], "xmsn": ["x28"], "xmcp": ["x32"], "xmcn": ["x13"], "xmlp": ["x46"], "xmln": ["x50"]},
    "xq": {"xmp": ["x2", "x31"], "xmn": ["x6", "x21"], "xmc": ["x10", "x42"], "xmt": ["x15"],
           "xm1": ["x4", "x18", "x36"], "xm2": ["x8", "x27"], "xm3": ["x12", "x37"], "xm4": ["x20", "x43"],
           "xmsp": ["x23"], "xmsn": ["x29"], "xmcp": ["x33"], "xmcn": ["x16"], "xmlp": ["x45"], "xmln": ["x49"]},
}
PAIR_DUMMIES = {"xi": ["x52"], "xq": ["x53"]}
AHEAD = ("xmp", "xmn", "xmc", "xmt")
AFTER = ("xmsp", "xmsn", "xmcp", "xmcn", "xmlp", "xmln")

PAIR_COUPLING_OWN = {f"r.{coupling}.{side}.{part}": scale * value
                     for coupling, scale in (("xcrf1", 1.0), ("xcrf2", 1.2))
                     for (side, part), value in (((("xrp", "rbody")), 3e-21), (("xrp", "rhead"), 1e-21),
                                                 (("xrn", "rbody"), 2e-21), (("xrn", "rhead"), 0.5e-21))}


def pair_tables(channel):
    """One channel's values. Q's are scaled quantity by quantity, so that reading a part from the
    wrong channel moves the figures."""
    if channel == "i":
        return {"held": HELD, "gain": HELD_GAIN, "pairs": PAIRS, "share": SHARE, "gm": GM, "balanced": BALANCED,
                "fold_held": FOLD_HELD, "fold_balanced": FOLD_BALANCED, "lo": LO_AMPLITUDE}
    return {"held": {name: (1.7 * total, 1.7 * flicker) for name, (total, flicker) in HELD.items()},
            "gain": 0.6 * HELD_GAIN,
            "pairs": {source: dict(pair, current=1.3 * pair["current"], charge=1.1 * pair["charge"])
                      for source, pair in PAIRS.items()},
            "share": SHARE, "gm": {name: 0.8 * value for name, value in GM.items()},
            "balanced": {name: (1.5 * total, 1.5 * flicker) for name, (total, flicker) in BALANCED.items()},
            "fold_held": 1.2 * FOLD_HELD, "fold_balanced": FOLD_BALANCED, "lo": 0.26}


def pair_keys(folder, case, instance):
    """{device: [(ngspice name, share)]} of one channel's fourteen devices, and its dummies."""
    found = devices(folder, "xcore")
    keys = {}
    for device in HELD:
        if case == "noise_iq_flat":
            names = [next(name for name in found if name.startswith(f"m.xcore.{finger}."))
                     for finger in PAIR_FINGERS[instance][device]]
        else:
            names = [next(name for name in found if name.startswith(f"m.xcore.{instance}.") and f".{device}." in name)]
        keys[device] = list(zip(names, SHARES[len(names)]))
    dummies = []
    if case == "noise_iq_flat":
        dummies = [next(name for name in found if name.startswith(f"m.xcore.{finger}."))
                   for finger in PAIR_DUMMIES[instance]]
    return keys, dummies


def pair_source_nodes(case, instance):
    joint = "_" if case == "noise_iq_flat" else "."
    return {source: f"xcore.{instance}{joint}{source}" for source in ("dp", "dn")}


def noisy_count(case):
    return len([name for name in devices(CASES / case) if _noisy(name)])


def pair_expected(case, tables, instance):
    pins = 1 / (tables["gain"] * COUPLING_GAIN)
    conversion = (math.pi / 2)**2 * pins
    fold = abs(tables["fold_held"] / tables["fold_balanced"])**2
    held = tables["held"]

    # every noisy device but the channel's own fingers and dummies shows OUTSIDE in its held file
    own = sum(len(fingers) for fingers in PAIR_FINGERS[instance].values()) if case == "noise_iq_flat" else len(HELD)
    own += len(PAIR_DUMMIES[instance]) if case == "noise_iq_flat" else 0
    others = noisy_count(case) - own
    ahead = sum(held[name][0] - held[name][1] for name in AHEAD) * pins
    after = (sum(held[name][0] for name in AFTER) + OUTSIDE * others) * pins
    coupling = sum(PAIR_COUPLING_OWN.values()) / COUPLING_GAIN
    static = ahead + after + coupling

    white = flicker = cap = 0.0
    lo = tables["lo"]
    steerings = []
    for source, pair in tables["pairs"].items():
        steering = pair["current"] * math.tanh(lo / SPREAD) / lo
        steerings.append(steering)
        devices_here = [name for name in QUAD if QUAD[name][0] == source]
        thermal = sum((tables["balanced"][name][0] - tables["balanced"][name][1]) / tables["gm"][name]
                      for name in devices_here)
        gate = sum(tables["balanced"][name][1] / tables["gm"][name]**2 for name in devices_here)
        white += steering * thermal
        flicker += steering**2 * gate
        cap += ((steering + pair["charge"])**2 - steering**2) * gate
    white, flicker, cap = (fold * conversion * value for value in (white, flicker, cap))

    held_total = sum(total for total, _ in held.values()) + OUTSIDE * others
    coupling_others = len([name for name in devices(CASES / case) if _noisy(name)
                           and name not in PAIR_COUPLING_OWN and not name.startswith("m.xcore.")])
    coupling_total = sum(PAIR_COUPLING_OWN.values()) + COUPLING_OTHER * coupling_others
    old = held_total / tables["gain"] / COUPLING_GAIN + coupling_total / COUPLING_GAIN

    def nv(value):
        return 1e9 * math.sqrt(value)
    currents = [pair["current"] for pair in tables["pairs"].values()]
    charges = [pair["charge"] for pair in tables["pairs"].values()]
    return {
        "noise_ahead_nv": nv(ahead), "noise_after_nv": nv(after), "noise_coupling_nv": nv(coupling),
        "noise_static_nv": nv(static), "switch_white_nv": nv(white), "switch_flicker_nv": nv(flicker),
        "switch_cap_nv": nv(cap), "noise_switch_nv": nv(white + flicker + cap),
        "input_nv": nv((math.pi / 2)**2 * static + white + flicker + cap),
        "input_old_nv": nv(old) * math.pi / 2 * 10**(3 / 20),
        "coupling_loss_db": -10 * math.log10(COUPLING_GAIN),
        "fold_balanced_db": -10 * math.log10(fold),
        "lo_slope_mv_ps": 4 * lo * F_LO * 1e-9,
        "quad_pair_ma": 1e3 * np.mean(currents), "quad_gm_ms": 1e3 * np.mean(list(tables["gm"].values())),
        "quad_steering_ms": 1e3 * np.mean(steerings),
        "quad_source_ff": 1e15 * np.mean(charges) / (2 * F_LO),
    }


def pair_op_plot(path, core, keys, tables, gates, sources, step):
    levels = {gates[0]: GATE_LEVEL + step, gates[1]: GATE_LEVEL - step}
    vectors = {f"v({gate})": [level] for gate, level in levels.items()}
    vectors.update({f"v({sources[source]})": [tables["pairs"][source]["level"] + abs(step) * 0.04]
                    for source in sources})
    for name in core:
        if name.startswith("m."):
            vectors[f"i(@{name}[id])"] = [1e-6]
    for device, (source, gate) in QUAD.items():
        moved = levels[gates[0] if gate == "lp" else gates[1]] - GATE_LEVEL - abs(step) * 0.04
        current = tables["pairs"][source]["current"] * tables["share"][device] + tables["gm"][device] * moved
        for name, part in keys[device]:
            sign = -1 if core[name].nets[0].endswith(source) else 1
            vectors[f"i(@{name}[id])"] = [sign * part * current]
    write_raw(path, vectors)


def pair_sweep_plot(path, core, keys, tables, gates):
    vectors = {"time": np.linspace(0, 0.9, SWEEP.size), f"v({gates[0]})": GATE_LEVEL + SWEEP / 2,
               f"v({gates[1]})": GATE_LEVEL - SWEEP / 2}
    for name in core:
        if name.startswith("m."):
            vectors[f"i(@{name}[id])"] = np.full(SWEEP.size, 1e-6)
    for device, (source, gate) in QUAD.items():
        side = 1 if gate == "lp" else -1
        current = tables["pairs"][source]["current"] * (1 + side * np.tanh(SWEEP / SPREAD)) / 2
        for name, part in keys[device]:
            sign = -1 if core[name].nets[0].endswith(source) else 1
            vectors[f"i(@{name}[id])"] = sign * part * current
    write_raw(path, vectors)


def build_pair(tmp_path, case="noise_iq_flat", exchange=False):
    """The pair bench's files, each channel's own from its tables; exchange gives I the Q tables
    and Q the I tables."""
    shutil.copy(CASES / "noise_kit.spice", tmp_path / "noise_kit.spice")
    folder = tmp_path / "run"
    shutil.copytree(CASES / case, folder)
    found = devices(folder)
    core = devices(folder, "xcore")
    tables_of = {"i": pair_tables("q" if exchange else "i"), "q": pair_tables("i" if exchange else "q")}

    lo_time = np.arange(4.47e-9, 6.7e-9, 1e-12)
    lo = {"time": lo_time}
    for channel, (instance, gate_p, gate_n, if_p, if_n) in PAIR_NETS.items():
        tables = tables_of[channel]
        keys, dummies = pair_keys(folder, case, instance)

        def spread(table):
            return {name: (part * total, part * flicker) for device, (total, flicker) in table.items()
                    for name, part in keys[device]}
        held = spread(tables["held"])
        held.update({name: (0.0, 0.0) for name in dummies})
        noise_plot(folder / f"noise_held_{channel}.raw", found, held, tables["gain"], F_IF, OUTSIDE)
        noise_plot(folder / f"noise_balanced_{channel}.raw", found, spread(tables["balanced"]), 1e-12, F_IF, 1e-19)

        gates = (gate_p, gate_n)
        sources = pair_source_nodes(case, instance)
        pair_op_plot(folder / f"op_balanced_{channel}.raw", core, keys, tables, gates, sources, 0.0)
        pair_op_plot(folder / f"op_plus_{channel}.raw", core, keys, tables, gates, sources, STEP)
        pair_op_plot(folder / f"op_minus_{channel}.raw", core, keys, tables, gates, sources, -STEP)
        pair_sweep_plot(folder / f"quad_sweep_{channel}.raw", core, keys, tables, gates)

        admittance = {}
        for source, sign in (("dp", -1), ("dn", 1)):
            capacitance = tables["pairs"][source]["charge"] / (2 * F_LO)
            admittance[f"v({sources[source]})"] = [sign / (0.02 + 2j * math.pi * F_LO * capacitance)]
        write_raw(folder / f"source_admittance_{channel}.raw", {"frequency": [F_LO + 0j], **admittance},
                  complex_values=True)
        for name, value in (("fold_held", tables["fold_held"]), ("fold_balanced", tables["fold_balanced"])):
            write_raw(folder / f"{name}_{channel}.raw",
                      {"frequency": [F_IF + 0j], f"v({if_p})": [value / 2 + 0j], f"v({if_n})": [-value / 2 + 0j]},
                      complex_values=True)

        # Q lags I by a quarter period
        lag = 0.25 / F_LO if channel == "q" else 0.0
        triangle = tables["lo"] * 2 / math.pi * np.arcsin(np.sin(2 * math.pi * F_LO * (lo_time - lag)))
        lo[f"v({gate_p}2)"] = 1.4 + triangle / 2
        lo[f"v({gate_n}2)"] = 1.4 - triangle / 2
    write_raw(folder / "lo_gates.raw", lo)

    coupling = {name: (0.0, 0.0) for name in found if name.startswith("m.xcore.")}
    coupling.update({name: (value, 0.0) for name, value in PAIR_COUPLING_OWN.items()})
    noise_plot(folder / "noise_coupling.raw", found, coupling, COUPLING_GAIN, F_RF, COUPLING_OTHER)
    return folder


def pair_cli(folder):
    return run_module("measure.noise", folder, "--pair")


@pytest.mark.parametrize("case", PAIR_CASES)
@pytest.mark.parametrize("channel", ["i", "q"])
def test_pair_classification(case, channel):
    instance = PAIR_NETS[channel][0]
    keys, dummies = pair_keys(CASES / case, case, instance)
    groups = classify(devices(CASES / case, "xcore"), PAIR[channel])
    ahead = {name for device in AHEAD for name, _ in keys[device]} | set(dummies)
    assert groups.ahead == ahead
    gates = {"lp": PAIR_NETS[channel][1], "ln": PAIR_NETS[channel][2]}
    quad = {(f"{instance}_{source}", gates[gate]): sorted(name for name, _ in keys[device])
            for device, (source, gate) in QUAD.items()}
    assert {group: sorted(names) for group, names in groups.quad.items()} == quad


@pytest.mark.parametrize("case", PAIR_CASES)
@pytest.mark.parametrize("exchange", [False, True])
def test_pair_known_parts(tmp_path, case, exchange):
    done = pair_cli(build_pair(tmp_path, case, exchange))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for channel, (instance, *_) in PAIR_NETS.items():
        tables = pair_tables(("q" if channel == "i" else "i") if exchange else channel)
        for name, value in pair_expected(case, tables, instance).items():
            assert found[tagged(name, channel)] == pytest.approx(value, rel=1e-5), (channel, name)
        assert found[tagged("lo_gate_mv", channel)] == pytest.approx(1e3 * tables["lo"], rel=5e-3)


def test_pair_channels_differ_and_names_do_not_collide(tmp_path):
    done = pair_cli(build_pair(tmp_path))
    assert done.returncode == 0, done.stderr
    names = [line.split("=")[0].strip() for line in done.stdout.splitlines()]
    assert len(names) == len(set(names)) == 36
    assert {"input_i_nv", "input_q_nv"} <= set(names)
    found = figures(done.stdout)
    assert abs(found["input_q_nv"] / found["input_i_nv"] - 1) > 0.05


def test_tagged_names():
    assert tagged("input_nv", "i") == "input_i_nv"
    assert tagged("lo_slope_mv_ps", "q") == "lo_slope_q_mv_ps"
    assert tagged("quad_source_ff", "q") == "quad_source_q_ff"
    with pytest.raises(MeasureError, match="no known unit"):
        tagged("quad_source", "i")


# inputs that must void both channels' figures

PAIR_FILES = [f"{name}_{channel}.raw" for channel in ("i", "q")
              for name in ("noise_held", "noise_balanced", "op_balanced", "op_plus", "op_minus", "quad_sweep",
                           "source_admittance", "fold_held", "fold_balanced")]
PAIR_FILES += ["noise_coupling.raw", "lo_gates.raw", "run.sp", "cells.spice"]


@pytest.mark.parametrize("name", PAIR_FILES)
def test_pair_missing_file_voids(tmp_path, name):
    folder = build_pair(tmp_path)
    (folder / name).unlink()
    done = pair_cli(folder)
    assert done.returncode != 0
    assert done.stdout == ""


def test_pair_garbled_sweep_voids(tmp_path):
    folder = build_pair(tmp_path)
    path = folder / "quad_sweep_q.raw"
    text = path.read_text()
    head, values = text.split("Values:\n", 1)
    lines = values.splitlines()
    lines[3] = lines[3].split("\t")[0] + "\t1.4e-0x"
    path.write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    assert_void(pair_cli(folder), "not a number")


def test_pair_q_lo_missing_voids(tmp_path):
    folder = build_pair(tmp_path)
    plot = read_raw(folder / "lo_gates.raw")
    write_raw(folder / "lo_gates.raw", {name: values.real for name, values in plot.vectors.items()
                                        if name != "v(lqn2)"})
    assert_void(pair_cli(folder), "no vector 'v(lqn2)'")


def test_pair_second_coupling_missing_voids(tmp_path):
    folder = build_pair(tmp_path)
    text = (folder / "run.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith("XCRF2 "))
    (folder / "run.sp").write_text(text.replace(line + "\n", ""))
    assert_void(pair_cli(folder), "no instance xcrf2")


def test_pair_finger_on_the_other_lo_voids(tmp_path):
    # a Q quad finger gated by the I channel's LO must not pass as either channel's quad
    folder = build_pair(tmp_path)
    replace(folder / "cells.spice", "X37 xq_fn LQP xq_dn", "X37 xq_fn LIP xq_dn")
    assert_void(pair_cli(folder), "its gate is on lip")


def test_pair_unbalanced_q_voids(tmp_path):
    folder = build_pair(tmp_path)
    set_value(folder / "op_balanced_q.raw", "v(lqp)", "1.5001")
    assert_void(pair_cli(folder), "not balanced")
