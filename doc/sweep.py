"""Conversion gain of the conv bench over temperature and supply at each corner, into a CSV for the datasheet."""

import argparse
import csv
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/schimix.toml"
BENCH = "conv"
FIGURE = "gain_db"
BUILD = Path("build/sweep/gain_temperature")

SUMMARY = re.compile(rf"^{BENCH} (\w+) temp=(\S+) vdd=(\S+): (.*)$")
FIGURES = re.compile(r"^(\w+)=(\S+)$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")
NETLISTS = re.compile(r"^Not a sign-off\. (.*); runs in (\S+)$")


def numbers(text):
    return [float(word) for word in text.split(",")]


def command(signoff, corner, temperatures, supplies, cores):
    # --samples 0, since conv's mismatch rows would otherwise add 12 samples at every point
    return [signoff, "sim", CONFIG, BENCH, "--corner", corner, "--samples", "0",
            f"--at=temp={','.join(temperatures)}", f"--at=vdd={','.join(supplies)}",
            "-j", str(cores), "--out", str(BUILD / corner)]


def printed_gain(log):
    """The figure from the post script's log, whose every line must read 'name = number'."""
    found = {}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line)
        if not match:
            raise SystemExit(f"sweep: {log}: unparsed line {line!r}")
        found[match[1]] = float(match[2])
    return found.get(FIGURE)


def parse(corner, stdout):
    """({(temp, vdd): (gain or None, failure text)}, netlist words) from one signoff sim call."""
    points, netlists = {}, None
    for line in stdout.splitlines():
        if match := SUMMARY.match(line):
            if match[1] != corner:
                raise SystemExit(f"sweep: a run at {match[1]} in the call for {corner}: {line!r}")
            where = line.split(": ", 1)[0].removeprefix(f"{BENCH} ")
            folder = BUILD / corner / "spec" / BENCH / re.sub(r"[^\w.+-]", "_", where)
            key = (float(match[2]), float(match[3]))
            points[key] = outcome(match[4], folder)
        elif match := NETLISTS.match(line):
            netlists = match[1]
        elif not line.startswith("row ") and line.strip():
            raise SystemExit(f"sweep: unparsed line from signoff sim at {corner}: {line!r}")
    return points, netlists


def outcome(summary, folder):
    words = summary.split(", ")
    if not all(FIGURES.match(word) for word in words):
        return None, summary
    if f"{FIGURE}=none" in words:
        return None, f"{FIGURE} has no value"
    if not any(word.startswith(f"{FIGURE}=") for word in words):
        return None, f"no {FIGURE} was printed ({summary})"
    gain = printed_gain(folder / "post.log")
    if gain is None:
        return None, f"{folder / 'post.log'} holds no {FIGURE}"
    return gain, ""


def corners_of(config):
    """{name: (process, resistors, capacitors)} from the configuration's included limits."""
    limits = tomllib.loads(Path(tomllib.loads(Path(config).read_text())["include"]).read_text())
    return {corner["name"]: (corner["process"], corner.get("res", "typical"), corner.get("cap", "typical"))
            for corner in limits["corner"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sweep", description=__doc__)
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--temp", required=True, help="temperatures in C, with commas between them")
    parser.add_argument("--vdd", required=True, help="supplies in V, with commas between them")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", dest="cores", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--out", required=True, help="CSV to write")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    temperatures, supplies = arguments.temp.split(","), arguments.vdd.split(",")
    known = corners_of(CONFIG)
    if unknown := [corner for corner in corners if corner not in known]:
        raise SystemExit(f"sweep: no corner {', '.join(unknown)} in {CONFIG}")

    # corners one after another, each call with its own folder
    rows, netlists = [], set()
    for corner in corners:
        BUILD.mkdir(parents=True, exist_ok=True)
        call = command(arguments.signoff, corner, temperatures, supplies, arguments.cores)
        print("sweep:", shlex.join(call), flush=True)
        done = subprocess.run(call, capture_output=True, text=True)
        (BUILD / f"{corner}.log").write_text(done.stdout + done.stderr)
        if error := re.search(r"(?m)^SIGNOFF ERROR: (.*)$", done.stdout):
            points, netlist = {}, None
            reason = f"signoff sim: {error[1]}"
        else:
            points, netlist = parse(corner, done.stdout)
            reason = f"signoff sim exited {done.returncode} without reporting the run"
        netlists.add(netlist)
        for vdd in numbers(arguments.vdd):
            for temp in numbers(arguments.temp):
                gain, failure = points.pop((temp, vdd), (None, reason))
                rows.append([corner, *known[corner], f"{vdd:g}", f"{temp:g}", "" if gain is None else f"{gain:.4f}", failure])
                print(f"sweep: {corner} {vdd:g} V {temp:g} C: {failure or f'{gain:.3f} dB'}", flush=True)
        if points:
            raise SystemExit(f"sweep: runs at {corner} that were not asked for: {sorted(points)}")

    # header, then one row a run
    netlists.discard(None)
    if len(netlists) != 1:
        raise SystemExit(f"sweep: signoff named no single set of netlists: {sorted(netlists) or 'none'}")
    skews = ", ".join("{} is {} with resistors {} and capacitors {}".format(corner, *known[corner]) for corner in corners)
    header = [
        "Generated by 'make gain-temperature' (doc/sweep.py). Do not edit by hand.",
        f"Configuration {CONFIG}, bench {BENCH} (benches/conv.sp, measured by measure/gain.py), figure {FIGURE}.",
        f"Netlists: mixer_core extracted from build/layout/mixer_core.gds, the rest from schematics (signoff sim: '{netlists.pop()}').",
        f"Temperature and supply are set by --at. Each corner keeps its process and its resistor and capacitor corners. {skews}.",
        f"Command, for each corner in turn: {shlex.join(command('signoff', 'CORNER', temperatures, supplies, arguments.cores))}",
        "A run that failed or printed no gain has an empty gain_db and its reason under failure.",
    ]
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        stream.writelines(f"# {line}\n" for line in header)
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["corner", "process", "res", "cap", "vdd_v", "temp_c", "gain_db", "failure"])
        table.writerows(rows)

    failed = [row for row in rows if row[-1]]
    print(f"sweep: {len(rows) - len(failed)} of {len(rows)} runs measured; {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
