"""Figures of conv and system against the largest time step, at each corner, into a CSV."""

import argparse
import csv
import re
import shlex
import sys
from pathlib import Path

from signoff_calls import Call, corners_of, run_all

CONFIG = "signoff/schimix.toml"
BUILD = Path("build/convergence")
BENCHES = {"conv": "benches/conv.sp", "system": "benches/system.sp"}
FIGURES = {
    "conv": ["gain_db"],
    "system": ["gain_db", "offset_untrimmed_signed_mv", "offset_residual_signed_mv", "trim_code", "supply_ma"],
}
COLUMNS = ["gain_db", "offset_untrimmed_signed_mv", "offset_residual_signed_mv", "trim_code", "supply_ma"]

# the criterion against the run at the smallest step
LIMITS = {"gain_db": 0.02, "offset_untrimmed_signed_mv": 0.1, "offset_residual_signed_mv": 0.1}
CHANGES = ["gain_change_db", "untrimmed_change_mv", "residual_change_mv"]

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERRORS = re.compile(r"^\s*Error\b.*$", re.MULTILINE | re.IGNORECASE)
ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)\s*$", re.MULTILINE)
NETLISTS = re.compile(r"^Not a sign-off\. (.*); runs in (\S+)$", re.MULTILINE)


def picoseconds(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)p", text)
    if not match:
        raise SystemExit(f"convergence: a step is written as picoseconds with a p (5p), not {text!r}")
    return float(match[1])


class Job(Call):
    def __init__(self, signoff, bench, corner, values, step):
        self.bench, self.corner, self.step = bench, corner, step
        self.folder = BUILD / f"{bench}_{corner}_{step}"
        super().__init__(f"{bench} {corner} {step}",
                         [signoff, "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
                          f"--at=temp={values['temp']}", f"--at=vdd={values['vdd']}", f"--at=max_step={step}",
                          "-j", "1", "--out", str(self.folder)],
                         BUILD / f"{bench}_{corner}_{step}.log")

    def result(self):
        """({figure: value}, data rows, netlists, failure text) of the finished run."""
        text = self.log.read_text()
        netlists = NETLISTS.search(text)
        runs = sorted(path for path in (self.folder / "spec" / self.bench).glob("*") if path.is_dir())
        if len(runs) != 1:
            return {}, None, None, f"signoff sim exited {self.exit_code} with {len(runs)} run folders, not 1"
        found = {}
        for log in ("run.log", "post.log"):
            path = runs[0] / log
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    if match := PRINTED.match(line):
                        found[match[1]] = float(match[2])
        log = runs[0] / "run.log"
        counts = ROWS.findall(log.read_text(errors="replace")) if log.is_file() else []
        # signoff sim also exits 1 when a row misses its limit, such as the supply row held to tt, so a
        # run counts as failed only when a figure is missing.
        missing = [name for name in FIGURES[self.bench] if name not in found]
        failure = ""
        if missing:
            log = runs[0] / "run.log"
            errors = ERRORS.findall(log.read_text(errors="replace")) if log.is_file() else []
            failure = (f"no {', '.join(missing)}; " + (f"ngspice: {errors[0].strip()}" if errors else
                       f"signoff sim exited {self.exit_code}") + f" ({runs[0]})")
        return ({name: found[name] for name in FIGURES[self.bench] if name in found},
                int(counts[-1]) if counts else None, netlists[1] if netlists else None, failure)



def main(argv=None):
    parser = argparse.ArgumentParser(prog="convergence", description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot", help="corner names, with commas between them")
    parser.add_argument("--steps", default="5p,10p,20p", help="largest time steps, the reference first")
    parser.add_argument("--benches", default="conv,system")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", dest="cores", type=int, default=3, help="signoff sim calls at a time, each on one core")
    parser.add_argument("--out", required=True, help="CSV to write")
    arguments = parser.parse_args(argv)

    corners, steps, benches = (arguments.corners.split(","), arguments.steps.split(","),
                               arguments.benches.split(","))
    known = corners_of(CONFIG)
    if unknown := [corner for corner in corners if corner not in known]:
        raise SystemExit(f"convergence: no corner {', '.join(unknown)} in {CONFIG}")
    if unknown := [bench for bench in benches if bench not in BENCHES]:
        raise SystemExit(f"convergence: no bench {', '.join(unknown)} here")
    sizes = [picoseconds(step) for step in steps]

    # The longest runs go first, so the cores stay busy to the end.
    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = [Job(arguments.signoff, bench, corner, known[corner], step)
            for bench in benches for step in steps for corner in corners]
    jobs.sort(key=lambda job: (job.bench != "system", picoseconds(job.step)))
    run_all(jobs, arguments.cores, "convergence")

    # every run against the one at the reference step
    results = {(job.bench, job.corner, job.step): (job, *job.result()) for job in jobs}
    rows, netlists, failures, verdicts = [], set(), 0, {}
    for bench in benches:
        for step, size in zip(steps, sizes):
            for corner in corners:
                job, values, count, netlist, failure = results[(bench, corner, step)]
                reference = results[(bench, corner, steps[0])][1]
                netlists.add(netlist)
                changes = {}
                for name, limit in LIMITS.items():
                    if name in FIGURES[bench] and name in values and name in reference:
                        changes[name] = values[name] - reference[name]
                within = not failure and len(changes) == len([name for name in LIMITS if name in FIGURES[bench]]) \
                    and all(abs(change) <= LIMITS[name] for name, change in changes.items())
                if failure:
                    failures += 1
                verdicts.setdefault(step, []).append(within)
                rows.append([bench, corner, f"{size:g}", "" if count is None else count,
                             *[format_value(values.get(name)) for name in COLUMNS],
                             *[format_value(changes.get(name)) for name in LIMITS],
                             "yes" if within else "no", f"{job.cpu_minutes:.2f}", failure])
                print(f"convergence: {bench} {corner} {step}: "
                      + ", ".join(f"{name} {value:g}" for name, value in values.items())
                      + f"; {'within' if within else 'outside'}" + (f"; {failure}" if failure else ""), flush=True)

    netlists.discard(None)
    names = {corner: "{} is {}, {} V, {} C, resistors {} and capacitors {}".format(
        corner, known[corner]["process"], known[corner]["vdd"], known[corner]["temp"],
        known[corner].get("res", "typical"), known[corner].get("cap", "typical")) for corner in corners}
    header = [
        "Generated by 'make convergence' (doc/convergence.py). Do not edit by hand.",
        f"Configuration {CONFIG}, benches " + ", ".join(f"{bench} ({BENCHES[bench]})" for bench in benches)
        + ", each with its largest time step set by --at max_step.",
        f"Netlists: mixer_core extracted from build/layout/mixer_core.gds, the rest as signoff sim names them: "
        + "; ".join(sorted(netlists) or ["none named"]) + ".",
        f"Corners: {'; '.join(names[corner] for corner in corners)}. Nominal runs, no mismatch samples.",
        "Command for each run: " + shlex.join(Job("signoff", "BENCH", "CORNER", {"temp": "TEMP", "vdd": "VDD"},
                                                  "STEP").command),
        f"Changes are against the run at {steps[0]} of the same bench and corner. A run is within when the gain moves "
        "at most 0.02 dB and both signed offsets at most 0.1 mV.",
        "cpu_min is the user and system time of the whole signoff sim call, ngspice and the post scripts included.",
    ]
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        stream.writelines(f"# {line}\n" for line in header)
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["bench", "corner", "max_step_ps", "data_rows", *COLUMNS,
                        *CHANGES, "within", "cpu_min", "failure"])
        table.writerows(rows)

    for step in steps[1:]:
        print(f"convergence: {step}: {'within' if all(verdicts[step]) else 'outside'} at every run")
    print(f"convergence: {len(rows) - failures} of {len(rows)} runs measured; {out}")
    return 1 if failures else 0


def format_value(value):
    return "" if value is None else f"{value:.7g}"


if __name__ == "__main__":
    sys.exit(main())
