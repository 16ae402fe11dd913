"""The mixer core's devices by role, found by the nets on their terminals."""

import shutil
from pathlib import Path

from measure.netlist import devices
from measure.waveform import MeasureError

# The extracted core renumbers its fingers, so a device's role comes from its gate net at the
# level of mixer_core's ports. Shorted dummies (drain on source) have no role.
ROLES = {
    "gp": "rf", "gn": "rf",
    "ncas": "tail_cascode",
    "nbias": "tail",
    "lp": "quad", "ln": "quad",
    "pbias": "pmos_source",
    "pcas": "pmos_cascode",
}


def roles(found):
    """{role: [device name]} for the MOSFETs of a devices() listing, by their gate nets."""
    grouped = {}
    for name, device in sorted(found.items()):
        if not name.startswith("m.") or len(device.nets) != 4:
            continue
        drain, gate, source, _ = device.nets
        role = ROLES.get(gate)
        if role is None or drain == source:
            continue
        grouped.setdefault(role, []).append(name)
    missing = sorted(set(ROLES.values()) - set(grouped))
    if missing:
        raise MeasureError(f"no device found for {', '.join(missing)}")
    return grouped


def core_devices(folder, header, netlist, body, instance="xcore"):
    """devices() of the core instance in a deck of header, netlist and body, written as folder/run.sp.

    The netlist must sit in the run folder, so the reader takes its cells as the project's own.
    """
    folder = Path(folder)
    cells = folder / "cells.spice"
    if not cells.exists() or not cells.samefile(netlist):
        shutil.copy(netlist, cells)
    (folder / "run.sp").write_text(
        "* core devices\n"
        f".include \"{header}\"\n"
        ".include cells.spice\n"
        f"{body}\n"
        ".end\n")
    return devices(folder, instance)


def cascode_current(found, grouped, side):
    """ngspice expression of the PMOS cascode current of one side (p or n), in amperes.

    ngspice gives a MOSFET's [id] in the device's own conduction sense, so a finger that the
    extraction drew with drain and source swapped reads the same sign as the others.
    """
    terms = [f"@{name}[id]" for name in grouped["pmos_cascode"] if f"if{side}" in found[name].nets[::2]]
    if not terms:
        raise MeasureError(f"no PMOS cascode finger on if{side}")
    return " + ".join(terms)
