"""Tests of the device-voltage readout: terminal voltages by net, and the largest of each kind."""

import math

import numpy as np
import pytest

from conftest import write_table
from measure.device_voltage import extremes, mosfets, role, worst
from measure.netlist import Device
from measure.waveform import MeasureError, read_table

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
F_LO = 1.79e9

CORE = {
    "m.xcore.x1.msky130_fd_pr__nfet_01v8": Device(NFET, ("fp", "lp", "dp", "vss")),
    "m.xcore.x2.msky130_fd_pr__nfet_01v8": Device(NFET, ("dp", "gp", "xgm_tail", "vss")),
    "m.xcore.x3.msky130_fd_pr__pfet_01v8": Device(PFET, ("fp", "pbias", "vdd", "vdd")),
    "m.xcore.x4.msky130_fd_pr__nfet_01v8": Device(NFET, ("dp", "lp", "dp", "vss")),
    # a load finger that the extraction drew with drain and source swapped
    "m.xcore.x5.msky130_fd_pr__nfet_01v8": Device(NFET, ("vss", "ifp", "ifp", "vss")),
    "c.xcore.c1": Device("c", ("lp", "vss")),
}
NODES = {"fp": "xcore.fp", "lp": "lp", "dp": "xcore.dp", "vss": "0", "gp": "gp", "xgm_tail": "xc.tail",
         "pbias": "pbias", "vdd": "vdd", "ifp": "ifp"}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    # the LO gate swings 0.2 V about 1.8 V, the common source follows it at half the swing
    time = np.linspace(0, 4 / F_LO, 2001)
    lo = np.sin(2 * math.pi * F_LO * time)
    columns = {"time": time, "v(xcore.fp)": 1.45 + 0.0 * time, "v(lp)": 1.8 + 0.2 * lo,
               "v(xcore.dp)": 0.9 + 0.1 * lo, "v(gp)": 0.75 + 0.0 * time, "v(xc.tail)": 0.5 + 0.0 * time,
               "v(pbias)": 1.1 + 0.0 * time, "v(vdd)": 1.95 + 0.0 * time,
               "v(ifp)": 1.15 + 0.0 * time}
    return read_table(write_table(tmp_path_factory.mktemp("dv") / "terminals.dat", columns))


def test_known_terminal_voltages(table):
    found, highest = extremes(table, mosfets(CORE), NODES)
    assert highest == pytest.approx(2.0, abs=1e-3)
    quad = found["m.xcore.x1.msky130_fd_pr__nfet_01v8"]
    # V_GS peaks at 1.8 + 0.2 - 0.9 - 0.1 = 1.0 V, V_GD at 2.0 - 1.45 = 0.55 V, V_DS at 1.45 - 0.8 = 0.65 V
    assert quad["vgs"] == pytest.approx(1.0, abs=1e-3)
    assert quad["vgd"] == pytest.approx(0.55, abs=1e-3)
    assert quad["vds"] == pytest.approx(0.65, abs=1e-3)
    source = found["m.xcore.x3.msky130_fd_pr__pfet_01v8"]
    assert source["vgs"] == pytest.approx(0.85, abs=1e-6)
    assert source["vds"] == pytest.approx(0.5, abs=1e-6)
    rf = found["m.xcore.x2.msky130_fd_pr__nfet_01v8"]
    assert rf["vds"] == pytest.approx(0.5, abs=1e-3)
    # the drain on ground counts as 0 V
    load = found["m.xcore.x5.msky130_fd_pr__nfet_01v8"]
    assert (load["vgs"], load["vgd"], load["vds"]) == pytest.approx((0.0, 1.15, 1.15), abs=1e-6)


def test_capacitors_are_left_out():
    assert "c.xcore.c1" not in mosfets(CORE)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_both_orders(reverse):
    found = {"m.a": {"vgs": 0.9, "vgd": 0.3, "vds": 1.2}, "m.b": {"vgs": 1.1, "vgd": 0.2, "vds": 0.4}}
    if reverse:
        found = dict(reversed(list(found.items())))
    assert worst(found, "vgs") == ("m.b", 1.1)
    assert worst(found, "vds") == ("m.a", 1.2)


def test_roles_by_gate_net():
    terminals = mosfets(CORE)
    assert role(terminals, "m.xcore.x1.msky130_fd_pr__nfet_01v8") == "quad"
    assert role(terminals, "m.xcore.x3.msky130_fd_pr__pfet_01v8") == "pmos_source"
    assert role(terminals, "m.xcore.x4.msky130_fd_pr__nfet_01v8") == "dummy"
    assert role(terminals, "m.xcore.x5.msky130_fd_pr__nfet_01v8") == "load"


def test_missing_node_column_fails(table):
    nodes = dict(NODES, pbias="xbias.pbias")
    with pytest.raises(MeasureError, match="no column"):
        extremes(table, mosfets(CORE), nodes)


def test_net_without_node_fails(table):
    nodes = {net: node for net, node in NODES.items() if net != "gp"}
    with pytest.raises(MeasureError, match="gp"):
        extremes(table, mosfets(CORE), nodes)


@pytest.mark.parametrize("found", [{}, {"m.a": {"vgs": math.nan, "vgd": 0.1, "vds": 0.1}}])
def test_worst_refuses_nothing_or_nan(found):
    with pytest.raises(MeasureError):
        worst(found, "vgs")


def test_no_mosfet_fails():
    with pytest.raises(MeasureError, match="no MOSFET"):
        mosfets({"c.xcore.c1": Device("c", ("lp", "vss"))})


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "terminals.dat"
    path.write_text(" time            v(lp)           \n 0.0  1.8\n 1e-12  1.x8\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path)
