"""Tests of the 1 dB compression search against compressors with known answers."""

import math
import random

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from conftest import ROOT, figures, run_module
from measure.compression import bracket, find_p1db, least_cascode
from measure.waveform import MeasureError

SMALL = 5e-3


def tanh_gain(vc, gain=3.0):
    """Gain in dB of the fundamental through gain * vc * tanh(x / vc), from a sampled period."""
    phase = np.arange(4096) * 2 * math.pi / 4096

    def gain_of(amplitude):
        output = gain * vc * np.tanh(amplitude * np.sin(phase) / vc)
        fundamental = abs(np.fft.rfft(output)[1]) * 2 / phase.size
        return 20 * math.log10(fundamental / amplitude)
    return gain_of


def tanh_reference(vc, gain=3.0):
    """(1 dB point, small-signal gain in dB) of the same stage by direct integration and a root find."""
    def fundamental(amplitude):
        integrand = lambda angle: gain * vc * math.tanh(amplitude * math.sin(angle) / vc) * math.sin(angle)
        return 2 / math.pi * quad(integrand, 0, math.pi, epsabs=1e-15, epsrel=1e-12)[0]

    target = fundamental(SMALL) / SMALL * 10 ** (-1 / 20)
    point = brentq(lambda amplitude: fundamental(amplitude) / amplitude - target, SMALL, 20 * vc, xtol=1e-9)
    return point, 20 * math.log10(fundamental(SMALL) / SMALL)


@pytest.mark.parametrize("vc", [25e-3, 83.5e-3, 110e-3])
def test_tanh_stage(vc):
    point, g0_db = tanh_reference(vc)
    search = find_p1db(tanh_gain(vc))
    assert search.p1db == pytest.approx(point, abs=0.5e-3)
    assert search.g0_db == pytest.approx(g0_db, abs=1e-6)
    assert search.count <= 9


def test_cubic_stage():
    # y = x - k x^3 has the fundamental A - 3 k A^3 / 4, so the point is analytic.
    k = 60.0
    search = find_p1db(lambda amplitude: 20 * math.log10(1 - 0.75 * k * amplitude**2))
    ratio = 10 ** (-1 / 20)
    reference = math.sqrt((1 - ratio * (1 - 0.75 * k * SMALL**2)) / (0.75 * k))
    assert search.p1db == pytest.approx(reference, abs=0.5e-3)


def test_expansion_before_compression():
    # The gain first rises by up to 0.4 dB, then falls as a tanh stage does.
    compressor = tanh_gain(70e-3)
    search = find_p1db(lambda amplitude: compressor(amplitude) + 0.4 * math.tanh(amplitude / 20e-3) ** 2)
    g0_db = compressor(SMALL) + 0.4 * math.tanh(SMALL / 20e-3) ** 2
    crossing = brentq(lambda amplitude: compressor(amplitude) + 0.4 * math.tanh(amplitude / 20e-3) ** 2
                      - g0_db + 1, 30e-3, 200e-3, xtol=1e-9)
    assert search.p1db == pytest.approx(crossing, abs=0.5e-3)


def test_power_law_drop_is_found_in_few_runs():
    # A drop of (A / 100 mV)^3 dB, measured from its value at 5 mV, is two compressed runs' power law.
    search = find_p1db(lambda amplitude: 10.0 - (amplitude / 0.1) ** 3, start=50e-3, factor=1.5)
    assert search.p1db == pytest.approx(0.1 * (1 + 0.05**3) ** (1 / 3), abs=1e-7)
    assert search.count <= 6


def test_step_up_jump_is_held_to_the_factor_squared():
    # The two runs at 50 and 75 mV predict a crossing near 1 V; the next run goes no further than 168.75 mV.
    calls = []

    def gentle(amplitude):
        calls.append(amplitude)
        return 10.0 - 0.001 * (amplitude / 0.05) ** 2 - (20.0 if amplitude > 0.15 else 0.0)
    find_p1db(gentle, start=50e-3, factor=1.5)
    assert calls[:4] == pytest.approx([5e-3, 50e-3, 75e-3, 75e-3 * 1.5**2])


# worst-of picks

POINTS = [(5e-3, 10.0), (30e-3, 9.7), (42e-3, 8.8), (58.8e-3, 9.2), (82.3e-3, 7.5)]


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_bracket_is_the_first_compressed_amplitude(order):
    points = list(POINTS)
    if order == "falling":
        points.reverse()
    elif order == "shuffled":
        random.Random(3).shuffle(points)
    assert bracket(dict(points), 10.0) == ((30e-3, 9.7), (42e-3, 8.8))


def test_bracket_needs_a_drop_past_one_db():
    assert bracket({5e-3: 10.0, 30e-3: 9.5, 42e-3: 9.0}, 10.0) is None


CASCODE = ["cascode_min         =  4.120000e-05 at=  1.510000e-06",
           "cascode_min = 6.3e-05"]


@pytest.mark.parametrize("lines", [CASCODE, CASCODE[::-1]])
def test_least_cascode_current_in_both_orders(lines):
    assert least_cascode("\n".join(lines), "run.log") == pytest.approx(41.2e-6)


@pytest.mark.parametrize("text", ["", "cascode_min = nan", "cascode_min = 4e-5\ncascode_min = -"])
def test_least_cascode_current_refuses_garbled_lines(text):
    with pytest.raises(MeasureError):
        least_cascode(text, "run.log")


# searches that must fail

def test_linear_stage_fails_within_the_budget():
    calls = []

    def flat(amplitude):
        calls.append(amplitude)
        return 10.0
    with pytest.raises(MeasureError, match="no 1 dB point"):
        find_p1db(flat)
    assert len(calls) == 9


def test_nan_gain_fails():
    with pytest.raises(MeasureError, match="nan"):
        find_p1db(lambda amplitude: math.nan if amplitude > 40e-3 else 10.0)


# the command on ngspice runs of a tanh deck

@pytest.fixture
def corner(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {"SIGNOFF_DIR": str(tmp_path / "work"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt"}


def test_command_on_a_tanh_deck(corner, tmp_path):
    done = run_module("measure.compression", "--deck", ROOT / "tests/cases/compression_tanh.sp", env=corner)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    point, g0_db = tanh_reference(83.5e-3, 3.1623)
    assert values["p1db_mv"] == pytest.approx(point * 1e3, abs=0.5)
    assert values["g0_db"] == pytest.approx(g0_db, abs=0.01)
    assert values["runs"] <= 9

    # The deck prints 100 uA less 1 mA/V of amp, and a second line 50 uA higher.
    amplitudes = [float(line.split()[2]) for line in done.stdout.splitlines() if line.startswith("# amp")]
    nearest = min(amplitudes, key=lambda amplitude: abs(amplitude - values["p1db_mv"]))
    assert values["cascode_min_ua"] == pytest.approx(100 - nearest, abs=1e-3)

    deck = (tmp_path / "work/a5000/run.sp").read_text().splitlines()
    assert deck[1:3] == [f'.include "{corner["SIGNOFF_HEADER"]}"', f'.include "{corner["SIGNOFF_NETLIST"]}"']
    assert deck[-2:] == [".param amp=0.005", ".end"]


@pytest.mark.parametrize("line, replacement, message", [
    ("meas tran cascode_min min v(ncas)", "meas tran cascode_min min v(nowhere)", "Error: measure"),
    ('echo "win_stop = 110e-9"', "", "no line 'win_stop = number'"),
    ("wrdata if.dat ifd rfd", "wrdata if.dat ifd", "no column 'rfd'"),
])
def test_command_fails_on_a_broken_run(corner, tmp_path, line, replacement, message):
    text = (ROOT / "tests/cases/compression_tanh.sp").read_text()
    assert line in text
    broken = tmp_path / "broken.sp"
    broken.write_text(text.replace(line, replacement))
    done = run_module("measure.compression", "--deck", broken, env=corner)
    assert done.returncode != 0
    assert message in done.stderr
    assert "p1db_mv" not in done.stdout


def test_command_needs_its_corner(corner):
    done = run_module("measure.compression", "--deck", ROOT / "tests/cases/compression_tanh.sp",
                      env=dict(corner, SIGNOFF_HEADER=""))
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr
