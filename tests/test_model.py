import math

import numpy as np
import pytest

from conftest import ROOT, write_table
from measure.model import (Bench, cascode_gm, cascode_law, fold_law, fold_split, fundamental, load_law,
                           operating_point, pair_cubic, pair_law, probe_core, split_at, switching_split,
                           switching_width)
from measure.model_compression import error_db
from measure.waveform import MeasureError, read_table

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
    assert i_sat == pytest.approx(2.5e-3, rel=5e-3)


def test_pair_law_takes_the_small_signal_cubic():
    # a pair whose cubic is half a tanh's, with the same slope: the tanh's limit grows by sqrt(2)
    volts = np.arange(-0.3, 0.3001, 0.005)
    gm, i_sat = 18e-3, 2.5e-3
    current = gm * volts - 0.5 * gm**3 / (3 * i_sat**2) * volts**3
    found = pair_law(volts, -current / 2, current / 2)
    assert found[0] == pytest.approx(gm, rel=1e-6)
    assert found[1] == pytest.approx(i_sat * np.sqrt(2), rel=1e-6)


def test_pair_law_refuses_a_swapped_sense():
    volts = np.arange(-0.3, 0.3001, 0.005)
    current = 2.5e-3 * np.tanh(18e-3 * volts / 2.5e-3)
    with pytest.raises(MeasureError, match="not positive"):
        pair_law(volts, current / 2, -current / 2)


def test_pair_law_refuses_an_expanding_pair():
    volts = np.arange(-0.3, 0.3001, 0.005)
    current = 18e-3 * volts + 0.5 * volts**3
    with pytest.raises(MeasureError, match="does not compress"):
        pair_law(volts, -current / 2, current / 2)


def pair_rf_table(tmp_path, cubic, gate_distortion=0.0, tones=(1.8e9, 1.81e9)):
    """A pair run of 220 ns: gate tones of 30 mV, the pair's current 15 mS times v + cubic v^3."""
    time = np.arange(0, 220e-9 + 1e-15, 2e-12)
    gate = sum(30e-3 * np.cos(2 * math.pi * f * time + phase) for f, phase in zip(tones, (0.3, 1.1)))
    gate = gate + gate_distortion * gate**3
    pair = 15e-3 * (gate + cubic * gate**3)
    return read_table(write_table(tmp_path / "pair_rf.dat", {"time": time, "pair": pair, "gate": gate}))


@pytest.mark.parametrize("cubic", [-20.0, -10.0, -5.0])
def test_pair_cubic_recovers_the_cubic(tmp_path, cubic):
    table = pair_rf_table(tmp_path, cubic)
    assert pair_cubic(table, 120e-9, 220e-9) == pytest.approx(-cubic, rel=0.02)


def test_pair_cubic_tells_a_factor_of_two_apart(tmp_path):
    low = pair_cubic(pair_rf_table(tmp_path, -10.0), 120e-9, 220e-9)
    high = pair_cubic(pair_rf_table(tmp_path, -20.0), 120e-9, 220e-9)
    assert high / low == pytest.approx(2, rel=0.03)


def test_pair_cubic_counts_the_gates_own_distortion(tmp_path):
    # the gate's products pass through the pair's slope and add to its own cubic
    alone = pair_cubic(pair_rf_table(tmp_path, -10.0), 120e-9, 220e-9)
    with_gate = pair_cubic(pair_rf_table(tmp_path, -10.0, gate_distortion=2.0), 120e-9, 220e-9)
    assert with_gate == pytest.approx(alone - 2.0, rel=0.05)


def test_pair_cubic_needs_both_tones(tmp_path):
    table = pair_rf_table(tmp_path, -10.0, tones=(1.8e9, 1.83e9))
    with pytest.raises(MeasureError, match="missing"):
        pair_cubic(table, 120e-9, 220e-9)


def test_load_law_recovers_a_square_law_load_and_its_branch_current():
    volts = np.arange(0.37, 1.0501, 0.005)
    beta, v_t, branch, output = 4.6e-3, 0.55, 0.37e-3, 25e-6
    # the cascode's current falls as the IF node rises, through its output conductance
    cascode = branch - output * (volts - 0.97)
    current = 0.5 * beta * np.maximum(volts - v_t, 0) ** 2 - cascode
    found = load_law(volts, current, cascode, 0.97)
    slope = beta * (0.97 - v_t) + output
    assert found[2] == pytest.approx(2, rel=1e-6)
    assert found[0] == pytest.approx(slope**2 / (2 * 0.5 * beta * 0.42**2), rel=2e-3)
    assert found[3] == pytest.approx(branch, rel=1e-9)
    # the law's current and slope at the operating point are the load's and the load less cascode's
    assert 0.5 * found[0] * (0.97 - found[1]) ** 2 == pytest.approx(0.5 * beta * 0.42**2, rel=1e-3)
    assert found[0] * (0.97 - found[1]) == pytest.approx(slope, rel=2e-3)


def test_load_law_without_output_conductance_is_the_square_law():
    volts = np.arange(0.37, 1.0501, 0.005)
    beta, v_t, branch = 4.6e-3, 0.55, 0.37e-3
    cascode = np.full_like(volts, branch)
    found = load_law(volts, 0.5 * beta * np.maximum(volts - v_t, 0) ** 2 - cascode, cascode, 0.97)
    assert found[0] == pytest.approx(beta, rel=2e-3)
    assert found[1] == pytest.approx(v_t, abs=1e-3)


@pytest.mark.parametrize("alpha", [1.6, 1.9, 2.3])
def test_load_law_recovers_an_alpha_power_load(alpha):
    volts = np.arange(0.37, 1.0501, 0.005)
    beta, v_t, branch = 4.6e-3, 0.55, 0.37e-3
    cascode = np.full_like(volts, branch)
    found = load_law(volts, 0.5 * beta * np.maximum(volts - v_t, 0) ** alpha - cascode, cascode, 0.97)
    assert found[2] == pytest.approx(alpha, abs=0.01)
    assert found[1] == pytest.approx(v_t, abs=3e-3)
    assert 0.5 * found[0] * (0.97 - found[1]) ** found[2] == pytest.approx(0.5 * beta * 0.42**alpha, rel=2e-3)


def test_load_law_refuses_a_load_that_bends_the_wrong_way():
    volts = np.arange(0.37, 1.0501, 0.005)
    cascode = np.full_like(volts, 0.37e-3)
    current = 0.6e-3 + 1e-3 * (volts - 0.97) - 5e-3 * (volts - 0.97) ** 2 - cascode
    with pytest.raises(MeasureError, match="alpha outside"):
        load_law(volts, current, cascode, 0.97)


def test_load_law_needs_a_sweep_that_reaches_cut_off():
    volts = np.arange(0.9, 1.0501, 0.005)
    with pytest.raises(MeasureError, match="does not reach"):
        load_law(volts, 0.5 * 4.6e-3 * (volts - 0.55) ** 2 - 0.37e-3, np.full_like(volts, 0.37e-3), 0.97)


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


# operating point, op_pbias and the held decks

BLOCKS_AC_LOG = """Circuit: model blocks, operating point and AC, corner tt
op_ifp = 9.6609940000e-01
op_ifn = 9.6609680000e-01
op_fp = 1.3922080000e+00
op_fn = 1.3922080000e+00
op_vrf = 1.2077620000e+00
op_vlo = 1.6917160000e+00
op_pbias = 6.2652966758e-01
rf_gain = 8.8276100000e-01
rf_g = 1.2712700000e-03
rf_c = 9.3619100000e-13
lo_gain = 9.3070300000e-01
lo_g = 1.1061400000e-03
lo_c = 5.5352800000e-13
"""


def test_operating_point_carries_op_pbias():
    op, couplings = operating_point(BLOCKS_AC_LOG, "blocks_ac")
    assert op["op_pbias"] == 0.62652966758
    assert op["op_ifp"] == 0.966099400
    assert set(op) == {"op_ifp", "op_ifn", "op_fp", "op_fn", "op_vrf", "op_vlo", "op_pbias"}
    assert couplings["rf_gain"] == 0.882761


def test_operating_point_needs_op_pbias():
    text = "\n".join(line for line in BLOCKS_AC_LOG.splitlines() if not line.startswith("op_pbias"))
    with pytest.raises(MeasureError, match="op_pbias"):
        operating_point(text, "blocks_ac")


def test_operating_point_refuses_a_negative_pin_conductance():
    with pytest.raises(MeasureError, match="rf_g"):
        operating_point(BLOCKS_AC_LOG.replace("rf_g = 1.27", "rf_g = -1.27"), "blocks_ac")


@pytest.mark.parametrize("deck", ["blocks_dc.sp", "load.sp", "quad.sp", "fold.sp"])
def test_held_decks_hold_pbias_at_the_printed_level(deck):
    text = (ROOT / "benches" / "model" / deck).read_text()
    assert "VPBIAS pbias 0 {op_pbias}" in text.splitlines()
    assert "print op_ifp op_ifn op_fp op_fn op_vrf op_vlo op_pbias" in (ROOT / "benches" / "model" /
                                                                        "blocks_ac.sp").read_text()


class FoldRunner:
    """Stands in for ngspice: writes a fold run's tables for a split of 0.95 and records the parameters."""

    def __init__(self, folder):
        self.folder = folder
        self.calls = []

    def folder_for(self, name):
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        return folder

    def run(self, folder, title, body, params):
        self.calls.append(params)
        frequency = np.logspace(6, 10, 41)
        if_node = 1 / (2e-3 + 2j * math.pi * frequency * 0.8e-12)
        fold = if_node * 0.95 / (1 + 1j * frequency / 4.1e8)
        write_table(folder / "fold.dat", {"frequency": frequency, "fold_re": fold.real, "fold_im": fold.imag})
        write_table(folder / "if.dat", {"frequency": frequency, "if_re": if_node.real, "if_im": if_node.imag})
        return "branch = 1.7300000000e-04\n"


def test_fold_run_passes_op_pbias_and_the_draw(tmp_path):
    bench = Bench.__new__(Bench)
    bench.runner = FoldRunner(tmp_path)
    bench.vdd = 1.8
    bench.op, _ = operating_point(BLOCKS_AC_LOG, "blocks_ac")
    _, _, (branch, split, pole) = bench.fold("body", 1.73e-4)
    params = bench.runner.calls[0]
    assert params["op_pbias"] == 0.62652966758
    assert params["draw"] == 1.73e-4
    assert params["vdd"] == 1.8
    assert branch == 1.73e-4
    assert split == pytest.approx(0.95, rel=1e-3)
    assert pole == pytest.approx(4.1e8, rel=0.03)


# fold law

def test_cascode_gm_at_rest_and_in_the_limits():
    assert cascode_gm(1.0, 2.5) == pytest.approx(1.0)
    # weak inversion: g_m follows the current; strong: its square root
    assert cascode_gm(0.5, 1e-4) == pytest.approx(0.5, rel=1e-2)
    assert cascode_gm(0.25, 1e4) == pytest.approx(0.5, rel=2e-2)


@pytest.mark.parametrize("ratio", [1.0, 0.6, 0.2, 0.05, 1.5])
def test_cascode_law_has_the_fitted_gm(ratio):
    """The model's current law, differentiated, gives the g_m that the fit assumes."""
    i_rest, ic = 350e-6, 2.4
    y = np.linspace(-3 * i_rest, 2 * i_rest, 200001)
    current = cascode_law(y, i_rest, ic)
    assert cascode_law(0.0, i_rest, ic) == pytest.approx(i_rest, rel=1e-12)
    index = int(np.argmin(np.abs(current - ratio * i_rest)))
    slope = (current[index + 1] - current[index - 1]) / (y[index + 1] - y[index - 1])
    assert slope == pytest.approx(cascode_gm(ratio, ic), rel=1e-3)


def test_cascode_law_cuts_off_smoothly():
    i_rest = 350e-6
    assert 0 < cascode_law(-5 * i_rest, i_rest, 2.4) < 1e-3 * i_rest


SPLIT_AT_REST = 0.95


def synthetic_fold(ic, ratios=(1.0, 0.52, 0.19), rest=350e-6):
    currents = np.array(ratios) * rest
    return currents, split_at(SPLIT_AT_REST, np.array(ratios), ic)


@pytest.mark.parametrize("ic", [0.3, 2.4, 12.0])
def test_fold_law_recovers_the_inversion_coefficient(ic):
    assert fold_law(*synthetic_fold(ic)) == pytest.approx(ic, rel=1e-3)


def test_fold_law_tells_a_factor_of_two_apart():
    found = fold_law(*synthetic_fold(2.4))
    assert abs(found / 4.8 - 1) > 0.3 and abs(found / 1.2 - 1) > 0.3


def test_fold_law_takes_the_measured_points_of_tt():
    # run at tt on the extracted core, with the fold split of each draw
    currents = np.array([345.6e-6, 185.1e-6, 77.38e-6])
    splits = np.array([0.9497, 0.9251, 0.8558])
    ic = fold_law(currents, splits)
    assert 1.5 < ic < 4
    assert np.max(np.abs(split_at(splits[0], currents / currents[0], ic) - splits)) < 0.003


def test_fold_law_refuses_a_split_that_rises_as_the_current_falls():
    currents, splits = synthetic_fold(2.4)
    with pytest.raises(MeasureError, match="does not fall"):
        fold_law(currents, splits[::-1].copy())


def test_fold_law_refuses_currents_of_the_wrong_sign():
    currents, splits = synthetic_fold(2.4)
    with pytest.raises(MeasureError, match="positive and fall"):
        fold_law(-currents, splits)


@pytest.mark.parametrize("currents, splits, message", [
    ([350e-6], [0.95], "two or more"),
    ([350e-6, 180e-6], [0.95, 0.93, 0.9], "two or more"),
    ([350e-6, float("nan"), 70e-6], [0.95, 0.93, 0.86], "not all numbers"),
    ([350e-6, 180e-6, 70e-6], [0.95, 1.2, 0.86], "outside 0 to 1"),
    ([350e-6, 400e-6, 70e-6], [0.95, 0.93, 0.86], "positive and fall"),
    ([350e-6, 180e-6, 70e-6], [0.95, 0.90, 0.88], "misses a split"),
])
def test_fold_law_refuses_garbled_input(currents, splits, message):
    with pytest.raises(MeasureError, match=message):
        fold_law(currents, splits)


# compression comparison

@pytest.mark.parametrize("model, transistors", [(0.1318, 0.1165), (0.1165, 0.1318)])
def test_compression_error_in_both_orders(model, transistors):
    assert error_db(model, transistors) == pytest.approx(20 * math.log10(0.1318 / 0.1165), rel=1e-12)


def test_compression_error_of_one_db():
    assert error_db(0.1 * 10 ** (1 / 20), 0.1) == pytest.approx(1.0, rel=1e-12)
    assert error_db(0.1, 0.1 * 10 ** (1 / 20)) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("model, transistors", [(0.0, 0.1), (0.1, -0.1)])
def test_compression_error_refuses_a_point_that_is_not_positive(model, transistors):
    with pytest.raises(MeasureError, match="not both positive"):
        error_db(model, transistors)


# fold split while the quad switches

@pytest.mark.parametrize("k_fold", [0.78, 0.86, 0.95])
def test_switching_split_recovers_the_split_and_its_pole(k_fold):
    k_held, f_held = 0.9372, 528.5e6
    f_fold = f_held * k_held / k_fold
    measured = k_fold / abs(1 + 1j * 30e6 / f_fold)
    found = switching_split(measured, k_held, f_held)
    assert found[0] == pytest.approx(k_fold, rel=1e-9)
    assert found[1] == pytest.approx(f_fold, rel=1e-9)


def test_switching_split_keeps_the_fold_capacitance():
    k_fold, f_fold = switching_split(0.777, 0.9372, 528.5e6)
    # C in units of the cascode's g_m at rest is 1 / (2 pi f k), the same held or switching
    assert 1 / (f_fold * k_fold) == pytest.approx(1 / (528.5e6 * 0.9372), rel=1e-12)


@pytest.mark.parametrize("measured, message", [(0.0, "cannot be used"), (1.2, "cannot be used"),
                                               (float("nan"), "cannot be used"), (0.99, "comes to")])
def test_switching_split_refuses_a_split_it_cannot_use(measured, message):
    with pytest.raises(MeasureError, match=message):
        switching_split(measured, 0.9372, 100e6, frequency=30e6)
