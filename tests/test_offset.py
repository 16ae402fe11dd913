"""Tests of the offset readout and the trim code."""

import math

import numpy as np
import pytest

from conftest import figures, run_module, write_table
from measure.offset import split_names

F_LO = 1.79e9
PERIOD = 1 / F_LO
START = 500e-9
STOP = START + 179 * PERIOD
OFFSET = -3.2e-3


@pytest.fixture(scope="module")
def ripple(tmp_path_factory):
    """A DC offset under LO ripple, sampled densely on the ripple's high half so a plain sample mean reads high."""
    time = [450e-9]
    while time[-1] < 650e-9:
        high = math.sin(2 * math.pi * F_LO * time[-1]) > 0
        time.append(time[-1] + (0.5e-12 if high else 6e-12))
    time = np.array(time)
    level = np.where((time < START) | (time > STOP), 7e-3, OFFSET)
    ifd = (level + 20e-3 * np.sin(2 * math.pi * F_LO * time)
           + 2e-3 * np.sin(2 * math.pi * 2 * F_LO * time + 0.4))

    inside = (time > START) & (time < STOP)
    assert np.mean(ifd[inside]) - OFFSET > 2e-3
    return write_table(tmp_path_factory.mktemp("offset") / "sys.dat", {"time": time, "ifd": ifd})


def offset_cli(path, start=START, stop=STOP, column="ifd"):
    return run_module("measure.offset", path, "--col", column, "--start", start, "--stop", stop,
                      "--period", PERIOD, "--name", "offset_untrimmed")


def test_offset_keeps_its_sign(ripple):
    done = offset_cli(ripple)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["offset_untrimmed_signed_mv"] == pytest.approx(OFFSET * 1e3, abs=0.01)
    assert values["offset_untrimmed_mv"] == pytest.approx(abs(OFFSET) * 1e3, abs=0.01)


def test_offset_window_must_hold_whole_periods(ripple):
    done = offset_cli(ripple, stop=STOP + 0.4 * PERIOD)
    assert done.returncode != 0
    assert "whole number" in done.stderr
    assert done.stdout == ""


def test_offset_window_within_tolerance_passes(ripple):
    done = offset_cli(ripple, stop=STOP + 0.5e-3 * PERIOD)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("start, stop, message", [
    (STOP, START, "not before"),
    (300e-9, 300e-9 + 179 * PERIOD, "not the window"),
])
def test_offset_bad_window_fails(ripple, start, stop, message):
    done = offset_cli(ripple, start=start, stop=stop)
    assert done.returncode != 0
    assert message in done.stderr


def test_offset_missing_column_fails(ripple):
    done = offset_cli(ripple, column="v(ifp)")
    assert done.returncode != 0
    assert "no column 'v(ifp)'" in done.stderr


def test_offset_garbled_table_fails(tmp_path):
    path = tmp_path / "sys.dat"
    path.write_text(" time ifd\n 0.0 1e-3\n 1e-9 -\n")
    done = offset_cli(path, start=0.0, stop=PERIOD)
    assert done.returncode != 0
    assert "not a number" in done.stderr


# trim code

BITS = [f"v(t{bit})" for bit in range(6)]


@pytest.fixture(scope="module")
def code_table(tmp_path_factory):
    """Code 22 until 1.0 us, 41 until 1.3 us, then 63, with 100 ps edges."""
    time = np.array([0, 0.99e-6, 1.0e-6, 1.0001e-6, 1.29e-6, 1.3e-6, 1.3001e-6, 1.5e-6])
    codes = [22, 22, 22, 41, 41, 41, 63, 63]
    vdd = 1.65
    columns = {"time": time}
    for bit, name in enumerate(BITS):
        columns[name] = np.array([vdd * (code >> bit & 1) for code in codes])
    return write_table(tmp_path_factory.mktemp("code") / "sys.dat", columns)


def code_cli(path, at, *extra, env=None):
    return run_module("measure.offset", path, "--code", ",".join(BITS), "--at", at, *extra, env=env)


@pytest.mark.parametrize("at, code", [(0.5e-6, 22), (1.2e-6, 41), (1.4e-6, 63)])
def test_trim_code_bit_zero_first(code_table, at, code):
    done = code_cli(code_table, at, "--vdd", 1.65)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"trim_code": code}


def test_trim_code_under_its_own_name(code_table):
    done = code_cli(code_table, 1.2e-6, "--vdd", 1.65, "--code-name", "trim_code_q")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"trim_code_q": 41}


def test_trim_code_takes_the_supply_from_the_corner(code_table):
    done = code_cli(code_table, 1.2e-6, env={"SIGNOFF_VDD": "1.65"})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"trim_code": 41}


@pytest.mark.parametrize("at, extra, message", [
    (1.00005e-6, ("--vdd", 1.65), "unresolved"),
    (1.2e-6, ("--vdd", 3.3), "unresolved"),
    (1.6e-6, ("--vdd", 1.65), "not 1.6e-06 s"),
])
def test_trim_code_refuses_an_unclear_read(code_table, at, extra, message):
    done = code_cli(code_table, at, *extra)
    assert done.returncode != 0
    assert message in done.stderr
    assert "trim_code" not in done.stdout


def test_bit_names_split_outside_parentheses():
    assert split_names("v(a,b),v(t1), t2") == ["v(a,b)", "v(t1)", "t2"]


@pytest.fixture(scope="module")
def codes(tmp_path_factory):
    """Two offsets under the same LO ripple, 32 codes apart."""
    time = np.linspace(START - 20e-9, STOP + 20e-9, 20001)
    ripple = 20e-3 * np.sin(2 * math.pi * F_LO * time)
    folder = tmp_path_factory.mktemp("step")
    mid = write_table(folder / "mid.dat", {"time": time, "ifd": 1.5e-3 + ripple})
    low = write_table(folder / "low.dat", {"time": time, "ifd": 1.5e-3 + 32 * 0.75e-3 + ripple})
    return mid, low


def step_cli(first, reference, span=32):
    return run_module("measure.offset", first, "--col", "ifd", "--start", START, "--stop", STOP,
                      "--period", PERIOD, "--name", "lsb_lo", "--reference", reference, "--span", span)


def test_step_between_two_codes(codes):
    mid, low = codes
    done = step_cli(low, mid)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lsb_lo_mv"] == pytest.approx(0.75, abs=1e-3)


def test_step_keeps_its_sign_in_the_other_order(codes):
    mid, low = codes
    done = step_cli(mid, low)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["lsb_lo_mv"] == pytest.approx(-0.75, abs=1e-3)


def test_step_needs_both_options_and_a_positive_span(codes):
    mid, low = codes
    assert step_cli(low, mid, span=0).returncode != 0
    done = run_module("measure.offset", low, "--col", "ifd", "--start", START, "--stop", STOP,
                      "--period", PERIOD, "--reference", mid)
    assert done.returncode != 0


def test_step_from_a_missing_reference_fails(codes, tmp_path):
    mid, low = codes
    done = step_cli(low, tmp_path / "absent.dat")
    assert done.returncode != 0
    assert done.stdout == ""
