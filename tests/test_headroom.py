"""Tests of the saturation-margin readout: roles by gate net and the least margin of each."""

import math

import pytest

from measure.core import cascode_current, roles
from measure.headroom import loads, margins, operating_points
from measure.netlist import Device
from measure.waveform import MeasureError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# one finger of each stacked device, as an extracted core names them, plus a shorted dummy
CORE = {
    "m.xcore.x3.msky130_fd_pr__nfet_01v8": Device(NFET, ("dp", "gp", "xgm_tail", "vss")),
    "m.xcore.x4.msky130_fd_pr__nfet_01v8": Device(NFET, ("xgm_tail", "gn", "dn", "vss")),
    "m.xcore.x5.msky130_fd_pr__nfet_01v8": Device(NFET, ("xgm_tail", "ncas", "xgm_mid", "vss")),
    "m.xcore.x6.msky130_fd_pr__nfet_01v8": Device(NFET, ("xgm_mid", "nbias", "vss", "vss")),
    "m.xcore.x7.msky130_fd_pr__nfet_01v8": Device(NFET, ("fp", "lp", "dp", "vss")),
    "m.xcore.x8.msky130_fd_pr__pfet_01v8": Device(PFET, ("fp", "pbias", "vdd", "vdd")),
    "m.xcore.x9.msky130_fd_pr__pfet_01v8": Device(PFET, ("ifp", "pcas", "fp", "fp")),
    "m.xcore.x10.msky130_fd_pr__nfet_01v8": Device(NFET, ("ifp", "ifp", "vss", "vss")),
    "m.xcore.x11.msky130_fd_pr__nfet_01v8": Device(NFET, ("xgm_tail", "gp", "xgm_tail", "vss")),
    "c.xcore.cw0": Device("c", ("gp", "gn")),
}


def probes(values):
    return "\n".join(f"@{name}[{kind}] = {value:.10e}" for (name, kind), value in values.items())


def test_roles_by_gate_net():
    grouped = roles(CORE)
    assert grouped == {
        "rf": ["m.xcore.x3.msky130_fd_pr__nfet_01v8", "m.xcore.x4.msky130_fd_pr__nfet_01v8"],
        "tail_cascode": ["m.xcore.x5.msky130_fd_pr__nfet_01v8"],
        "tail": ["m.xcore.x6.msky130_fd_pr__nfet_01v8"],
        "quad": ["m.xcore.x7.msky130_fd_pr__nfet_01v8"],
        "pmos_source": ["m.xcore.x8.msky130_fd_pr__pfet_01v8"],
        "pmos_cascode": ["m.xcore.x9.msky130_fd_pr__pfet_01v8"],
    }


def test_a_missing_role_fails():
    core = {name: device for name, device in CORE.items() if device.nets[1] != "pcas"}
    with pytest.raises(MeasureError, match="pmos_cascode"):
        roles(core)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_of_each_role_in_both_orders(reverse):
    grouped = {"rf": ["m.a", "m.b"], "tail": ["m.c"]}
    values = {("m.a", "vds"): 0.30, ("m.a", "vdsat"): 0.10,
              ("m.b", "vds"): -0.25, ("m.b", "vdsat"): 0.12,
              ("m.c", "vds"): 0.20, ("m.c", "vdsat"): 0.16}
    items = list(values.items())
    if reverse:
        items.reverse()
    found = margins(probes(dict(items)), grouped, "run.log")
    assert found["rf"] == pytest.approx(0.13)
    assert found["tail"] == pytest.approx(0.04)


def test_a_device_in_triode_gives_a_negative_margin():
    found = margins(probes({("m.a", "vds"): 0.05, ("m.a", "vdsat"): 0.15}), {"rf": ["m.a"]}, "run.log")
    assert found["rf"] == pytest.approx(-0.10)


@pytest.mark.parametrize("text, message", [
    ("", "no operating point"),
    ("@m.a[vds] = 0.3", "no operating point"),
    ("@m.a[vds] = 0.3\n@m.a[vdsat] = abc", "not a number"),
])
def test_garbled_or_missing_probes_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        margins(text, {"rf": ["m.a"]}, "run.log")


def test_a_nan_margin_is_refused_by_the_pick():
    from measure.gain import least
    found = margins("@m.a[vds] = nan\n@m.a[vdsat] = 0.1", {"rf": ["m.a"]}, "run.log")
    assert math.isnan(found["rf"])
    with pytest.raises(MeasureError):
        least(found)


def test_cascode_current_takes_every_finger_of_its_side():
    found = dict(CORE)
    found["m.xcore.x12.msky130_fd_pr__pfet_01v8"] = Device(PFET, ("fp", "pcas", "ifp", "fp"))
    found["m.xcore.x13.msky130_fd_pr__pfet_01v8"] = Device(PFET, ("ifn", "pcas", "fn", "fn"))
    grouped = roles(found)
    assert cascode_current(found, grouped, "p") == ("@m.xcore.x12.msky130_fd_pr__pfet_01v8[id] + "
                                                    "@m.xcore.x9.msky130_fd_pr__pfet_01v8[id]")
    assert cascode_current(found, grouped, "n") == "@m.xcore.x13.msky130_fd_pr__pfet_01v8[id]"


def test_a_side_without_a_cascode_fails():
    with pytest.raises(MeasureError, match="ifn"):
        cascode_current(CORE, roles(CORE), "n")


def test_operating_point_shares_a_pair_between_its_devices():
    values = {("m.a", "id"): 1.0e-3, ("m.a", "gm"): 10e-3, ("m.a", "gds"): 0.2e-3, ("m.a", "vgs"): 0.60,
              ("m.a", "vth"): 0.45, ("m.a", "vdsat"): 0.12,
              ("m.b", "id"): -1.4e-3, ("m.b", "gm"): 12e-3, ("m.b", "gds"): 0.4e-3, ("m.b", "vgs"): -0.62,
              ("m.b", "vth"): -0.45, ("m.b", "vdsat"): -0.14}
    points = operating_points(probes(values), {"rf": ["m.a", "m.b"]}, "run.log")
    current, gm, gds, overdrive, vdsat = points["rf"]
    assert current == pytest.approx(1.2e-3)
    assert gm == pytest.approx(11e-3)
    assert gds == pytest.approx(0.3e-3)
    assert overdrive == pytest.approx(0.16)
    assert vdsat == pytest.approx(0.13)


def test_operating_point_of_a_lone_device_is_whole():
    values = {("m.c", "id"): 2.6e-3, ("m.c", "gm"): 30e-3, ("m.c", "gds"): 1e-3, ("m.c", "vgs"): 0.55,
              ("m.c", "vth"): 0.48, ("m.c", "vdsat"): 0.09}
    current, gm, _, _, _ = operating_points(probes(values), {"tail": ["m.c"]}, "run.log")["tail"]
    assert current == pytest.approx(2.6e-3)
    assert gm == pytest.approx(30e-3)


def test_operating_point_with_a_quantity_missing_fails():
    values = {("m.a", "id"): 1.0e-3, ("m.a", "gm"): 10e-3, ("m.a", "gds"): 1e-4, ("m.a", "vgs"): 0.60,
              ("m.a", "vdsat"): 0.12}
    with pytest.raises(MeasureError, match="no operating point"):
        operating_points(probes(values), {"rf": ["m.a"]}, "run.log")


def test_loads_are_diodes_on_the_if_nodes():
    found = loads(CORE)
    assert found == ["m.xcore.x10.msky130_fd_pr__nfet_01v8"]


@pytest.mark.parametrize("vth, vgs, vds", [(0.45, 0.60, 0.30), (0.45, 0.30, -0.30), (-0.45, -0.60, -0.30), (-0.45, -0.30, 0.30)])
def test_overdrive_from_the_end_that_acts_as_source(vth, vgs, vds):
    values = {("m.a", "id"): 1e-3, ("m.a", "gm"): 10e-3, ("m.a", "gds"): 1e-4, ("m.a", "vgs"): vgs,
              ("m.a", "vth"): vth, ("m.a", "vds"): vds, ("m.a", "vdsat"): 0.12}
    _, _, _, overdrive, _ = operating_points(probes(values), {"rf": ["m.a"]}, "run.log")["rf"]
    assert overdrive == pytest.approx(0.15)


def test_a_load_finger_drawn_the_other_way_round_is_a_load():
    core = {**CORE, "m.xcore.x12.msky130_fd_pr__nfet_01v8": Device(NFET, ("vss", "ifn", "ifn", "vss"))}
    assert loads(core) == ["m.xcore.x10.msky130_fd_pr__nfet_01v8", "m.xcore.x12.msky130_fd_pr__nfet_01v8"]
