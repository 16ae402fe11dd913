"""Tests of the quadrature pair's gain, phase and image rejection."""

import math

import numpy as np
import pytest

from conftest import figures, run_module, uneven_grid, write_table
from measure.iq import CAP_DB, main, rejection_db, wrap

F_IF = 10e6
F_LO = 1.79e9
F_WANTED = 1.8e9
F_IMAGE = 1.78e9
START = 20e-9
STOP = 120e-9
GAIN_DB = 10.0
RF_PHASE = 1.1
LO_PHASE = 0.4

# (Q over I in dB, LO phase error of Q in degrees, IF phase error of Q in degrees)
ORIENTATIONS = {
    "q_lo_lead": (0.25, 0.6, 0.0),
    "i_lo_lead": (-0.25, 0.6, 0.0),
    "q_lo_lag": (0.25, -0.6, 0.0),
    "i_lo_lag": (-0.25, -0.6, 0.0),
    "q_if_lead": (0.25, 0.0, 0.6),
    "i_if_lag": (-0.25, 0.0, -0.6),
    "split": (0.1, 0.3, 0.3),
    "exact": (0.0, 0.0, 0.0),
}
BOTH_WAYS = ["q_lo_lead", "i_lo_lead", "q_lo_lag", "i_lo_lag", "q_if_lead", "i_if_lag"]


def expected_db(ratio_db, error_deg):
    """The image rejection formula written out directly."""
    ratio = 10 ** (ratio_db / 20)
    cosine = math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio**2) / (1 - 2 * ratio * cosine + ratio**2))


def write_runs(folder, f_rf, rf_peak, seed):
    """One table per orientation of a pair run at f_rf, each with offsets, harmonics and LO leakage.

    The Q LO lags the I LO by 90 degrees less its LO error, and the Q IF path adds its IF error. The tones
    are three times larger outside the window, so a window that is not applied shows.
    """
    time = np.union1d(uneven_grid(130e-9, 3e-12, 9e-12, seed), [START, STOP])
    scale = np.where((time < START) | (time > STOP), 3.0, 1.0)
    above = 1 if f_rf > F_LO else -1
    if_peak = rf_peak * 10 ** (GAIN_DB / 20)

    def channel(peak, lo_phase, if_phase):
        phase = above * (RF_PHASE - lo_phase) + if_phase
        return (12.3e-3 + scale * peak * np.cos(2 * math.pi * F_IF * time + phase)
                + 0.2 * peak * np.sin(2 * math.pi * 2 * F_IF * time + phase)
                + 5e-3 * np.sin(2 * math.pi * F_LO * time) + 2e-3 * np.sin(2 * math.pi * (f_rf + F_LO) * time))

    common = {"time": time,
              "ifid": channel(if_peak, LO_PHASE, 0.0),
              "rfd": 3e-3 + scale * rf_peak * np.cos(2 * math.pi * f_rf * time + RF_PHASE)
              + 1e-3 * np.sin(2 * math.pi * F_LO * time)}
    paths = {}
    for name, (ratio_db, lo_error, if_error) in ORIENTATIONS.items():
        quadrature = channel(if_peak * 10 ** (ratio_db / 20), LO_PHASE - math.pi / 2 + math.radians(lo_error),
                             math.radians(if_error))
        paths[name] = write_table(folder / f"{name}.dat", dict(common, ifqd=quadrature))
    silent = (8e-3 + 0.2 * if_peak * np.sin(2 * math.pi * 2 * F_IF * time)
              + 5e-3 * np.sin(2 * math.pi * F_LO * time))
    paths["no_tone"] = write_table(folder / "no_tone.dat", dict(common, ifqd=silent))
    return paths


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{orientation: (wanted run, image run)}, the image run with twice the RF."""
    wanted = write_runs(tmp_path_factory.mktemp("wanted"), F_WANTED, 10e-3, seed=3)
    unwanted = write_runs(tmp_path_factory.mktemp("image"), F_IMAGE, 20e-3, seed=4)
    return {name: (wanted[name], unwanted[name]) for name in wanted}


def iq(capsys, *arguments):
    """(exit code, stdout, stderr) of measure.iq run in this process."""
    try:
        code = main([str(each) for each in arguments])
    except SystemExit as exit:
        code = exit.code
    out, err = capsys.readouterr()
    return code, out, err


def conv(capsys, path, *extra, i_name="ifid", q_name="ifqd", rf_name="rfd", f_rf=F_WANTED, start=START,
         stop=STOP):
    return iq(capsys, "conv", path, "--i", i_name, "--q", q_name, "--rf", rf_name, "--f-if", F_IF, "--f-rf", f_rf,
              "--start", start, "--stop", stop, *extra)


def image(capsys, wanted, unwanted, *extra, i_name="ifid", q_name="ifqd", f_wanted=F_WANTED, f_image=F_IMAGE,
          start=START, stop=STOP):
    return iq(capsys, "image", "--wanted", wanted, "--image", unwanted, "--i", i_name, "--q", q_name,
              "--rf", "rfd", "--f-if", F_IF, "--f-wanted", f_wanted, "--f-image", f_image, "--start", start,
              "--stop", stop, *extra)


# the formula

@pytest.mark.parametrize("ratio, error_deg, decibels", [
    (2.0, 0.0, 10 * math.log10(9)),
    (1.0, 60.0, 10 * math.log10(3)),
    (1.0, 90.0, 0.0),
    (1.0, 120.0, -10 * math.log10(3)),
])
def test_rejection_of_hand_worked_pairs(ratio, error_deg, decibels):
    assert rejection_db(ratio, math.radians(error_deg)) == pytest.approx(decibels, abs=1e-9)


@pytest.mark.parametrize("ratio_db, error_deg", [(0.25, 0.6), (0.3, 0.2), (0.2, 1.0), (1.5, 4.0), (0.01, 0.02)])
def test_rejection_is_the_formula_either_way_round(ratio_db, error_deg):
    value = expected_db(ratio_db, error_deg)
    for ratio in (10 ** (ratio_db / 20), 10 ** (-ratio_db / 20)):
        for error in (math.radians(error_deg), -math.radians(error_deg)):
            assert rejection_db(ratio, error) == pytest.approx(value, abs=1e-6)


def test_rejection_allows_the_imbalance_rows():
    # 35 dB is met by 0.3 dB with 0.2 degree and by 0.2 dB with 1 degree.
    assert rejection_db(10 ** (0.3 / 20), math.radians(0.2)) > 35
    assert rejection_db(10 ** (0.2 / 20), math.radians(1.0)) > 35
    assert rejection_db(10 ** (0.3 / 20), math.radians(1.0)) < 35


def test_exact_pair_is_capped():
    assert rejection_db(1.0, 0.0) == CAP_DB
    assert rejection_db(1.0, math.pi) == -CAP_DB
    assert rejection_db(1.0, 1e-9) == CAP_DB


@pytest.mark.parametrize("degrees, wrapped", [(-180.0, 180.0), (180.0, 180.0), (270.0, -90.0), (-90.0, -90.0),
                                              (-270.0, 90.0), (540.0, 180.0), (0.6, 0.6)])
def test_wrap(degrees, wrapped):
    assert wrap(degrees) == pytest.approx(wrapped, abs=1e-12)


# one run

@pytest.mark.parametrize("orientation", BOTH_WAYS)
def test_known_imbalance_both_ways_round(capsys, runs, orientation):
    ratio_db, lo_error, if_error = ORIENTATIONS[orientation]
    code, out, err = conv(capsys, runs[orientation][0])
    assert code == 0, err
    values = figures(out)
    # The RF samples' linear interpolation reads the RF peak about 0.05 % low, and that is common to both gains.
    assert values["gain_i_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert values["gain_q_db"] == pytest.approx(GAIN_DB + ratio_db, abs=0.01)
    assert values["gain_imbalance_db"] == pytest.approx(0.25, abs=2e-3)
    assert values["quadrature_deg"] == pytest.approx(90 - lo_error + if_error, abs=2e-3)
    assert values["phase_error_deg"] == pytest.approx(0.6, abs=2e-3)
    assert values["irr_db"] == pytest.approx(expected_db(0.25, 0.6), abs=0.02)
    assert values["irr_db"] == pytest.approx(36.30, abs=0.01)


def test_swapped_channels_show(capsys, runs):
    code, out, err = conv(capsys, runs["q_lo_lead"][0], i_name="ifqd", q_name="ifid")
    assert code == 0, err
    values = figures(out)
    assert values["gain_q_db"] - values["gain_i_db"] == pytest.approx(-0.25, abs=2e-3)
    assert values["quadrature_deg"] == pytest.approx(-90 + 0.6, abs=2e-3)
    assert values["phase_error_deg"] == pytest.approx(180 - 0.6, abs=2e-3)
    assert values["irr_db"] == pytest.approx(-expected_db(0.25, 0.6), abs=0.02)


def test_prefix_names_every_figure(capsys, runs):
    code, out, err = conv(capsys, runs["q_lo_lead"][0], "--prefix", "sys")
    assert code == 0, err
    assert list(figures(out)) == ["sys_gain_i_db", "sys_gain_q_db", "sys_gain_imbalance_db", "sys_quadrature_deg",
                                  "sys_phase_error_deg", "sys_irr_db"]


def test_prefix_names_every_image_figure(capsys, runs):
    code, out, err = image(capsys, *runs["q_lo_lead"], "--prefix", "skew")
    assert code == 0, err
    assert list(figures(out)) == ["skew_irr_measured_db", "skew_irr_formula_db", "skew_irr_formula_error_db"]


def test_exact_pair_prints_the_cap(capsys, runs):
    code, out, err = conv(capsys, runs["exact"][0])
    assert code == 0, err
    values = figures(out)
    assert values["irr_db"] == CAP_DB
    assert values["phase_error_deg"] == pytest.approx(0.0, abs=2e-3)
    assert "cap" in err
    assert "inf" not in out


def test_runs_as_a_module(runs):
    done = run_module("measure.iq", "conv", runs["i_lo_lag"][0], "--i", "ifid", "--q", "ifqd", "--rf", "rfd",
                      "--f-if", F_IF, "--f-rf", F_WANTED, "--start", START, "--stop", STOP)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["irr_db"] == pytest.approx(expected_db(0.25, 0.6), abs=0.02)


# the image run

@pytest.mark.parametrize("orientation", BOTH_WAYS)
def test_measured_rejection_is_the_formula(capsys, runs, orientation):
    code, out, err = image(capsys, *runs[orientation])
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["irr_measured_db", "irr_formula_db", "irr_formula_error_db"]
    assert values["irr_measured_db"] == pytest.approx(expected_db(0.25, 0.6), abs=0.02)
    assert values["irr_formula_db"] == pytest.approx(expected_db(0.25, 0.6), abs=0.02)
    assert values["irr_formula_error_db"] < 0.02


def test_split_phase_error_parts_the_two(capsys, runs):
    # Equal LO and IF errors cancel in the wanted run's quadrature but add for the image.
    code, out, err = image(capsys, *runs["split"])
    assert code == 0, err
    values = figures(out)
    ratio = 10 ** (0.1 / 20)
    measured = 10 * math.log10((1 + ratio) ** 2 / (1 - 2 * ratio * math.cos(math.radians(0.6)) + ratio**2))
    assert values["irr_measured_db"] == pytest.approx(measured, abs=0.02)
    assert values["irr_formula_db"] == pytest.approx(expected_db(0.1, 0.0), abs=0.02)
    assert values["irr_formula_error_db"] == pytest.approx(expected_db(0.1, 0.0) - measured, abs=0.04)


def test_swapped_channels_reject_the_wanted(capsys, runs):
    code, out, err = image(capsys, *runs["q_lo_lead"], i_name="ifqd", q_name="ifid")
    assert code == 0, err
    values = figures(out)
    assert values["irr_measured_db"] == pytest.approx(-expected_db(0.25, 0.6), abs=0.02)
    assert values["irr_formula_db"] == pytest.approx(-expected_db(0.25, 0.6), abs=0.02)


def test_exact_pair_image_prints_the_cap(capsys, runs):
    code, out, err = image(capsys, *runs["exact"])
    assert code == 0, err
    values = figures(out)
    assert values["irr_measured_db"] == pytest.approx(CAP_DB, abs=1e-6)
    assert values["irr_formula_db"] == CAP_DB
    assert "cap" in err


@pytest.mark.parametrize("f_wanted, f_image", [(F_IMAGE, F_WANTED), (F_WANTED, 1.77e9)])
def test_image_must_lie_two_if_below(capsys, runs, f_wanted, f_image):
    code, out, err = image(capsys, *runs["q_lo_lead"], f_wanted=f_wanted, f_image=f_image)
    assert code != 0
    assert "twice the IF" in err
    assert out == ""


# failures

GOOD = [" time            ifid            ifqd            rfd             ",
        " 0.00000000e+00  1.00000000e-03  2.00000000e-03  0.00000000e+00 ",
        " 1.00000000e-10  2.00000000e-03  1.00000000e-03  1.00000000e-03 ",
        " 2.00000000e-10  3.00000000e-03  0.00000000e+00 -1.00000000e-03 "]


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    ("", "empty file"),
    (GOOD[0] + "\n", "no data rows"),
    ("\n".join(GOOD) + "\n 3.00000000e-10  4.00000000e-03  2.0\n", "the last row has 3 fields"),
    ("\n".join(GOOD) + "\n 3.00000000e-10  4.0000x000e-03  0.0  0.0\n", "not a number"),
    ("\n".join(GOOD) + "\n 3.00000000e-10  inf  0.0  0.0\n", "is inf"),
])
def test_garbled_tables_fail(capsys, tmp_path, content, message):
    path = tmp_path / "broken.dat"
    if content is not None:
        path.write_text(content)
    good = tmp_path / "good.dat"
    good.write_text("\n".join(GOOD) + "\n")
    for code, out, err in (conv(capsys, path, start=0.0, stop=100e-9),
                           image(capsys, good, path),
                           image(capsys, path, good)):
        assert code != 0
        assert message in err
        assert out == ""


@pytest.mark.parametrize("change, message", [
    ({"q_name": "ifqx"}, "no column 'ifqx'"),
    ({"rf_name": "rf"}, "no column 'rf'"),
    ({"start": 40e-9, "stop": 140e-9}, "not the window"),
    ({"start": 0.0, "stop": 100e-9 + 0.3e-9}, "whole number"),
    ({"start": STOP, "stop": START}, "not before"),
    ({"f_rf": 1.8e9 + 1e6}, "whole number"),
])
def test_bad_requests_fail(capsys, runs, change, message):
    code, out, err = conv(capsys, runs["q_lo_lead"][0], **change)
    assert code != 0
    assert message in err
    assert out == ""


@pytest.mark.parametrize("option", ["--f-if", "--start", "--stop"])
def test_non_finite_arguments_fail(capsys, runs, option):
    arguments = ["conv", runs["exact"][0], "--i", "ifid", "--q", "ifqd", "--rf", "rfd", "--f-if", F_IF,
                 "--f-rf", F_WANTED, "--start", START, "--stop", STOP]
    arguments[arguments.index(option) + 1] = "nan"
    code, out, err = iq(capsys, *arguments)
    assert code != 0
    assert "not a finite number" in err
    assert out == ""


def test_image_window_off_the_end_fails(capsys, runs):
    code, out, err = image(capsys, *runs["q_lo_lead"], start=40e-9, stop=140e-9)
    assert code != 0
    assert "not the window" in err
    assert out == ""


def test_run_without_the_tone_fails(capsys, runs):
    for code, out, err in (conv(capsys, runs["no_tone"][0]), image(capsys, *runs["no_tone"])):
        assert code != 0
        assert "no Q channel IF tone" in err
        assert out == ""


def test_bad_prefix_fails(capsys, runs):
    code, out, err = conv(capsys, runs["q_lo_lead"][0], "--prefix", "sys gain")
    assert code != 0
    assert "not a name" in err
    assert out == ""
