"""Transistors' two-tone IIP3 at each corner beside the model's, into a CSV for the datasheet."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

from signoff_calls import Call, corners_of, run_all

CONFIG = "doc/two_tone.toml"
MODEL_CONFIG = "signoff/schimix.toml"
BUILD = Path("build/two_tone")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NETLISTS = re.compile(r"^Not a sign-off\. (.*); runs in (\S+)$", re.MULTILINE)

TRANSISTOR_FIGURES = ["pins_low_mv", "wanted_low_mv", "third_low_uv", "pins_high_mv", "wanted_high_mv",
                      "third_high_uv", "im3_slope", "iip3_mv"]
MODEL_FIGURES = ["im3_slope", "iip3_mv"]


class Job(Call):
    def __init__(self, signoff, config, bench, corner, log_name, figures):
        self.bench, self.corner, self.figures = bench, corner, figures
        self.folder = BUILD / f"{bench}_{corner}"
        self.log_name = log_name
        super().__init__(f"{bench} {corner}",
                         [signoff, "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                          "--out", str(self.folder)],
                         BUILD / f"{bench}_{corner}.log")

    def result(self):
        """({figure: value}, netlists, failure text) of the finished run."""
        text = self.log.read_text(errors="replace")
        netlists = NETLISTS.search(text)
        runs = sorted(path for path in (self.folder / "spec" / self.bench).glob("*") if path.is_dir())
        if len(runs) != 1:
            return {}, None, f"signoff sim exited {self.exit_code} with {len(runs)} run folders, not 1"
        found = {}
        path = runs[0] / self.log_name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if match := PRINTED.match(line):
                    found[match[1]] = float(match[2])
        missing = [name for name in self.figures if name not in found]
        failure = f"no {', '.join(missing)} in {path} (signoff sim exited {self.exit_code})" if missing else ""
        return found, netlists[1] if netlists else None, failure


def commit():
    """The checkout's commit, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise SystemExit(f"two-tone: git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="two-tone", description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot", help="corner names, with commas between them")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", dest="cores", type=int, default=3, help="signoff sim calls at a time, each on one core")
    parser.add_argument("--out", required=True, help="CSV to write")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.cores <= 3:
        raise SystemExit("two-tone: -j takes 1 to 3 calls at a time")

    corners = arguments.corners.split(",")
    known = corners_of(MODEL_CONFIG)
    if unknown := [corner for corner in corners if corner not in known]:
        raise SystemExit(f"two-tone: no corner {', '.join(unknown)} in {MODEL_CONFIG}")
    revision = commit()

    # the long transistor runs first, then the model's
    BUILD.mkdir(parents=True, exist_ok=True)
    transistors = {corner: Job(arguments.signoff, CONFIG, "two_tone", corner, "post.log", TRANSISTOR_FIGURES)
                   for corner in corners}
    models = {corner: Job(arguments.signoff, MODEL_CONFIG, "model", corner, "command.log", MODEL_FIGURES)
              for corner in corners}
    run_all([*transistors.values(), *models.values()], arguments.cores, "two-tone")

    rows, netlists, failures = [], set(), []
    for corner in corners:
        values, netlist, failure = transistors[corner].result()
        model, _, model_failure = models[corner].result()
        netlists.add(netlist)
        for text in (failure, model_failure):
            if text:
                failures.append(f"{corner}: {text}")
        if failure or model_failure:
            continue
        difference = 20 * math.log10(model["iip3_mv"] / values["iip3_mv"])
        values = {name: values[name] for name in TRANSISTOR_FIGURES}
        rows.append([corner, *[f"{values[name]:.6g}" for name in TRANSISTOR_FIGURES],
                     f"{model['iip3_mv']:.6g}", f"{model['im3_slope']:.6g}", f"{difference:.3f}",
                     f"{transistors[corner].cpu_minutes:.2f}", f"{models[corner].cpu_minutes:.2f}"])
        print(f"two-tone: {corner}: transistors {values['iip3_mv']:.1f} mV (slope {values['im3_slope']:.3f}), "
              f"model {model['iip3_mv']:.1f} mV, model less transistors {difference:+.2f} dB", flush=True)

    # A partial record is never written.
    if failures:
        for text in failures:
            print(f"two-tone: failed: {text}", file=sys.stderr)
        raise SystemExit(f"two-tone: {len(failures)} runs failed, so {arguments.out} was not written")
    netlists.discard(None)
    if len(netlists) != 1:
        raise SystemExit(f"two-tone: signoff named no single set of netlists: {sorted(netlists) or 'none'}")

    names = "; ".join("{} is {}, {} V, {} C, resistors {} and capacitors {}".format(
        corner, known[corner]["process"], known[corner]["vdd"], known[corner]["temp"],
        known[corner].get("res", "typical"), known[corner].get("cap", "typical")) for corner in corners)
    header = [
        "Generated by 'make two-tone' (doc/two_tone.py). Do not edit by hand.",
        f"Commit {revision}.",
        f"Transistors: bench two_tone of {CONFIG} (benches/two_tone.sp, measured by measure/two_tone.py), mixer_core "
        f"extracted from build/layout/mixer_core.gds, the rest as signoff sim names them: '{netlists.pop()}'.",
        "Two runs at each corner, tones at 1.800 and 1.801 GHz of 20 and 40 mV EMF each, LO 1.79 GHz of 400 mV EMF, "
        "10 ps largest step, window 1 us after 20 ns. IF tones at 10 and 11 MHz, third-order products at 9 and "
        "12 MHz. Amplitudes are peak differential at the pins, per tone.",
        "IIP3 is the pins' amplitude times the square root of the fundamental over the product, in the low run. "
        "im3_slope is the products' growth in dB per dB of the pins' amplitude between the two runs.",
        f"Model: bench model of {MODEL_CONFIG} (measure/model.py), its own characterisation at the corner, tones at "
        "1.800 and 1.802 GHz of 5 and 10 mV EMF. model_less_transistors_db is 20 log10 of the model's IIP3 over "
        "the transistors'.",
        f"Corners: {names}. Nominal runs, no mismatch samples.",
        "cpu_min is the user and system time of each whole signoff sim call.",
    ]
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        stream.writelines(f"# {line}\n" for line in header)
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["corner", *TRANSISTOR_FIGURES, "model_iip3_mv", "model_im3_slope", "model_less_transistors_db",
                        "cpu_min_transistors", "cpu_min_model"])
        table.writerows(rows)
    print(f"two-tone: {len(rows)} corners recorded; {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
