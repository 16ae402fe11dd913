"""Tests of the run-folder netlist reader on a hierarchical and a flat core."""

import shutil

import pytest

from conftest import ROOT
from measure.netlist import Device, devices, nodes
from measure.waveform import MeasureError

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "noise_schematic"
FLAT = CASES / "noise_flat"
NFET = "sky130_fd_pr__nfet_01v8"


def test_schematic_devices_are_named_as_ngspice_names_them():
    core = devices(SCHEMATIC, "xcore")
    assert core[f"m.xcore.xgm.xmp.m{NFET}"] == Device(NFET, ("dp", "gp", "xgm_tail", "vss"))
    assert core[f"m.xcore.xgm.xmt.m{NFET}"] == Device(NFET, ("xgm_mid", "nbias", "vss", "vss"))
    assert core[f"m.xcore.xq.xm2.m{NFET}"] == Device(NFET, ("fn", "ln", "dp", "vss"))
    assert core[f"m.xcore.xq.xm4.m{NFET}"] == Device(NFET, ("fp", "ln", "dn", "vss"))
    assert core["c.xcore.xld.xcp.c1"] == Device("sky130_fd_pr__cap_mim_m3_1", ("fp", "vss"))
    assert core["c.xcore.cwfp"] == Device("c", ("fp", "vss"))


def test_continued_instance_line_is_read():
    core = devices(SCHEMATIC, "xcore")
    assert core["m.xcore.xld.xmcn.msky130_fd_pr__pfet_01v8"].nets == ("ifn", "pcas", "fn", "fn")
    assert len([name for name in core if name.startswith("m.")]) == 14


def test_flat_core_keeps_the_schematic_nets():
    flat = devices(FLAT, "xcore")
    assert flat[f"m.xcore.x4.m{NFET}"] == Device(NFET, ("xgm_tail", "gp", "dp", "vss"))
    assert flat[f"m.xcore.x7.m{NFET}"] == Device(NFET, ("dn", "ln", "fp", "vss"))
    assert flat["c.xcore.x28.c1"] == Device("sky130_fd_pr__cap_mim_m3_1", ("fp", "vss"))

    def nets(found):
        return {net for name, device in found.items() if name.startswith("m.") for net in device.nets}
    assert nets(flat) == nets(devices(SCHEMATIC, "xcore"))


@pytest.mark.parametrize("case, expected", [
    (SCHEMATIC, {"xgm_tail": "xcore.xgm.tail", "dp": "xcore.dp", "lp": "lp", "vss": "0", "ifn": "ifn"}),
    (FLAT, {"xgm_tail": "xcore.xgm_tail", "dp": "xcore.dp", "lp": "lp", "vss": "0", "ifn": "ifn"}),
])
def test_nodes_map_nets_to_ngspice_nodes(case, expected):
    found = nodes(case, "xcore")
    assert {net: found[net] for net in expected} == expected


def test_copy_ports_resolve_to_the_bench_nets():
    assert nodes(SCHEMATIC, "xcopy")["lp"] == "lp2"
    assert nodes(SCHEMATIC, "xcopy")["ln"] == "ln2"


def test_nested_instance():
    found = devices(SCHEMATIC, "xcore.xgm")
    assert found[f"m.xcore.xgm.xmc.m{NFET}"] == Device(NFET, ("tail", "ncas", "mid", "vss"))
    assert nodes(SCHEMATIC, "xcore.xgm")["tail"] == "xcore.xgm.tail"
    assert nodes(SCHEMATIC, "xcore.xgm")["dp"] == "xcore.dp"


def test_whole_deck_and_library_cell_internals():
    found = devices(SCHEMATIC)
    assert found["rif"] == Device("r", ("ifp", "ifn"))
    assert found["r.xcrf.xrp.rbody"] == Device("sky130_fd_pr__res_high_po", ("xcrf_xrp_rb", "vrf2"))
    assert found["c.xcrf.xrp.xc0.c0"] == Device("sky130_fd_pr__res_high_po", ("gp2", "0"))
    assert found["idp"] == Device("i", ("xcore.dp", "0"))
    assert not any(name.startswith("alter") for name in found)


# inputs that must fail

def copy_case(tmp_path, case=SCHEMATIC):
    shutil.copy(CASES / "noise_kit.spice", tmp_path / "noise_kit.spice")
    folder = tmp_path / "run"
    shutil.copytree(case, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        devices(tmp_path, "xcore")


def test_unknown_instance_fails():
    with pytest.raises(MeasureError, match="no instance xcorx"):
        devices(SCHEMATIC, "xcorx")


@pytest.mark.parametrize("old, new, message", [
    ("XQ VSS DP DN LP LN FP FN lo_quad", "XQ VSS DP DN LP LN FP FN lo_quads", "not defined"),
    ("XQ VSS DP DN LP LN FP FN lo_quad", "XQ VSS DP DN LP LN FP lo_quad", "7 ports"),
    ("CWDN DN VSS 15f", "QWDN DN VSS DP npn", "does not take"),
    ("CWDN DN VSS 15f", "CWDP DN VSS 15f", "appears twice"),
    (".ends mixer_core", "", "has no .ends"),
    ('.include "../noise_kit.spice"', '.include "../kit.spice"', "does not exist"),
    ('.include "../noise_kit.spice"', '.lib "../noise_kit.spice" tt', ".lib"),
    ("XGM VSS DP DN GP GN NBIAS NCAS rf_transconductor", "XGM VSS DP DN GP GN NBIAS NCAS rf_transconductor\n.subckt inner A\n.ends inner", "inside .subckt"),
])
def test_broken_netlist_fails(tmp_path, old, new, message):
    folder = copy_case(tmp_path)
    edit(folder / "run.sp", old, new)
    with pytest.raises(MeasureError, match=message):
        devices(folder, "xcore")


def test_cell_defined_twice_fails(tmp_path):
    folder = copy_case(tmp_path)
    text = (folder / "cells.spice").read_text()
    (folder / "cells.spice").write_text(text + "\n.subckt lo_quad VSS DP DN LP LN FP FN\n.ends lo_quad\n")
    with pytest.raises(MeasureError, match="defined twice"):
        devices(folder, "xcore")
