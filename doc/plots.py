"""Draws the datasheet's plots from a sign-off run's folder (default build/signoff/schimix)."""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.waveform import read_table, tone, window

LO_PERIOD = 1 / 1.79e9
IMAGES = Path(__file__).resolve().parent / "img"
RUN = {"name": "the last sign-off run"}


def lo_average(time, value, step=2e-9):
    """Mean over whole LO periods around each point of a coarse grid, to show the IF's DC."""
    grid = np.arange(time[0] + LO_PERIOD * 20, time[-1] - LO_PERIOD * 20, step)
    window = LO_PERIOD * 18
    fine = np.linspace(-window / 2, window / 2, 181)
    return grid, np.array([np.interp(centre + fine, time, value).mean() for centre in grid])


def system_plot(folder):
    table = read_table(folder / "spec" / "system" / "tt" / "system.dat")
    time = table.time
    grid, offset = lo_average(time, table.column("ifd"))
    bits = np.array([table.column(f"v(t{bit})") > 0.9 for bit in range(6)])
    code = sum(bits[bit].astype(int) << bit for bit in range(6))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    upper.plot(grid * 1e6, offset * 1e3, color="tab:blue")
    upper.set_ylabel("V(IFP) - V(IFN), mV\n(LO-period mean)")
    upper.set_ylim(-40, 40)
    upper.grid(alpha=0.3)
    lower.step(time * 1e6, code, where="post", color="tab:red")
    lower.set_ylabel("trim code")
    lower.set_xlabel("time, us")
    lower.grid(alpha=0.3)
    figure.suptitle(f"Whole-circuit run at tt, extracted core, {RUN['name']}: start-up, trim, then mixing", fontsize=10)
    figure.tight_layout()
    figure.savefig(IMAGES / "system_tt.png", dpi=90)


def gain_plot(folder):
    corners = ["ss_cold", "tt", "ff_hot"]
    found = _values(folder, "gain")
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.bar(corners, [found[corner] for corner in corners], color="tab:blue")
    axes.axhline(8, color="tab:red", linestyle="--", label="specification, at least 8 dB")
    axes.set_ylabel("conversion gain, dB")
    axes.set_ylim(0, 14)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"conv bench, extracted core, {RUN['name']}", fontsize=10)
    figure.tight_layout()
    figure.savefig(IMAGES / "gain_corners.png", dpi=90)


def gain_temperature_plot(path=Path(__file__).resolve().parent / "data" / "gain_temperature.csv"):
    with open(path) as stream:
        entries = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not entries:
        raise SystemExit(f"plots: no runs in {path}")
    figure, axes = plt.subplots(figsize=(5, 3.5))
    styles = {"1.65": "-", "1.95": ":"}
    colours = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}
    for process, vdd in dict.fromkeys((entry["process"], entry["vdd_v"]) for entry in entries):
        chosen = [entry for entry in entries if (entry["process"], entry["vdd_v"]) == (process, vdd)]
        temperature = [float(entry["temp_c"]) for entry in chosen]
        gain = [float(entry["gain_db"]) if entry["gain_db"] else np.nan for entry in chosen]
        axes.plot(temperature, gain, styles.get(vdd, "-."), marker="o", markersize=3,
                  color=colours.get(process), label=f"{process}, {vdd} V")
    axes.axhline(8, color="black", linestyle="--", linewidth=1, label="limit, 8 dB")
    failed = sum(1 for entry in entries if entry["failure"])
    axes.set_xlabel("temperature, C")
    axes.set_ylabel("conversion gain, dB")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=7, ncol=2)
    axes.set_title("Transistors, extracted core, make gain-temperature"
                   + (f"\n{failed} runs failed, see the CSV" if failed else ""), fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "gain_temperature.png", dpi=100)


CORNERS = ["ss_cold", "tt", "ff_hot"]
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
SEARCH_RUN = re.compile(r"^# amp \S+ mV: rf (\S+) mV, if \S+ mV, gain (\S+) dB")


def compression_plot(folder):
    figure, axes = plt.subplots(figsize=(5, 3.5))
    p1db = _values(folder, "compression")
    for corner in CORNERS:
        log = folder / "spec" / "compression" / corner / "command.log"
        runs = sorted((float(match[1]), float(match[2]))
                      for match in map(SEARCH_RUN.match, log.read_text().splitlines()) if match)
        if len(runs) < 3:
            raise SystemExit(f"plots: {log} has {len(runs)} search runs")
        pins, gain = zip(*runs)
        axes.plot(pins, gain, marker="o", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, P1dB {p1db[corner]:.0f} mV")
    axes.axvline(50, color="black", linestyle="--", linewidth=1, label="limit, 50 mV")
    axes.set_xscale("log")
    axes.set_xlabel("RF at the pins, mV peak differential")
    axes.set_ylabel("conversion gain, dB")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Compression search, extracted core, {RUN['name']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "compression.png", dpi=100)


NOISE_PARTS = [("noise_ahead_nv", "RF pair and tail,\nthermal"), ("noise_after_nv", "after the quad"),
               ("noise_coupling_nv", "coupling"), ("switch_white_nv", "switching,\nwhite"),
               ("switch_flicker_nv", "switching,\nflicker"), ("switch_cap_nv", "switching,\nC at sources"),
               ("input_nv", "total")]


def noise_plot(folder):
    figure, axes = plt.subplots(figsize=(6.5, 3.2))
    width = 0.26
    for index, corner in enumerate(CORNERS):
        found = _printed(folder / "spec" / "noise" / corner / "post.log")
        values = [found[name] for name, _ in NOISE_PARTS]
        axes.bar(np.arange(len(NOISE_PARTS)) + (index - 1) * width, values, width, color=COLOURS[corner], label=corner)
    axes.axhline(7, color="black", linestyle="--", linewidth=1, label="limit on the total, 7")
    axes.set_xticks(np.arange(len(NOISE_PARTS)), [label for _, label in NOISE_PARTS], fontsize=7)
    axes.set_ylabel("input-referred, nV/rtHz")
    axes.legend(fontsize=7)
    axes.set_title(f"Noise estimate at 10 MHz by part, extracted core, {RUN['name']}\n(first three parts before the (pi/2)^2 factor)", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "noise_parts.png", dpi=100)


def two_tone_plot(folder, corner="tt", amplitude_uv=5000):
    run = folder / "spec" / "model" / corner
    table = read_table(run / f"two_tone_{amplitude_uv}" / "two_tone.dat")
    time, values = window(table, table.column("ifd"), 50e-9, 550e-9)
    frequencies = np.arange(1, 16) * 2e6
    levels = [20 * math.log10(abs(tone(time, values, frequency))) for frequency in frequencies]
    iip3 = _values(folder, "iip3")[corner]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.stem(frequencies / 1e6, levels, bottom=-160, basefmt=" ")
    axes.set_ylim(-160, 0)
    axes.set_xlabel("IF frequency, MHz")
    axes.set_ylabel("V(IFP) - V(IFN), dBV peak")
    axes.grid(alpha=0.3)
    axes.set_title(f"Model, {RUN['name']}, two tones of {amplitude_uv / 1e3:g} mV EMF at {corner}: IIP3 {iip3:.0f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / "model_two_tone.png", dpi=100)


def _printed(path):
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


def _values(folder, row):
    """{where: value} of one row, from the run's spec/values.csv."""
    with open(folder / "spec" / "values.csv") as table:
        found = {entry["where"]: float(entry["value"]) for entry in csv.DictReader(table) if entry["row"] == row}
    if not found:
        raise SystemExit(f"plots: no row {row} in {folder}")
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/schimix")
    if len(sys.argv) > 2:
        RUN["name"] = f"run {sys.argv[2]}"
    IMAGES.mkdir(exist_ok=True)
    system_plot(folder)
    gain_plot(folder)
    compression_plot(folder)
    noise_plot(folder)
    two_tone_plot(folder)
    gain_temperature_plot()


if __name__ == "__main__":
    main()
