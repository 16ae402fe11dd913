import math

import numpy as np
import pytest

from measure.model import fold_split, fundamental, load_law, pair_law, probe_core, switching_width
from measure.waveform import MeasureError

CORE = """* extracted
.subckt mixer_core VDD VSS GP GN LP LN IFP IFN NBIAS NCAS PBIAS PCAS
X0 fp PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=29.25 l=0.5
X1 IFN PCAS fn fn sky130_fd_pr__pfet_01v8 w=24 l=0.15
C0 fp VSS 1e-15
.ends
"""


def test_probe_core_brings_out_the_fold_nodes():
    probe = probe_core(CORE, "core")
    lines = probe.splitlines()
    assert lines[0].split() == [".subckt", "mixer_core_probe", "VDD", "VSS", "GP", "GN", "LP", "LN", "IFP", "IFN",
                                "NBIAS", "NCAS", "PBIAS", "PCAS", "fp", "fn"]
    assert "C0 fp VSS 1e-15" in lines
    assert lines[-1] == ".ends mixer_core_probe"


def test_probe_core_takes_continued_port_lists():
    core = CORE.replace("IFP IFN NBIAS NCAS PBIAS PCAS", "IFP IFN\n+ NBIAS NCAS PBIAS PCAS")
    assert probe_core(core, "core").splitlines()[0] == probe_core(CORE, "core").splitlines()[0]
    assert not any(line.startswith("+") for line in probe_core(core, "core").splitlines())


@pytest.mark.parametrize("text, message", [
    (CORE.replace("fn", "xx"), "no net fn"),
    (CORE + CORE, "2 definitions"),
    (CORE.replace(".ends\n", ""), "no .ends"),
    ("* nothing\n", "0 definitions"),
])
def test_probe_core_refuses_a_core_it_cannot_open(text, message):
    with pytest.raises(MeasureError, match=message):
        probe_core(text, "core")


def test_pair_law_recovers_a_tanh_pair():
    volts = np.arange(-0.3, 0.3001, 0.005)
    current = 2.5e-3 * np.tanh(18e-3 * volts / 2.5e-3)
    # the fold sources carry the pair's current with the opposite sign
    gm, i_sat = pair_law(volts, -current / 2 + 1e-3, current / 2 + 1e-3)
    assert gm == pytest.approx(18e-3, rel=1e-3)
    assert i_sat == pytest.approx(2.5e-3, rel=1e-3)


def test_pair_law_refuses_a_swapped_sense():
    volts = np.arange(-0.3, 0.3001, 0.005)
    current = 2.5e-3 * np.tanh(18e-3 * volts / 2.5e-3)
    with pytest.raises(MeasureError, match="not positive"):
        pair_law(volts, current / 2, -current / 2)


def test_load_law_recovers_a_square_law_load_and_its_branch_current():
    volts = np.arange(0.37, 1.0501, 0.005)
    beta, v_t, branch = 4.6e-3, 0.55, 0.37e-3
    current = 0.5 * beta * np.maximum(volts - v_t, 0) ** 2 - branch
    found = load_law(volts, current, 0.97)
    assert found[0] == pytest.approx(beta, rel=2e-3)
    assert found[1] == pytest.approx(v_t, abs=1e-3)
    assert found[2] == pytest.approx(branch, rel=1e-9)


def test_load_law_needs_a_sweep_that_reaches_cut_off():
    volts = np.arange(0.9, 1.0501, 0.005)
    with pytest.raises(MeasureError, match="does not reach"):
        load_law(volts, 0.5 * 4.6e-3 * (volts - 0.55) ** 2 - 0.37e-3, 0.97)


def test_fold_split_finds_gain_and_pole():
    frequency = np.logspace(6, 10, 41)
    if_node = 1 / (2e-3 + 2j * math.pi * frequency * 0.8e-12)
    fold = if_node * 0.95 / (1 + 1j * frequency / 4.6e8)
    k_fold, f_fold = fold_split(frequency, fold, if_node)
    assert k_fold == pytest.approx(0.95, rel=1e-3)
    assert f_fold == pytest.approx(4.6e8, rel=0.03)


def test_fold_split_refuses_a_split_that_never_falls():
    frequency = np.logspace(6, 8, 21)
    with pytest.raises(MeasureError, match="does not fall"):
        fold_split(frequency, 0.9 * np.ones(21), np.ones(21))


def test_switching_width_round_trip():
    width = switching_width(1.05, 0.37)
    assert fundamental(0.37, width) == pytest.approx(1.05, rel=1e-6)
    assert fundamental(0.37, 1e-6) == pytest.approx(4 / math.pi, rel=1e-3)


def test_switching_width_refuses_a_fundamental_past_hard_switching():
    with pytest.raises(MeasureError, match="outside"):
        switching_width(1.3, 0.37)
