# Layout of trim_dac: Magic's kit generators draw the devices, klayout.db places and wires them
import sys
from pathlib import Path

import klayout.db as db

from drawing import LAYERS, Builder, magic, snap, unique

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "trim_dac_cells"

PORTS = ["VDD", "VSS", "IFP", "IFN", "T0", "T1", "T2", "T3", "T4", "T5", "HALF", "NDAC"]

# Unit sources, point-symmetric about the centre (rows bottom up, columns left to right).
# Digits are bits, R the reference diode, H the half-LSB cell.
ARRAY = [
    "55R345543R55",
    "452445544254",
    "R3555105553R",
    "R3555H15553R",
    "452445544254",
    "55R345543R55",
]
UNIT_NET = {str(bit): f"S{bit}" for bit in range(6)} | {"R": "NDAC", "H": "SH"}
UNIT_W, UNIT_L = 2.85, 2.85
SWITCH_W = {0: 0.42, 1: 0.5, 2: 1, 3: 2, 4: 4, 5: 8}

TRACK = 0.32
PITCH = 0.5
GAP = 1.5
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.0


# Units are drawn in islands of two with VDD in the middle and a drain at each side, so any two
# units can share an island. A row therefore needs an even count, dummies included. The point
# symmetry gives every bit of more than one unit as many units left of their island's VDD stripe
# as right of it.
def array_row(units):
    """Islands of a row of units, dummy units (None) with gate and drain on VDD."""
    if len(units) % 2:
        sys.exit(f"{len(units)} units in a row, not a whole number of islands")
    islands = []
    for left, right in zip(units[::2], units[1::2]):
        islands.append({"cell": "trim_dac_pair", "gates": ["VDD" if net is None else "NDAC" for net in (left, right)],
                        "nets": [left or "VDD", "VDD", right or "VDD"], "ring": "VDD", "abut": True})
    return islands


def devices():
    """Rows from the bottom up: inverters, switches, then the unit array in its dummy ring."""
    def item(cell, gate, left, right, ring):
        return {"cell": cell, "gates": [gate], "nets": [left, right], "ring": ring}

    inverters, switches = [], []
    for bit in range(6):
        inverters += [item("trim_dac_inv_p", f"T{bit}", f"T{bit}B", "VDD", "VDD"),
                      item("trim_dac_inv_n", f"T{bit}", f"T{bit}B", "VSS", "VSS")]
        switches += [item(f"trim_dac_switch{bit}", f"T{bit}", "IFP", f"S{bit}", "VDD"),
                     item(f"trim_dac_switch{bit}", f"T{bit}B", f"S{bit}", "IFN", "VDD")]
    inverters += [item("trim_dac_inv_p", "HALF", "HALFB", "VDD", "VDD"),
                  item("trim_dac_inv_n", "HALF", "HALFB", "VSS", "VSS")]
    switches += [item("trim_dac_switch0", "HALFB", "IFP", "SH", "VDD"),
                 item("trim_dac_switch0", "HALF", "SH", "VSS", "VDD")]

    columns = len(ARRAY[0]) + 2
    array = [[None] * columns]
    for line in ARRAY:
        array.append([None] + [UNIT_NET[char] for char in line] + [None])
    array.append([None] * columns)
    rows = [inverters, switches]
    for units in array:
        rows.append(array_row(units))
    return rows


def generate():
    """One GDS for each device size, from Magic's generators, gate contacts on top only."""
    sizes = {"trim_dac_pair": ("pfet", UNIT_W, UNIT_L, 2),
             "trim_dac_inv_p": ("pfet", 0.84, 0.15, 1), "trim_dac_inv_n": ("nfet", 0.42, 0.15, 1)}
    for bit, width in SWITCH_W.items():
        sizes[f"trim_dac_switch{bit}"] = ("pfet", width, 0.15, 1)
    script = []
    for name, (model, width, length, fingers) in sizes.items():
        script += [
            f"set p [sky130::sky130_fd_pr__{model}_01v8_defaults]",
            f"dict set p w {width}",
            f"dict set p l {length}",
            f"dict set p nf {fingers}",
            "dict set p botc 0",
            "dict set p viagl 100",
            "dict set p viagr 100",
            f"load {name}",
            f"sky130::sky130_fd_pr__{model}_01v8_draw $p",
            f"gds write {name}.gds",
        ]
    magic(CELLS, script, list(sizes))
    return list(sizes)


def terminals(layout, cell):
    """Stripes, gate pads and guard-ring strips of a generated device, in its own um."""
    def boxes(name):
        return [shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(layout.layer(*LAYERS[name])).each()]

    diff = boxes("diff")[0]
    stripes, rings, pads = [], [], []
    for box in boxes("met1"):
        if box.bottom >= diff.top:
            pads.append(box)
        elif box.top <= diff.bottom:
            sys.exit(f"{cell.name}: gate contact below the diffusion")
        elif box.right < diff.left or box.left > diff.right:
            rings.append(box)
        else:
            stripes.append(box)
    return {"stripes": sorted(stripes, key=lambda box: box.left), "rings": sorted(rings, key=lambda box: box.left),
            "pads": sorted(pads, key=lambda box: box.left), "bbox": cell.dbbox()}


def track_sets(row):
    above = unique(gate for item in row for gate in item["gates"])
    below = unique(net for item in row for net in item["nets"] + [item["ring"]])
    return above, below


def draw_row(builder, row, bottom, trunks, left_edge, labels):
    """Place one row from y = bottom up: S/D and ring tracks below it, gate tracks above."""
    above, below = track_sets(row)
    height = max(item["bbox"].height() for item in row)
    centre = snap(bottom + PITCH * len(below) + 0.6 + height / 2)
    x = 0.0
    for item, following in zip(row, row[1:] + [None]):
        item["x"] = snap(x - item["bbox"].left)
        builder.top.insert(db.DCellInstArray(builder.layout.cell(item["cell"]).cell_index(),
                                             db.DTrans(db.DVector(item["x"], centre))))
        # islands in a row overlap so that neighbours share one guard-ring strip
        if item.get("abut") and following and following.get("abut"):
            x += item["rings"][1].center().x - item["rings"][0].center().x
        else:
            x += item["bbox"].width() + GAP

    tracks = {}
    for index, net in enumerate(below):
        level = snap(centre - height / 2 - 0.6 - PITCH * index)
        tracks[("below", net)] = (level - TRACK, level, [])
    for index, net in enumerate(above):
        level = snap(centre + height / 2 + 0.6 + PITCH * index)
        tracks[("above", net)] = (level, level + TRACK, [])

    # stripes and ring strips straight down, gate contacts straight up
    for item in row:
        if len(item["stripes"]) != len(item["nets"]) or len(item["pads"]) != len(item["gates"]) or len(item["rings"]) != 2:
            sys.exit(f"{item['cell']}: the generator's stripes, gate contacts or guard ring are not as expected")
        for net, box in zip(item["nets"] + [item["ring"]] * 2, item["stripes"] + item["rings"]):
            low, high, points = tracks[("below", net)]
            middle = box.center().x + item["x"]
            builder.box("met1", box.left + item["x"], low, box.right + item["x"], box.bottom + centre)
            builder.via1(middle, low, high)
            points.append(middle)
        for net, pad in zip(item["gates"], item["pads"]):
            low, high, points = tracks[("above", net)]
            middle = pad.center().x + item["x"]
            builder.box("met1", middle - 0.15, pad.bottom + centre, middle + 0.15, high)
            builder.via1(middle, low, high)
            points.append(middle)

    # each track runs left to its trunk, or to the left edge for a port of this row alone
    for (side, net), (low, high, points) in tracks.items():
        ends = list(points)
        if net in trunks:
            trunk_x, taps = trunks[net]
            ends.append(trunk_x)
            taps.append((low, high))
        elif net in PORTS:
            ends.append(left_edge)
            labels[net] = ("met2", left_edge, low, left_edge + 1.0, high)
        builder.box("met2", min(ends) - 0.2, low, max(ends) + 0.2, high)

    return centre + height / 2 + 0.6 + PITCH * len(above)


def draw():
    rows = devices()
    builder = Builder("trim_dac")
    layout = builder.layout
    shapes = {}
    for name in generate():
        layout.read(str(CELLS / f"{name}.gds"))
        shapes[name] = terminals(layout, layout.cell(name))
    for row in rows:
        for item in row:
            item.update(shapes[item["cell"]])

    # a net on more than one set of tracks gets a trunk on met3, left of the rows
    sets = [names for row in rows for names in track_sets(row)]
    shared = [net for net in unique(net for names in sets for net in names)
              if sum(net in names for names in sets) > 1]
    trunks = {net: (snap(-GAP - TRUNK_WIDTH - TRUNK_PITCH * index), []) for index, net in enumerate(shared)}
    left_edge = snap(-GAP - TRUNK_PITCH * len(shared) - 1.0)
    labels = {}

    top = 0.0
    for row in rows:
        top = draw_row(builder, row, top + 1.0, trunks, left_edge, labels)

    for net, (trunk_x, taps) in trunks.items():
        low = min(tap[0] for tap in taps)
        high = max(tap[1] for tap in taps)
        builder.box("met3", trunk_x, low - 0.2, trunk_x + TRUNK_WIDTH, high + 0.2)
        for tap_low, tap_high in taps:
            builder.cuts("via2", trunk_x + 0.1, tap_low + 0.05, trunk_x + TRUNK_WIDTH - 0.1, tap_high - 0.05, 0.2, 0.2)
        if net in PORTS:
            labels[net] = ("met3", trunk_x, low, trunk_x + TRUNK_WIDTH, low + 1.0)

    builder.label_ports(PORTS, labels)

    layout.write(str(BUILD / "trim_dac.gds"))


if __name__ == "__main__":
    draw()
