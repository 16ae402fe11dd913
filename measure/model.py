"""Behaviour model's parameters from block runs, its gain against the transistors, and its IIP3."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import quad as integrate
from scipy.optimize import brentq, minimize_scalar

from measure.core import cascode_current, core_devices, roles
from measure.gain import conversion
from measure.ngspice import Runner, deck_body, environment
from measure.two_tone import intercept, products, report
from measure.waveform import MeasureError, fail, figure, printed, read_table, read_text, tone, window

F_RF = 1.8e9
F_LO = 1.79e9
F_IF = F_RF - F_LO
PROBE = 20e6
FOLD_PROBE = 30e6
# DC draws from each fold node for the fold law, as fractions of the branch current
DRAWS = (0.5, 0.85)
# the pair's two tones at RF, and its window after the couplings have settled
PAIR_TONES = (1.8e9, 1.81e9)
PAIR_WINDOW = (120e-9, 220e-9)
OPERATING_POINT = ["op_ifp", "op_ifn", "op_fp", "op_fn", "op_vrf", "op_vlo", "op_pbias"]
COUPLINGS = ["rf_gain", "rf_g", "rf_c", "lo_gain", "lo_g", "lo_c"]
BENCH_LOAD_C = 0.5e-12
BENCH_LOAD_R = 10e3
SUBCKT = re.compile(r"^\s*\.subckt\s+mixer_core\s+(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
CIRCUIT_INCLUDE = re.compile(r"""^\s*\.include\s+["']?[^"'\s]*circuits/""", re.IGNORECASE)


# probe core

def probe_core(netlist_text, source):
    """mixer_core renamed mixer_core_probe, with its fold nodes FP and FN brought out as ports.

    Only the port list changes, so the extracted devices and capacitances stay as they are. The
    extracted netlist carries the schematic's names for the core's inner nets, fp and fn among them.
    """
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    if len(starts) != 1:
        raise MeasureError(f"{source}: {len(starts)} definitions of mixer_core, not one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if ENDS.match(lines[index])), None)
    if end is None:
        raise MeasureError(f"{source}: mixer_core has no .ends")

    header = [lines[start]]
    index = start + 1
    while index < end and lines[index].lstrip().startswith("+"):
        header.append(lines[index])
        index += 1
    ports = " ".join([SUBCKT.match(header[0])[1]] + [line.lstrip()[1:] for line in header[1:]]).split()
    body = lines[index:end]
    nets = {token.lower() for line in body if not line.lstrip().startswith("*") for token in line.split()[1:]}
    for net in ("fp", "fn"):
        if net in (port.lower() for port in ports):
            raise MeasureError(f"{source}: mixer_core already has a port {net}")
        if net not in nets:
            raise MeasureError(f"{source}: mixer_core has no net {net} to bring out")
    return "\n".join([".subckt mixer_core_probe " + " ".join(ports + ["fp", "fn"])] + body + [".ends mixer_core_probe"])


# fits

def pair_law(volts, pair_p, pair_n, span=0.06):
    """(gm, i_sat) of i = i_sat tanh(gm v / i_sat) through the pair's small-signal slope and cubic.

    An odd polynomial to the fifth power, fitted within +-span, gives both. The tanh's cubic is
    -gm^3 / (3 i_sat^2), so i_sat follows from the cubic over the slope.
    """
    current = -(pair_p - pair_n)
    centre = np.interp(0.0, volts, current)
    current = current - centre
    inside = np.abs(volts) <= span + 1e-9
    if np.count_nonzero(inside) < 9:
        raise MeasureError(f"only {np.count_nonzero(inside)} points of the pair's sweep lie within {span} V")
    powers = np.column_stack([volts[inside] ** n for n in (1, 3, 5)])
    (gm, cubic, _), *_ = np.linalg.lstsq(powers, current[inside], rcond=None)
    if not gm > 0:
        raise MeasureError(f"the pair's transconductance is {gm:.4g} S, not positive")
    if not cubic < 0:
        raise MeasureError(f"the pair's cubic term {cubic:.4g} A/V^3 does not compress, so no tanh fits it")
    return float(gm), float(gm / math.sqrt(-3 * cubic / gm))


def pair_cubic(table, start, stop, tones=PAIR_TONES):
    """|a3 / a1| in 1/V^2 of the pair's current against its gate voltage, from two tones at RF.

    The third-order products are taken against the gate's fundamentals alone, so the gate's own
    distortion, which the model's linear coupling leaves out, counts in the pair's cubic. The cubic
    also compresses each fundamental by a3 (3/4 |v_f|^2 + 3/2 |v_other|^2), which comes off the
    measured transfer before it is used as a1.
    """
    low, high = tones
    gate = window(table, table.column("gate"), start, stop)
    pair = window(table, table.column("pair"), start, stop)
    volts = {f: tone(*gate, f) for f in tones}
    if not min(abs(v) for v in volts.values()) > 0.5 * max(abs(v) for v in volts.values()):
        raise MeasureError(f"{table.path}: a gate tone is missing, {abs(volts[low]):.3g} and {abs(volts[high]):.3g} V")
    cubics = []
    for first, second in ((low, high), (high, low)):
        product = tone(*pair, 2 * first - second)
        a3 = product / (0.75 * volts[first] ** 2 * np.conj(volts[second]))
        a1 = np.mean([tone(*pair, f) / volts[f] - a3 * (0.75 * abs(volts[f]) ** 2 + 1.5 * abs(volts[g]) ** 2)
                      for f, g in ((first, second), (second, first))])
        if not (abs(product) > 0 and abs(a1) > 0):
            raise MeasureError(f"{table.path}: the pair's product at {2 * first - second:.6g} Hz or its fundamental is missing")
        cubics.append(abs(a3 / a1))
    return float(np.mean(cubics))


def load_law(volts, current, cascode, v_op, span=0.01, curve_span=0.03):
    """(beta, v_t, alpha, i_branch) of the load's alpha-power law I = (beta/2)(V - v_t)^alpha at v_op.

    current is the load's less the cascode's, and cascode the cascode's own, so the branch current
    is the cascode's at v_op. The slope is taken from current, so the cascode's output conductance
    counts in the load's g_m, as it does in the gain. alpha comes from the load's own current and
    its first two derivatives within +-curve_span, since I I'' / I'^2 = (alpha - 1) / alpha.
    """
    reach = max(span, curve_span)
    if not (volts[0] < v_op - 0.3 and v_op + reach <= volts[-1]):
        raise MeasureError(f"the load's sweep from {volts[0]:.3g} to {volts[-1]:.3g} V does not reach "
                           f"0.3 V below and {reach} V above the operating point {v_op:.4g} V")
    i_branch = float(np.interp(v_op, volts, cascode))
    near = np.abs(volts - v_op) <= span + 1e-9
    slope, level = np.polyfit(volts[near] - v_op, current[near], 1)
    i_load = level + i_branch
    if not (i_branch > 0 and i_load > 0 and slope > 0):
        raise MeasureError(f"the load sweep gives a branch current {i_branch:.4g} A, a load current "
                           f"{i_load:.4g} A and a slope {slope:.4g} S at {v_op:.4g} V")

    wide = np.abs(volts - v_op) <= curve_span + 1e-9
    bend, own_slope, own = np.polyfit(volts[wide] - v_op, current[wide] + cascode[wide], 2)
    ratio = own * 2 * bend / own_slope**2
    if not 0 < ratio < 2 / 3:
        raise MeasureError(f"the load's I I''/I'^2 is {ratio:.4g}, which puts alpha outside 1 to 3")
    alpha = 1 / (1 - ratio)
    overdrive = alpha * i_load / slope
    return float(2 * i_load / overdrive**alpha), float(v_op - overdrive), float(alpha), i_branch


def fold_split(frequency, fold, if_node):
    """(k_fold, f_fold) of a first-order split k / (1 + j f / f_fold), from the fold-to-IF and IF-to-IF transfers."""
    ratio = np.abs(fold / if_node)
    k_fold = float(ratio[0])
    if not 0 < k_fold <= 1.02:
        raise MeasureError(f"the fold split at {frequency[0]:.3g} Hz is {k_fold:.4g}")
    below = np.nonzero(ratio < k_fold / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasureError(f"the fold split does not fall by 3 dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    # pole from the two points around the 3 dB fall, on a log frequency axis
    share = (ratio[index - 1] - k_fold / math.sqrt(2)) / (ratio[index - 1] - ratio[index])
    f_fold = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    return min(k_fold, 1.0), float(f_fold)


def _weak_share(ic):
    """n U_T g_m / I of the EKV interpolation at inversion coefficient ic, (1 - exp(-sqrt(ic))) / sqrt(ic)."""
    root = np.sqrt(ic)
    return -np.expm1(-root) / root


def cascode_gm(ratio, ic):
    """The cascode's g_m at ratio times its rest current, against its g_m at rest, for inversion coefficient ic at rest."""
    ratio = np.asarray(ratio, dtype=float)
    return ratio * _weak_share(ic * ratio) / _weak_share(ic)


def cascode_law(y, i_rest, ic):
    """The model's cascode current against its fold node y (in amperes of the rest g_m), as in schimix.va."""
    root = math.sqrt(ic)
    u = math.log(math.expm1(root)) + np.asarray(y, dtype=float) * root / (2 * i_rest * -math.expm1(-root))
    return i_rest / ic * np.logaddexp(0.0, u) ** 2


def split_at(k_fold, ratio, ic):
    """The fold split at ratio times the rest branch current: the cascode's g_m against the fixed loss."""
    gain = k_fold / (1 - k_fold) * cascode_gm(ratio, ic)
    return gain / (1 + gain)


def fold_law(currents, splits):
    """Inversion coefficient of the cascode at the first current, fitted to the split at every current.

    The first pair is the operating point, which the law passes through exactly. The law must meet
    every split within 0.01.
    """
    currents, splits = np.asarray(currents, dtype=float), np.asarray(splits, dtype=float)
    if currents.shape != splits.shape or currents.size < 2:
        raise MeasureError(f"the fold law needs a split at each of two or more currents, not {currents.size} "
                           f"currents and {splits.size} splits")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(splits))):
        raise MeasureError("the fold law's currents or splits are not all numbers")
    if not (np.all(currents > 0) and np.all(np.diff(currents) < 0)):
        raise MeasureError(f"the branch currents {currents * 1e6} uA must be positive and fall")
    if not (np.all(splits > 0) and np.all(splits < 1)):
        raise MeasureError(f"the fold splits {splits} lie outside 0 to 1")
    if not np.all(np.diff(splits) < 0):
        raise MeasureError(f"the fold split {splits} does not fall with the branch current {currents * 1e6} uA")
    ratio = currents[1:] / currents[0]
    measured = np.log(splits[1:] / (1 - splits[1:]))

    def misfit(log_ic):
        law = split_at(splits[0], ratio, math.exp(log_ic))
        return float(np.sum((np.log(law / (1 - law)) - measured) ** 2))

    low, high = math.log(1e-3), math.log(1e3)
    found = minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-6})
    if not (low + 1e-3 < found.x < high - 1e-3):
        raise MeasureError(f"the fold law's inversion coefficient runs to the end of its range, {math.exp(found.x):.3g}")
    ic = math.exp(found.x)
    worst = float(np.max(np.abs(split_at(splits[0], ratio, ic) - splits[1:])))
    if worst > 0.01:
        raise MeasureError(f"the fold law with inversion coefficient {ic:.4g} misses a split by {worst:.3g}")
    return ic


def switching_split(measured, k_held, f_held, frequency=FOLD_PROBE):
    """(k_fold, f_fold) while the quad switches, from the split measured at frequency.

    The quad's crossings add a loss to the held split's, and the fold capacitance stays, so the pole
    moves up by k_held / k_fold.
    """
    if not (0 < measured < 1 and 0 < k_held <= 1 and f_held > 0):
        raise MeasureError(f"a fold split of {measured:.4g} while switching, {k_held:.4g} held, cannot be used")
    shift = measured * frequency / (f_held * k_held)
    if not shift < 1:
        raise MeasureError(f"a fold split of {measured:.4g} at {frequency:g} Hz lies above the held split's pole")
    k_fold = measured / math.sqrt(1 - shift**2)
    if not k_fold < 1:
        raise MeasureError(f"the fold split while switching comes to {k_fold:.4g}")
    return k_fold, f_held * k_held / k_fold


def fundamental(amplitude, width):
    """Peak fundamental of tanh(amplitude sin(theta) / width)."""
    value, _ = integrate(lambda theta: math.tanh(amplitude * math.sin(theta) / width) * math.sin(theta),
                         0, math.pi, limit=200)
    return 2 * value / math.pi


def switching_width(a1, amplitude):
    """The width v_sw whose tanh switching function has the fundamental a1 at this LO amplitude."""
    if not 0 < a1 < 0.999 * 4 / math.pi:
        raise MeasureError(f"the quad's fundamental {a1:.4g} lies outside 0 to 4/pi")
    return brentq(lambda width: fundamental(amplitude, width) - a1, 1e-4 * amplitude, 1e3 * amplitude, xtol=1e-9)


# runs

def printed_values(text, source, names):
    found = dict(printed(text, source, lambda name: name in names))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no line for {', '.join(missing)}")
    return found


def operating_point(text, source):
    """({name: V} of the operating point that the other decks hold, {name: value} of the couplings) from blocks_ac's log."""
    found = printed_values(text, source, OPERATING_POINT + COUPLINGS)
    for name in ("rf_g", "rf_c", "lo_g", "lo_c"):
        if not found[name] >= 0:
            raise MeasureError(f"{source}: {name} is {found[name]:.4g}, a negative pin admittance")
    return {name: found[name] for name in OPERATING_POINT}, {name: found[name] for name in COUPLINGS}


class Bench:
    def __init__(self):
        self.runner = Runner()
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.probe = probe_core(read_text(self.runner.netlist), self.runner.netlist)
        self.parameters = {}

    def run(self, name, deck, params, title):
        folder = self.runner.folder_for(name)
        body = self.probe + "\n" + deck_body(deck)
        text = self.runner.run(folder, title, body, {"vdd": self.vdd, **params})
        return folder, text

    def blocks(self, deck_ac, deck_fold, deck_dc, deck_load, draws=DRAWS):
        folder, text = self.run("blocks_ac", deck_ac, {}, "model blocks, operating point and AC")
        # op_pbias is the common-mode loop's output, which the decks that force the IF nodes hold
        self.op, couplings = operating_point(text, folder / "run.log")
        self.parameters.update(a_rf=couplings["rf_gain"], g_rf=couplings["rf_g"], c_rf=couplings["rf_c"],
                               a_lo=couplings["lo_gain"], g_lo=couplings["lo_g"], c_lo=couplings["lo_c"])

        # fold split at rest, then with each draw
        fold_body = self.cascode_probe(deck_fold)
        frequency, if_transfer, rest = self.fold(fold_body, 0.0)
        self.parameters["k_fold"], self.parameters["f_fold"] = rest[1], rest[2]
        self.fold_points = [rest] + [self.fold(fold_body, share * rest[0])[2] for share in draws]
        self.parameters["ic_fold"] = fold_law([point[0] for point in self.fold_points],
                                              [point[1] for point in self.fold_points])

        # IF node admittance of the core and DAC, one side, less the bench's own load
        admittance = 2 / if_transfer - (2 / BENCH_LOAD_R + 2j * math.pi * frequency * BENCH_LOAD_C)
        at = int(np.argmin(np.abs(frequency - 100e6)))
        self.parameters["c_out"] = max(float(admittance[at].imag / (2 * math.pi * frequency[at])), 0.0)
        self.held_admittance = complex(np.interp(PROBE, frequency, admittance.real),
                                       np.interp(PROBE, frequency, admittance.imag))

        folder, text = self.run("blocks_dc", deck_dc, self.op, "model blocks, DC laws")
        log = folder / "run.log"
        found = printed_values(text, log, ["dac_p", "dac_n"])
        pair = read_table(folder / "pair.dat", scale="v-sweep")
        self.parameters["gm"], self.parameters["i_sat"] = pair_law(
            pair.time, pair.column("pair_p"), pair.column("pair_n"))
        folder = self.runner.folder_for("load")
        self.runner.run(folder, "model blocks, load law", self.cascode_probe(deck_load), {"vdd": self.vdd, **self.op})
        load = read_table(folder / "load.dat", scale="v-sweep")
        beta, v_t, alpha, feed = load_law(load.column("load_v"), load.column("load_i"),
                                          load.column("load_cascode"), self.op["op_ifp"])
        # the DAC code 32 puts 31 units and the half cell on IFP, 32 units on IFN
        i_lsb = found["dac_n"] / 32
        self.parameters.update(beta=beta, v_t=v_t, alpha=alpha, i_lsb=i_lsb, i_half=found["dac_p"] - 31 * i_lsb)

        # The branch currents of both sides follow from the balance at the operating point, the IFP side's
        # from its sweep. Their difference is the offset current.
        v_p, v_n = self.op["op_ifp"], self.op["op_ifn"]
        across = (v_p - v_n) / BENCH_LOAD_R
        branch_n = 0.5 * beta * (v_n - v_t) ** alpha - across - found["dac_n"]
        self.parameters["i_os"] = feed - branch_n
        self.parameters["i_branch"] = 0.5 * (feed + branch_n)

    def pair_rf(self, deck, amp):
        """i_sat from the pair's cubic at RF, in place of the DC sweep's, with gm kept from DC."""
        folder, _ = self.run("pair_rf", deck, {**self.op, "amp": amp}, "model blocks, RF pair at 1.8 GHz")
        gm = self.parameters["gm"]
        self.cubic_dc = gm**2 / (3 * self.parameters["i_sat"] ** 2)
        self.cubic_rf = pair_cubic(read_table(folder / "pair_rf.dat"), *PAIR_WINDOW)
        self.parameters["i_sat"] = gm / math.sqrt(3 * self.cubic_rf)

    def cascode_probe(self, deck):
        """A deck's body with CASCODE_P as the IFP side's cascode current and CASCODE_SAVES as its
        fingers' saves, found by their nets."""
        body = self.probe + "\n" + deck_body(deck)
        if "CASCODE_P" not in body:
            raise MeasureError(f"{deck}: no CASCODE_P to fill in")
        found = core_devices(self.runner.folder_for("devices"), self.runner.header, self.runner.netlist,
                             body.replace("CASCODE_SAVES", "").replace("CASCODE_P", "0"))
        fingers = cascode_current(found, roles(found), "p")
        saves = " ".join(term.strip() for term in fingers.split("+"))
        return body.replace("CASCODE_SAVES", saves).replace("CASCODE_P", fingers)

    def fold(self, body, draw):
        """(frequencies, IF-to-IF transfer, (branch current, split, pole)) of one fold run with this draw."""
        folder = self.runner.folder_for(f"fold_{round(draw * 1e6)}")
        text = self.runner.run(folder, f"model blocks, fold split, draw {draw:.9g} A", body,
                               {"vdd": self.vdd, **self.op, "draw": draw})
        branch = printed_values(text, folder / "run.log", ["branch"])["branch"]
        fold = read_table(folder / "fold.dat", scale="frequency")
        if_node = read_table(folder / "if.dat", scale="frequency")
        if len(fold.time) != len(if_node.time) or np.any(fold.time != if_node.time):
            raise MeasureError(f"{folder}: the two AC runs have different frequencies")
        fold_transfer = fold.column("fold_re") + 1j * fold.column("fold_im")
        if_transfer = if_node.column("if_re") + 1j * if_node.column("if_im")
        split, pole = fold_split(fold.time, fold_transfer, if_transfer)
        return fold.time, if_transfer, (branch, split, pole)

    def quad(self, deck, amp, alo, probe, fold_probe):
        folder, _ = self.run("quad", deck, {**self.op, "amp": amp, "alo": alo, "probe": probe,
                                            "fold_probe": fold_probe}, "model blocks, switching quad")
        table = read_table(folder / "quad.dat")
        start, stop = 10e-9, 110e-9
        gate = abs(tone(*window(table, table.column("gate"), start, stop), F_RF))
        if_current = abs(tone(*window(table, table.column("if_current"), start, stop), F_IF))
        lo_pins = abs(tone(*window(table, table.column("lo"), start, stop), F_LO))
        folded = abs(tone(*window(table, table.column("if_current"), start, stop), FOLD_PROBE))
        if not (gate > 0 and if_current > 0 and lo_pins > 0 and folded > 0):
            raise MeasureError(f"{folder}: no gate, IF, LO or fold probe tone")

        # fold split while switching, which the model uses in place of the held one
        self.k_held, self.f_held = self.parameters["k_fold"], self.parameters["f_fold"]
        self.parameters["k_fold"], self.parameters["f_fold"] = switching_split(
            folded / fold_probe, self.k_held, self.f_held)

        # IF current = gm V_gate (a1 / 2) k_fold, with the IF nodes held
        a1 = 2 * if_current / (self.parameters["gm"] * gate * self.parameters["k_fold"])
        lo_gate = self.parameters["a_lo"] * lo_pins
        self.a1 = a1
        self.parameters["v_sw"] = switching_width(a1, lo_gate)

        # IF admittance of one side while the quad switches, against the held quad's
        current = tone(*window(table, table.column("if_current"), start, stop), PROBE)
        voltage = tone(*window(table, table.column("if_voltage"), start, stop), PROBE)
        if not abs(voltage) > 0:
            raise MeasureError(f"{folder}: no {PROBE:g} Hz probe on the IF nodes")
        switching = -current / voltage
        self.parameters["g_cross"] = float((switching - self.held_admittance).real / 2)
        self.switching_admittance = switching

    def write(self):
        path = self.runner.folder / "model_parameters.txt"
        path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in sorted(self.parameters.items())))
        return path


def model_params(parameters):
    return {**parameters, "v_soft": 10e-3}


def conversion_run(bench, name, body, params):
    """(gain in dB, IF peak, RF peak at the pins) of one conversion run, over conv's own window of one IF period."""
    folder = bench.runner.folder_for(name)
    bench.runner.run(folder, name.replace("_", ", "), body, {"vdd": bench.vdd, **params})
    return conversion(read_table(folder / "conv.dat"), "ifd", "rfd", F_IF, F_RF, 20e-9, 120e-9)


def conversion_gain(bench, name, body, params):
    return conversion_run(bench, name, body, params)[0]


def transistor_conv(bench, deck):
    """conv's deck through the run's own netlist; its includes of the circuits are the netlist's to give."""
    body = "\n".join(line for line in deck_body(deck).splitlines() if not CIRCUIT_INCLUDE.match(line))
    return conversion_gain(bench, "conv_transistors", body, {})


def model_conv(bench, deck):
    return conversion_gain(bench, "conv_model", deck_body(deck), model_params(bench.parameters))


def two_tone(bench, deck, amp):
    """(pin amplitude per tone, IF fundamental, mean third-order product) of one two-tone run of the model."""
    folder = bench.runner.folder_for(f"two_tone_{round(amp * 1e6)}")
    bench.runner.run(folder, f"two tones, model, amp {amp:.9g} V", deck_body(deck),
                     {"vdd": bench.vdd, "amp": amp, **model_params(bench.parameters)})
    return products(read_table(folder / "two_tone.dat"), 50e-9, 550e-9, (1.8e9, 1.802e9), (10e6, 12e6), (8e6, 14e6))


def print_fold_points(bench):
    """Each fold run's split and pole beside the law's, whose pole assumes a fixed fold capacitance."""
    rest, k_fold, f_fold = bench.fold_points[0]
    ic = bench.parameters["ic_fold"]
    print(f"# fold split held {bench.k_held:.4f} with its pole at {bench.f_held / 1e6:.4g} MHz, switching "
          f"{bench.parameters['k_fold']:.4f} at {bench.parameters['f_fold'] / 1e6:.4g} MHz", flush=True)
    for branch, split, pole in bench.fold_points:
        ratio = branch / rest
        law = float(split_at(k_fold, ratio, ic))
        law_pole = f_fold * float(cascode_gm(ratio, ic)) * k_fold / law
        print(f"# fold at {branch * 1e6:.4g} uA: split {split:.4f} (law {law:.4f}), pole {pole / 1e6:.4g} MHz "
              f"(law {law_pole / 1e6:.4g} MHz)", flush=True)


def characterisation_arguments(parser):
    parser.add_argument("--decks", default="benches/model", help="folder of the model bench's decks")
    parser.add_argument("--amp", type=float, default=10e-3, help="RF EMF of the quad run, V")
    parser.add_argument("--alo", type=float, default=0.4, help="LO EMF, V")
    parser.add_argument("--probe", type=float, default=10e-3, help="differential IF probe of the quad run, V")
    parser.add_argument("--fold-probe", type=float, default=40e-6,
                        help="differential fold-node probe of the quad run, A")
    parser.add_argument("--pair-amp", type=float, default=40e-3,
                        help="RF EMF of each of the pair run's two tones, V")


def characterised(arguments):
    """A Bench with every model parameter from its block runs, printed and written to model_parameters.txt."""
    decks = Path(arguments.decks)
    bench = Bench()
    bench.blocks(decks / "blocks_ac.sp", decks / "fold.sp", decks / "blocks_dc.sp", decks / "load.sp")
    bench.pair_rf(decks / "pair_rf.sp", arguments.pair_amp)
    bench.quad(decks / "quad.sp", arguments.amp, arguments.alo, arguments.probe, arguments.fold_probe)
    written = bench.write()
    for name, value in sorted(bench.parameters.items()):
        print(f"# {name} = {value:.6g}")
    print_fold_points(bench)
    print(f"# pair's |a3/a1| {bench.cubic_dc:.4g} /V^2 from the DC sweep, {bench.cubic_rf:.4g} /V^2 at 1.8 GHz",
          flush=True)
    print(f"# quad fundamental {bench.a1:.4f}; IF admittance of one side at {PROBE / 1e6:g} MHz "
          f"{bench.held_admittance * 1e3:.4g} mS with the quad held, {bench.switching_admittance * 1e3:.4g} mS "
          f"switching; parameters in {written}", flush=True)
    return bench


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.model", description=__doc__)
    characterisation_arguments(parser)
    parser.add_argument("--conv", default="benches/conv.sp", help="the transistors' conversion deck")
    # Two tones of 10 mV each already bring the branch near cut-off at ss_cold.
    parser.add_argument("--tones", type=float, nargs=2, default=[5e-3, 10e-3], help="EMF of each tone, two runs, V")
    arguments = parser.parse_args(argv)
    decks = Path(arguments.decks)

    try:
        bench = characterised(arguments)

        transistors = transistor_conv(bench, Path(arguments.conv))
        model = model_conv(bench, decks / "model_conv.sp")

        runs = [two_tone(bench, decks / "model_two_tone.sp", amp) for amp in arguments.tones]
        slope, iip3 = intercept(*runs)
    except MeasureError as error:
        return fail(parser.prog, error)

    print(f"gain_transistors_db = {figure(transistors)}")
    print(f"gain_model_db = {figure(model)}")
    print(f"gain_error_db = {figure(abs(model - transistors))}")
    try:
        report(slope, iip3)
    except MeasureError as error:
        return fail(parser.prog, error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
