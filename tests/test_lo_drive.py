"""Tests of the LO-drive readout: gains at three LO amplitudes and the largest change from the reference."""

import math

import numpy as np
import pytest

from conftest import figures, run_module, uneven_grid, write_table
from measure.lo_drive import largest_change
from measure.waveform import MeasureError

F_IF = 10e6
F_RF = 1.8e9
START = 20e-9
STOP = 120e-9
RF_PEAK = 10e-3

# gains of the three runs, dB: 450 mV is 0.8 dB above the reference, 350 mV 0.5 dB below
GAINS = {350: 9.5, 400: 10.0, 450: 10.8}


def conv_table(path, gain_db, seed):
    time = uneven_grid(125e-9, 1e-12, 5e-12, seed=seed)
    if_peak = RF_PEAK * 10 ** (gain_db / 20)
    return write_table(path, {
        "time": time,
        "ifd": 4e-3 + if_peak * np.sin(2 * math.pi * F_IF * time + 0.7)
        + 3e-3 * np.sin(2 * math.pi * 1.79e9 * time),
        "rfd": RF_PEAK * np.sin(2 * math.pi * F_RF * time + 0.2)})


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lo_drive")
    return {amplitude: conv_table(folder / f"lo_{amplitude}.dat", gain, seed=amplitude)
            for amplitude, gain in GAINS.items()}


def lo_drive_cli(runs, reference=400):
    arguments = []
    for amplitude, path in runs:
        arguments += ["--run", f"{amplitude}={path}"]
    return run_module("measure.lo_drive", *arguments, "--reference", reference, "--if", "ifd", "--rf", "rfd",
                      "--f-if", F_IF, "--f-rf", F_RF, "--start", START, "--stop", STOP)


# known gains

def test_gains_and_largest_change(tables):
    done = lo_drive_cli(tables.items())
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    for amplitude, gain in GAINS.items():
        assert values[f"gain_{amplitude}_db"] == pytest.approx(gain, abs=0.01)
    assert values["gain_change_db"] == pytest.approx(0.8, abs=0.01)


def test_a_fall_counts_as_much_as_a_rise(tables):
    # with 450 mV as the reference, 350 mV is 1.3 dB below it
    done = lo_drive_cli(tables.items(), reference=450)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_change_db"] == pytest.approx(1.3, abs=0.01)


def test_run_order_does_not_matter(tables):
    done = lo_drive_cli(reversed(list(tables.items())))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gain_change_db"] == pytest.approx(0.8, abs=0.01)


# worst-of pick

@pytest.mark.parametrize("gains, expected", [
    ({350: 9.4, 400: 10.0, 450: 10.2}, (350, -0.6)),
    ({450: 10.2, 400: 10.0, 350: 9.4}, (350, -0.6)),
    ({350: 9.8, 400: 10.0, 450: 10.6}, (450, 0.6)),
    ({450: 10.6, 400: 10.0, 350: 9.8}, (450, 0.6)),
])
def test_largest_change_in_both_orders(gains, expected):
    amplitude, change = largest_change(gains, 400)
    assert amplitude == expected[0]
    assert change == pytest.approx(expected[1])


@pytest.mark.parametrize("gains", [{400: 10.0}, {350: 9.5, 450: 10.5}, {350: math.nan, 400: 10.0}])
def test_largest_change_refuses_a_missing_reference_or_nan(gains):
    with pytest.raises(MeasureError):
        largest_change(gains, 400)


# missing or garbled input

def test_missing_file_fails(tables, tmp_path):
    runs = [(350, tables[350]), (400, tables[400]), (450, tmp_path / "absent.dat")]
    done = lo_drive_cli(runs)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert "gain_change_db" not in done.stdout


def test_garbled_file_fails(tables, tmp_path):
    garbled = tmp_path / "lo_450.dat"
    lines = tables[450].read_text().splitlines(keepends=True)
    garbled.write_text("".join(lines[:50]) + lines[50].replace("e", "x", 1) + "".join(lines[51:]))
    done = lo_drive_cli([(350, tables[350]), (400, tables[400]), (450, garbled)])
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert done.stdout == ""


def test_missing_reference_run_fails(tables):
    done = lo_drive_cli([(350, tables[350]), (450, tables[450])])
    assert done.returncode != 0
    assert "reference" in done.stderr


@pytest.mark.parametrize("text", ["350", "=lo.dat", "abc=lo.dat", "-350=lo.dat", "350="])
def test_garbled_run_argument_fails(tables, text):
    done = run_module("measure.lo_drive", "--run", text, "--run", f"400={tables[400]}", "--reference", 400,
                      "--if", "ifd", "--rf", "rfd", "--f-if", F_IF, "--f-rf", F_RF, "--start", START, "--stop", STOP)
    assert done.returncode != 0
    assert "gain_change_db" not in done.stdout


def test_two_runs_at_one_amplitude_fail(tables):
    done = lo_drive_cli([(350, tables[350]), (400, tables[400]), (400, tables[450])])
    assert done.returncode != 0
    assert "two runs" in done.stderr
