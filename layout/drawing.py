# Shared pieces of the layout scripts: Magic's device generators and the klayout.db drawing calls
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "diff": (65, 20), "poly": (66, 20), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "met2_pin": (69, 16), "met3_pin": (70, 16),
}


def snap(value):
    return round(value / GRID) * GRID


def unique(values):
    return list(dict.fromkeys(values))


def magic(folder, script, names):
    """Run Magic's kit generators on a script that writes NAME.gds for each name, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "generate.tcl").write_text("\n".join(script + ["quit -noprompt"]) + "\n")
    for old in folder.glob("*.gds"):
        old.unlink()
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    missing = [name for name in names if not (folder / f"{name}.gds").exists()]
    if result.returncode or missing:
        sys.exit(f"magic failed ({result.returncode}), missing {missing}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


class Builder:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def cut(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Cuts of one size, as many as fit, centred in a box."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                self.box(layer, x0 + column * pitch, y0 + row * pitch,
                         x0 + column * pitch + size, y0 + row * pitch + size)

    def via1(self, x, y1, y2):
        """Via1 column on the met1 stripe at x, under a met2 track from y1 to y2."""
        self.box("met1", x - 0.16, y1, x + 0.16, y2)
        self.cuts("via1", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085, 0.15, 0.17)

    def label(self, layer, name, x1, y1, x2, y2):
        self.box(layer + "_pin", x1, y1, x2, y2)
        where = db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.layer[layer + "_pin"]).insert(db.DText(name, where))

    def label_ports(self, ports, labels):
        """Label every port at its place in labels, {net: (layer, x1, y1, x2, y2)}, or stop."""
        missing = [net for net in ports if net not in labels]
        if missing:
            sys.exit(f"ports without a label: {missing}")
        for net, (layer, x1, y1, x2, y2) in labels.items():
            self.label(layer, net, x1, y1, x2, y2)

    def place(self, name, x, y):
        self.top.insert(db.DCellInstArray(self.layout.cell(name).cell_index(), db.DTrans(db.DVector(x, y))))

    def shapes(self, name, layer):
        cell = self.layout.cell(name)
        return [shape.bbox().to_dtype(self.layout.dbu) for shape in cell.shapes(self.layer[layer]).each()]
