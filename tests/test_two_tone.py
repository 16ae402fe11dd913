import math

import numpy as np
import pytest

from conftest import write_table
from measure.two_tone import intercept, products
from measure.waveform import MeasureError, read_table

RF = (1.8e9, 1.801e9)
IF = (10e6, 11e6)
THIRD = (9e6, 12e6)


def two_tone_table(path, pins, wanted, third, stop=1020e-9, step=10e-12):
    time = np.arange(0, stop + step / 2, step)
    rfd = sum(pins * np.sin(2 * math.pi * frequency * time + 0.3) for frequency in RF)
    ifd = sum(wanted * np.cos(2 * math.pi * frequency * time) for frequency in IF)
    ifd = ifd + sum(third * np.sin(2 * math.pi * frequency * time + 1.1) for frequency in THIRD)
    return read_table(write_table(path, {"time": time, "ifd": ifd, "rfd": rfd}))


def test_products_reads_each_tone_and_product(tmp_path):
    table = two_tone_table(tmp_path / "run.dat", 16.7e-3, 57e-3, 70e-6)
    pins, wanted, third = products(table, 20e-9, 1020e-9, RF, IF, THIRD)
    assert pins == pytest.approx(16.7e-3, rel=2e-3)
    assert wanted == pytest.approx(57e-3, rel=2e-3)
    assert third == pytest.approx(70e-6, rel=2e-2)


def test_products_refuses_a_window_of_broken_periods(tmp_path):
    table = two_tone_table(tmp_path / "run.dat", 16.7e-3, 57e-3, 70e-6)
    with pytest.raises(MeasureError, match="not a whole number"):
        products(table, 20e-9, 520e-9, RF, IF, THIRD)


def test_products_refuses_a_missing_product(tmp_path):
    table = two_tone_table(tmp_path / "run.dat", 16.7e-3, 57e-3, 0.0, step=20e-12)
    table.data[:, 1] = 0.0
    with pytest.raises(MeasureError, match="missing"):
        products(table, 20e-9, 1020e-9, RF, IF, THIRD)


def test_intercept_of_a_cubic():
    low = (16.7e-3, 57e-3, 70e-6)
    high = (33.4e-3, 114e-3, 560e-6)
    slope, iip3 = intercept(low, high)
    assert slope == pytest.approx(3.0, rel=1e-12)
    assert iip3 == pytest.approx(16.7e-3 * math.sqrt(57e-3 / 70e-6), rel=1e-12)


def test_intercept_refuses_runs_in_the_wrong_order():
    with pytest.raises(MeasureError, match="not above"):
        intercept((33.4e-3, 114e-3, 560e-6), (16.7e-3, 57e-3, 70e-6))
