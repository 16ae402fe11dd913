"""Input 1 dB compression point, searched over transient runs of a template deck."""

import argparse
import math
import sys

from measure.core import cascode_current, core_devices, roles
from measure.gain import conversion
from measure.ngspice import Runner, deck_body
from measure.waveform import MeasureError, fail, figure, printed, printed_value, read_table


class Search:
    def __init__(self, p1db, g0_db, runs, count):
        self.p1db = p1db
        self.g0_db = g0_db
        self.runs = runs
        self.count = count

    def nearest(self):
        return min(self.runs, key=lambda amplitude: abs(amplitude - self.p1db))


def bracket(points, g0_db, drop=1.0):
    """The highest uncompressed and the lowest compressed (amplitude, gain) pair, or None."""
    ordered = sorted(points.items())
    for index, (amplitude, gain) in enumerate(ordered):
        if g0_db - gain > drop and index > 0:
            return ordered[index - 1], ordered[index]
    return None


def find_p1db(gain_of, small=5e-3, start=30e-3, factor=1.4, tolerance=0.5e-3, budget=9, drop=1.0):
    """Search the amplitude where gain_of (dB) falls drop dB below its value at small."""
    if not 0 < small < start or not factor > 1 or budget < 2:
        raise MeasureError("the search needs 0 < small < start, factor > 1 and a budget of at least 2 runs")
    runs = {}
    count = 0

    def run(amplitude):
        nonlocal count
        count += 1
        gain = gain_of(amplitude)
        if not math.isfinite(gain):
            raise MeasureError(f"the gain at {amplitude * 1e3:.4g} mV is {gain}")
        runs[amplitude] = gain
        return gain

    g0_db = run(small)

    # step up
    amplitude = start
    while (found := bracket(runs, g0_db, drop)) is None:
        if count >= budget:
            fallen = g0_db - min(runs.values())
            raise MeasureError(f"the gain fell by at most {fallen:.3g} dB up to {max(runs) * 1e3:.4g} mV "
                               f"in {count} runs, so no {drop:g} dB point was bracketed")
        run(amplitude)
        amplitude = _step_up(runs, g0_db, drop, amplitude, factor)

    # refine inside the bracket
    (low, _), (high, _) = found
    estimate = _next(runs, g0_db, drop, low, high)
    while high - low > tolerance and count < budget:
        if g0_db - run(estimate) > drop:
            high = estimate
        else:
            low = estimate
        previous, estimate = estimate, _next(runs, g0_db, drop, low, high)
        if abs(estimate - previous) <= tolerance:
            break
    return Search(estimate, g0_db, runs, count)


def _power_law(first, second, drop):
    """Where a drop that grows as a power of the amplitude through two (amplitude, drop) runs reaches drop."""
    (a1, d1), (a2, d2) = first, second
    if not (d1 > 0 and d2 > 0 and a1 != a2 and d1 != d2):
        return None
    power = math.log(d2 / d1) / math.log(a2 / a1)
    if not power > 0:
        return None
    return a1 * (drop / d1) ** (1 / power)


def _step_up(runs, g0_db, drop, last, factor):
    """The next amplitude of the step-up: a factor up, or further where the last two runs predict the crossing.

    Below the 1 dB point the drop steepens with amplitude, so the power law through two lower runs
    tends to overshoot the crossing, and the next run then brackets it. The jump is held to factor squared.
    """
    upper = sorted((amplitude, g0_db - gain) for amplitude, gain in runs.items())[-2:]
    crossing = _power_law(*upper, drop) if len(upper) == 2 else None
    if crossing is None:
        return last * factor
    return min(max(1.05 * crossing, last * factor), last * factor**2)


def _next(runs, g0_db, drop, low, high):
    """Power law through the bracket's ends, else the secant through the two runs nearest the crossing,
    else regula falsi on the bracket."""
    excess = {amplitude: g0_db - gain - drop for amplitude, gain in runs.items() if amplitude <= high}
    nearest = sorted(excess, key=lambda amplitude: abs(excess[amplitude]))[:2]
    estimate = _power_law((low, excess[low] + drop), (high, excess[high] + drop), drop)
    if estimate is not None and low < estimate < high:
        return estimate
    for first, second in (nearest, (low, high)):
        if excess[first] != excess[second]:
            share = excess[first] / (excess[first] - excess[second])
            estimate = math.exp(math.log(first) + share * (math.log(second) - math.log(first)))
            if low < estimate < high:
                return estimate
    return math.sqrt(low * high)


# runs of the template deck

def least_cascode(text, source):
    """The least of the cascode currents that a run prints, in amperes."""
    values = [value for _, value in printed(text, source, lambda name: name == "cascode_min")]
    if not values:
        raise MeasureError(f"{source}: no line 'cascode_min = number'")
    return min(values)


class Bench:
    def __init__(self, arguments):
        self.arguments = arguments
        self.runner = Runner()
        self.body = cascode_probes(deck_body(arguments.deck), self.runner)
        self.cascode = {}
        self.pins = {}

    def gain(self, amplitude):
        folder = self.runner.folder_for(f"a{round(amplitude * 1e6)}")
        table = folder / self.arguments.file
        table.unlink(missing_ok=True)
        text = self.runner.run(folder, f"compression run, amp {amplitude:.9g} V", self.body, {"amp": amplitude})
        log = folder / "run.log"

        start = printed_value(text, log, "win_start")
        stop = printed_value(text, log, "win_stop")
        cascode = least_cascode(text, log)
        table = read_table(table)
        gain, if_peak, rf_peak = conversion(table, self.arguments.if_name, self.arguments.rf_name,
                                            self.arguments.f_if, self.arguments.f_rf, start, stop)

        self.cascode[amplitude] = cascode
        self.pins[amplitude] = rf_peak / amplitude
        print(f"# amp {amplitude * 1e3:.4f} mV: rf {rf_peak * 1e3:.4f} mV, if {if_peak * 1e3:.4f} mV, "
              f"gain {gain:.4f} dB, least cascode current {self.cascode[amplitude] * 1e6:.4g} uA", flush=True)
        return gain


def cascode_probes(body, runner):
    """The template with its cascode placeholders filled from the core's netlist, where it has them."""
    marks = [mark for mark in ("CASCODE_SAVES", "CASCODE_P", "CASCODE_N") if mark in body]
    if not marks:
        return body
    if len(marks) < 3:
        raise MeasureError(f"the template has {', '.join(marks)} but not all three cascode placeholders")
    found = core_devices(runner.folder, runner.header, runner.netlist, body.replace("CASCODE_SAVES", "")
                         .replace("CASCODE_P", "0").replace("CASCODE_N", "0"))
    grouped = roles(found)
    saves = " ".join(f"@{name}[id]" for name in grouped["pmos_cascode"])
    return (body.replace("CASCODE_SAVES", saves)
            .replace("CASCODE_P", cascode_current(found, grouped, "p"))
            .replace("CASCODE_N", cascode_current(found, grouped, "n")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.compression", description=__doc__)
    parser.add_argument("--deck", required=True, help="template deck that reads .param amp")
    parser.add_argument("--file", default="if.dat", help="wrdata table that the deck writes")
    parser.add_argument("--if", dest="if_name", default="ifd", help="column of the differential IF voltage")
    parser.add_argument("--rf", dest="rf_name", default="rfd", help="column of the differential RF voltage at the pins")
    parser.add_argument("--f-if", type=float, default=10e6, help="IF frequency, Hz")
    parser.add_argument("--f-rf", type=float, default=1.8e9, help="RF frequency, Hz")
    parser.add_argument("--small", type=float, default=5e-3, help="amplitude of the small-signal run, V")
    parser.add_argument("--start", type=float, default=30e-3, help="first amplitude of the step-up, V")
    parser.add_argument("--factor", type=float, default=1.4, help="step-up factor")
    parser.add_argument("--tolerance", type=float, default=0.5e-3, help="search tolerance, V")
    parser.add_argument("--budget", type=int, default=9, help="most runs, the small-signal run included")
    arguments = parser.parse_args(argv)

    try:
        bench = Bench(arguments)
        search = find_p1db(bench.gain, arguments.small, arguments.start, arguments.factor,
                           arguments.tolerance, arguments.budget)
    except MeasureError as error:
        return fail(parser.prog, error)

    # The search steps the source's EMF; the figure is the amplitude at the pins, as the gain is,
    # taken through the pin-to-EMF ratio of the run nearest the answer.
    print(f"p1db_mv = {figure(search.p1db * bench.pins[search.nearest()] * 1e3)}")
    print(f"p1db_emf_mv = {figure(search.p1db * 1e3)}")
    print(f"g0_db = {figure(search.g0_db)}")
    print(f"cascode_min_ua = {figure(bench.cascode[search.nearest()] * 1e6)}")
    print(f"runs = {search.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
