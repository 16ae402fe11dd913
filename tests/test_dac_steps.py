"""Tests of the trim DAC's step linearity readout."""

import numpy as np
import pytest

from conftest import ROOT, figures, write_table
from measure import dac_steps

LSB = 3.125e-6


def sweep(path, dnl=None, direction=-1):
    """Currents at codes 0 to 63 whose steps carry the DNL given by code; the other steps
    share the opposite of their sum, so the end points and the LSB stay as designed."""
    errors = np.zeros(63)
    for code, value in (dnl or {}).items():
        errors[code - 1] = value
    others = [index for index in range(63) if index + 1 not in (dnl or {})]
    errors[others] -= errors.sum() / len(others)
    current = np.concatenate(([0.0], np.cumsum(direction * LSB * (1 + errors)))) - direction * 31.5 * LSB
    return write_table(path, {"v-sweep": np.arange(64.0), "idiff": current})


def readout(capsys, path, direction="decreasing"):
    status = dac_steps.main([str(path), "--column", "idiff", "--direction", direction])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.err


def test_ideal_ramp(tmp_path, capsys):
    status, values, _ = readout(capsys, sweep(tmp_path / "ramp.dat"))
    assert status == 0
    assert values["lsb_ua"] == pytest.approx(LSB * 1e6, rel=1e-6)
    assert values["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["nonmonotonic_steps"] == 0


@pytest.mark.parametrize("value", [0.3, -0.3])
def test_planted_step(tmp_path, capsys, value):
    status, values, _ = readout(capsys, sweep(tmp_path / "planted.dat", {40: value}))
    assert status == 0
    assert values["dnl_lsb"] == pytest.approx(abs(value), abs=1e-6)
    assert values["dnl_signed_lsb"] == pytest.approx(value, abs=1e-6)
    assert values["dnl_code"] == 40
    assert values["nonmonotonic_steps"] == 0


def test_reversed_step(tmp_path, capsys):
    status, values, _ = readout(capsys, sweep(tmp_path / "stuck.dat", {32: -1.2}))
    assert status == 0
    assert values["dnl_lsb"] == pytest.approx(1.2, abs=1e-6)
    assert values["nonmonotonic_steps"] == 1


def test_swapped_sign(tmp_path, capsys):
    status, values, _ = readout(capsys, sweep(tmp_path / "swapped.dat", direction=1))
    assert status == 0
    assert values["nonmonotonic_steps"] == 63
    assert values["dnl_lsb"] == pytest.approx(2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.25, -0.4), (-0.4, 0.25)])
def test_worst_of_a_pair(tmp_path, capsys, first, second):
    status, values, _ = readout(capsys, sweep(tmp_path / "pair.dat", {12: first, 50: second}))
    assert status == 0
    assert values["dnl_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert values["dnl_signed_lsb"] == pytest.approx(-0.4, abs=1e-6)
    assert values["dnl_code"] == (12 if first == -0.4 else 50)


def test_missing_file(tmp_path, capsys):
    status, values, error = readout(capsys, tmp_path / "absent.dat")
    assert status != 0
    assert "no such file" in error
    assert "dnl_lsb" not in values


def test_garbled_table(capsys):
    status, values, error = readout(capsys, ROOT / "tests/cases/dac_steps_garbled.dat")
    assert status != 0
    assert "not a number" in error
    assert "dnl_lsb" not in values


def test_short_table(tmp_path, capsys):
    path = tmp_path / "short.dat"
    write_table(path, {"v-sweep": np.arange(63.0), "idiff": -LSB * np.arange(63.0)})
    status, _, error = readout(capsys, path)
    assert status != 0
    assert "63 codes, not 64" in error


def test_codes_out_of_order(tmp_path, capsys):
    path = tmp_path / "shifted.dat"
    write_table(path, {"v-sweep": np.arange(64.0) + 1, "idiff": -LSB * np.arange(64.0)})
    status, _, error = readout(capsys, path)
    assert status != 0
    assert "not the codes 0 to 63" in error


def test_zero_lsb(tmp_path, capsys):
    path = tmp_path / "flat.dat"
    write_table(path, {"v-sweep": np.arange(64.0), "idiff": np.full(64, 1e-6)})
    status, _, error = readout(capsys, path)
    assert status != 0
    assert "LSB is zero" in error

