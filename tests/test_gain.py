"""Tests of the conversion gain, the tone projection and the least-margin pick."""

import math

import numpy as np
import pytest

from conftest import figures, run_module, uneven_grid, write_table
from measure.gain import least
from measure.waveform import MeasureError, tone

F_IF = 10e6
F_RF = 1.8e9
F_LO = 1.79e9
START = 40e-9
STOP = 140e-9


IF_PEAK = 10e-3 * math.sqrt(10)


@pytest.fixture(scope="module")
def mixer(tmp_path_factory):
    """IF and RF columns with offsets, harmonics and LO leakage, and three times the tones outside the window."""
    time = uneven_grid(150e-9, 0.5e-12, 3e-12, seed=1)
    scale = np.where((time < START) | (time > STOP), 3.0, 1.0)

    def if_column(peak):
        return (12.3e-3 + scale * peak * np.sin(2 * math.pi * F_IF * time + 0.3)
                + 0.2 * peak * np.sin(2 * math.pi * 2 * F_IF * time)
                + 5e-3 * np.sin(2 * math.pi * F_LO * time) + 2e-3 * np.sin(2 * math.pi * (F_RF + F_LO) * time))

    def rf_column(peak):
        return 3e-3 + scale * peak * np.sin(2 * math.pi * F_RF * time + 1.1) + 1e-3 * np.sin(2 * math.pi * F_LO * time)

    return write_table(tmp_path_factory.mktemp("gain") / "if.dat", {
        "time": time, "ifd": if_column(IF_PEAK), "v(xdut.ifp)": if_column(5e-3),
        "rfd": rf_column(10e-3), "rfd_double": rf_column(20e-3)})


def gain_cli(path, *extra, if_name="ifd", rf_name="rfd", start=START, stop=STOP):
    return run_module("measure.gain", path, "--if", if_name, "--rf", rf_name, "--f-if", F_IF, "--f-rf", F_RF,
                      "--start", start, "--stop", stop, *extra)


# known tones

@pytest.mark.parametrize("if_name, rf_name, if_peak, rf_peak, expected_db", [
    ("ifd", "rfd", IF_PEAK, 10e-3, 10.0),
    ("ifd", "rfd_double", IF_PEAK, 20e-3, 10.0 - 20 * math.log10(2)),
    ("v(xdut.ifp)", "rfd", 5e-3, 10e-3, -20 * math.log10(2)),
])
def test_gain_of_known_tones(mixer, if_name, rf_name, if_peak, rf_peak, expected_db):
    done = gain_cli(mixer, if_name=if_name, rf_name=rf_name)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["gain_db"] == pytest.approx(expected_db, abs=0.01)
    assert values["if_mv"] == pytest.approx(if_peak * 1e3, rel=1e-3)
    assert values["rf_mv"] == pytest.approx(rf_peak * 1e3, rel=1e-3)


def test_prefix_names_the_gain(mixer):
    done = gain_cli(mixer, "--prefix", "system_gain")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["system_gain_db"] == pytest.approx(10.0, abs=0.01)


def test_projection_is_exact_for_piecewise_linear_samples():
    # Steps from 1 ps to 0.3 ns take both the series and the closed-form kernels.
    rng = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 3e-10, 3000))))
    values = rng.normal(size=time.size)
    dense = np.linspace(time[0], time[-1], 2_000_001)
    product = np.interp(dense, time, values) * np.exp(-2j * math.pi * F_RF * dense)
    reference = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(dense)) * 2 / time[-1]
    assert tone(time, values, F_RF) == pytest.approx(reference, rel=1e-5)


# window checks

def test_window_must_hold_whole_periods(mixer):
    done = gain_cli(mixer, stop=STOP + 0.01e-9)
    assert done.returncode != 0
    assert "whole number" in done.stderr
    assert "gain_db" not in done.stdout


def test_swapped_window_fails(mixer):
    done = gain_cli(mixer, start=STOP, stop=START)
    assert done.returncode != 0
    assert "not before" in done.stderr


# worst-of pick

@pytest.mark.parametrize("margins", [
    {"xm1": 0.21, "xm2": 0.05, "xm3": 0.13},
    {"xm3": 0.13, "xm2": 0.05, "xm1": 0.21},
])
def test_least_margin_in_both_orders(margins):
    assert least(margins) == ("xm2", 0.05)


def test_least_takes_a_negative_margin():
    assert least({"xm1": 0.02, "xm2": -0.04}) == ("xm2", -0.04)
    assert least({"xm2": -0.04, "xm1": 0.02}) == ("xm2", -0.04)


@pytest.mark.parametrize("margins", [{}, {"xm1": 0.2, "xm2": math.nan}])
def test_least_refuses_nothing_or_nan(margins):
    with pytest.raises(MeasureError):
        least(margins)


# broken tables

GOOD = [" time            ifd             rfd             ",
        " 0.00000000e+00  1.00000000e-03  0.00000000e+00 ",
        " 1.00000000e-10  2.00000000e-03  1.00000000e-03 ",
        " 2.00000000e-10  3.00000000e-03 -1.00000000e-03 "]


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    ("", "empty file"),
    (GOOD[0] + "\n", "no data rows"),
    ("\n".join(GOOD[1:]) + "\n", "not 'time'"),
    ("\n".join(GOOD) + "\n 3.00000000e-10  4.00000000e-03\n", "the last row has 2 fields"),
    ("\n".join(GOOD) + "\n 3.00000000e-10  4.00000000e-03  2.0", "truncated"),
    ("\n".join(GOOD) + "\n 3.00000000e-10  4.0000x000e-03  0.00000000e+00\n", "not a number"),
    ("\n".join(GOOD) + "\n 3.00000000e-10  nan  0.00000000e+00\n", "is nan"),
    ("\n".join(GOOD) + "\n 2.00000000e-10  4.00000000e-03  0.00000000e+00\n", "does not increase"),
    ("\n".join(GOOD).replace("rfd", "rfx") + "\n", "no column 'rfd'"),
])
def test_broken_tables_fail(tmp_path, content, message):
    path = tmp_path / "if.dat"
    if content is not None:
        path.write_text(content)
    done = gain_cli(path, start=0.0, stop=100e-9)
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_window_beyond_the_data_fails(mixer):
    done = gain_cli(mixer, start=100e-9, stop=200e-9)
    assert done.returncode != 0
    assert "not the window" in done.stderr
