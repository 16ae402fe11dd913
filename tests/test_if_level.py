"""Tests of the command that runs a deck at the IF level."""

import pytest

from conftest import ROOT, figures, run_module

LEVEL = ROOT / "tests/cases/if_level_divider.sp"
READER = ROOT / "tests/cases/if_level_reader.sp"


@pytest.fixture
def corner(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    return {"SIGNOFF_DIR": str(tmp_path / "work"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt"}


def test_level_reaches_the_deck(corner, tmp_path):
    done = run_module("measure.if_level", "--level", LEVEL, "--deck", READER, "--figure", "offset_mv", env=corner)
    assert done.returncode == 0, done.stderr

    # 1.8 V * (10/18 + 1/2) / 2
    level = 1.8 * (10 / 18 + 0.5) / 2
    values = figures(done.stdout)
    assert values["if_level_v"] == pytest.approx(level, abs=1e-6)
    assert values["offset_mv"] == pytest.approx((level - 0.9) * 1e3, abs=1e-3)

    deck = (tmp_path / "work/deck/run.sp").read_text().splitlines()
    assert deck[1:3] == [f'.include "{corner["SIGNOFF_HEADER"]}"', f'.include "{corner["SIGNOFF_NETLIST"]}"']
    assert deck[-2:] == [f".param vcm={level:.9g}", ".end"]


def test_missing_level_fails(corner, tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(LEVEL.read_text().replace("print if_level", "print v(ifp)"))
    done = run_module("measure.if_level", "--level", broken, "--deck", READER, "--figure", "offset_mv", env=corner)
    assert done.returncode != 0
    assert "no line 'if_level = number'" in done.stderr
    assert "offset_mv" not in done.stdout


def test_missing_figure_fails(corner):
    done = run_module("measure.if_level", "--level", LEVEL, "--deck", READER, "--figure", "settle_us", env=corner)
    assert done.returncode != 0
    assert "no line 'settle_us = number'" in done.stderr


def test_ngspice_error_fails(corner, tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(READER.read_text().replace("let offset_mv = (v(cm)", "let offset_mv = (v(nowhere)"))
    done = run_module("measure.if_level", "--level", LEVEL, "--deck", broken, "--figure", "offset_mv", env=corner)
    assert done.returncode != 0
    assert "offset_mv =" not in done.stdout
