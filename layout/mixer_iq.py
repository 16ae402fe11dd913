# Layout of mixer_iq: the drawn mixer_core twice, mirrored about the RF feed
import sys
from pathlib import Path

import klayout.db as db

from drawing import Builder, snap

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

PORTS = ["VDD", "VSS", "GP", "GN", "LIP", "LIN", "LQP", "LQN", "IFIP", "IFIN", "IFQP", "IFQN",
         "NBIAS", "NCAS", "PBIASI", "PBIASQ", "PCAS"]

# I core left of the axis and mirrored, Q core right of it, so both face the gap with their ports
SIDES = {"I": -1, "Q": 1}

GAP = 4.2           # half width of the gap between the cores
FEED = 1.2          # met3 verticals in the gap
FEED_PITCH = 2.4
MARGIN = 2.0        # block edge above and below the cores
JOIN = 1.0          # met2 joins through the core's margin
CLEAR = 1.0


def core_ports(builder, core):
    """Each labelled port of the core: its layer and pin box, and the met3 trunk it sits on."""
    ports = {}
    for layer in ("met2", "met3"):
        pins = [shape for shape in core.shapes(builder.layer[layer + "_pin"]).each()]
        boxes = [shape.dbox for shape in pins if shape.is_box()]
        for text in (shape for shape in pins if shape.is_text()):
            where = db.DPoint(text.dtext.x, text.dtext.y)
            pin = next(box for box in boxes if box.contains(where))
            trunk = None
            if layer == "met3":
                trunk = next(shape.dbox for shape in core.shapes(builder.layer["met3"]).each()
                             if pin.inside(shape.dbox))
            ports[text.dtext.string] = (layer, pin, trunk)
    return ports


def drop(builder, x, low, high):
    """Via2 cuts from a met3 vertical centred on x onto a met2 band from low to high."""
    builder.cuts("via2", x - FEED / 2 + 0.1, low + 0.05, x + FEED / 2 - 0.1, high - 0.05, 0.2, 0.2)


def draw():
    builder = Builder("mixer_iq")
    layout = builder.layout
    layout.read(str(BUILD / "mixer_core.gds"))
    core = layout.cell("mixer_core")
    ports = core_ports(builder, core)

    frame = core.dbbox()
    bottom, top = frame.bottom - MARGIN, frame.top + MARGIN

    def place(side, x):
        return snap(side * (x - frame.left + GAP))

    for side in SIDES.values():
        mirror = db.DTrans.M90 if side < 0 else db.DTrans.R0
        shift = db.DVector(side * (GAP - frame.left), 0)
        builder.top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(mirror, shift)))

    labels = {}
    core_met2 = [shape.dbox for shape in core.shapes(builder.layer["met2"]).each()]
    core_met3 = [shape.dbox for shape in core.shapes(builder.layer["met3"]).each()]

    # shared edge tracks straight across the gap
    for net in ("VDD", "GP", "GN", "NBIAS", "NCAS"):
        _, pin, _ = ports[net]
        builder.box("met2", -GAP - 0.5, pin.bottom, GAP + 0.5, pin.top)
        if net not in ("GP", "GN"):
            labels[net] = ("met2", -GAP, pin.bottom, -GAP + 1.0, pin.top)

    # shared trunks joined on met2 through the core's margin, at the lowest band clear of its tracks
    for net in ("VSS", "PCAS"):
        _, _, trunk = ports[net]
        crossing = [box for box in core_met2 if box.left < trunk.right and box.right > frame.left]
        low = trunk.bottom + 0.5
        moved = True
        while moved:
            moved = False
            for box in crossing:
                if box.bottom < low + JOIN + CLEAR and box.top > low - CLEAR:
                    low, moved = box.top + CLEAR, True
        if low + JOIN > trunk.top - 0.5:
            sys.exit(f"no clear band to join the {net} trunks")
        low = snap(low)
        builder.box("met2", place(-1, trunk.right), low, place(1, trunk.right), low + JOIN)
        for side in SIDES.values():
            x1, x2 = sorted((place(side, trunk.left), place(side, trunk.right)))
            builder.cuts("via2", x1 + 0.1, low + 0.1, x2 - 0.1, low + JOIN - 0.1, 0.2, 0.2)
        labels[net] = ("met2", -GAP, low, -GAP + 1.0, low + JOIN)

    # RF feed: GP on the axis, GN split into two mirrored branches joined at the bottom edge,
    # so each net reaches both cores through the same length, layers and vias
    _, gp, _ = ports["GP"]
    builder.box("met3", -FEED / 2, bottom, FEED / 2, gp.top + 0.2)
    drop(builder, 0, gp.bottom, gp.top)
    labels["GP"] = ("met3", -FEED / 2, bottom, FEED / 2, bottom + 1.0)

    _, gn, _ = ports["GN"]
    builder.box("met2", -FEED_PITCH - FEED / 2, bottom, FEED_PITCH + FEED / 2, bottom + JOIN)
    for side in SIDES.values():
        x = side * FEED_PITCH
        builder.box("met3", x - FEED / 2, bottom, x + FEED / 2, gn.top + 0.2)
        drop(builder, x, bottom, bottom + JOIN)
        drop(builder, x, gn.bottom, gn.top)
    labels["GN"] = ("met2", -FEED_PITCH - FEED / 2, bottom, -FEED_PITCH + FEED / 2, bottom + JOIN)

    for channel, side in SIDES.items():
        # LO out of the top, away from the RF feed, and IF out of the bottom, on the core's own trunks.
        # Q being I mirrored, LIP and LQP (and LIN and LQN) run the same length beside the same neighbours.
        for net, own, way in (("LP", f"L{channel}P", "top"), ("LN", f"L{channel}N", "top"),
                              ("IFP", f"IF{channel}P", "bottom"), ("IFN", f"IF{channel}N", "bottom")):
            _, _, trunk = ports[net]
            low, high = (trunk.top, frame.top) if way == "top" else (frame.bottom, trunk.bottom)
            if any(box.left < trunk.right + CLEAR and box.right > trunk.left - CLEAR
                   and box.bottom < high and box.top > low and box != trunk for box in core_met3):
                sys.exit(f"the {net} trunk has no clear way to the {way} edge")
            x1, x2 = sorted((place(side, trunk.left), place(side, trunk.right)))
            if way == "top":
                builder.box("met3", x1, trunk.top - 1.0, x2, top)
                labels[own] = ("met3", x1, top - 1.0, x2, top)
            else:
                builder.box("met3", x1, bottom, x2, trunk.bottom + 1.0)
                labels[own] = ("met3", x1, bottom, x2, bottom + 1.0)

        # PMOS sources' gate up the gap to the top edge, beside the other channel's
        _, pin, _ = ports["PBIAS"]
        x = side * FEED_PITCH
        builder.box("met2", x - side * FEED / 2, pin.bottom, side * (GAP + 0.5), pin.top)
        builder.box("met3", x - FEED / 2, pin.bottom - 0.2, x + FEED / 2, top)
        drop(builder, x, pin.bottom, pin.top)
        labels[f"PBIAS{channel}"] = ("met3", x - FEED / 2, top - 1.0, x + FEED / 2, top)

    builder.label_ports(PORTS, labels)

    BUILD.mkdir(parents=True, exist_ok=True)
    layout.write(str(BUILD / "mixer_iq.gds"))


if __name__ == "__main__":
    draw()
