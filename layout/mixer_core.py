# Layout of mixer_core: Magic's kit generators draw the devices, klayout.db places and wires them
import math
import sys
from pathlib import Path

from drawing import LAYERS, Builder, magic, snap, unique

# device sizes: total W and L in um
SIZES = {
    "rf_pair": (320, 0.5),          # XMP, XMN
    "tail_cascode": (600, 0.5),     # XMC
    "tail": (600, 0.5),             # XMT
    "quad": (240, 0.15),            # XM1 to XM4
    "pmos_source": (585, 0.5),      # XMSP, XMSN
    "pmos_cascode": (192, 0.15),     # XMCP, XMCN
    "load": (22, 1.0),              # XMLP, XMLN
}
MIM_SIDE = 22                       # XCP, XCN, W = L
FINGER_MAX = 30
LATCHUP_REACH = 13.5

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# trunks on the right, inside out, beside the fold-node capacitors
RIGHT_TRUNKS = ["FP", "FN", "VSS"]
PORTS = ["VDD", "VSS", "GP", "GN", "LP", "LN", "IFP", "IFN", "NBIAS", "NCAS", "PBIAS", "PCAS"]

TRUNK_WIDTH = 1.2
TRUNK_PITCH = 2.4
GATE_TRACK = 0.5
GATE_PITCH = 1.0
TRACK_MAX = 2.0


def split(group, step):
    """Finger count (a multiple of step) and finger width for a device group."""
    width, length = SIZES[group]
    count = step * math.ceil(width / FINGER_MAX / step - 1e-9)
    return count, round(width / count, 2), length


def pairs(units):
    """Gates and stripes of two-finger units (source, gate, drain, gate, source) in a row."""
    gates, stripes = [], []
    for drain, gate, source in units:
        if stripes and stripes[-1] != source:
            raise ValueError("units must share their sources")
        stripes = stripes or [source]
        gates += [gate, gate]
        stripes += [drain, source]
    return gates, stripes


def centroid(count):
    """Order of two devices' units, count of each, common centroid in one row."""
    if count % 2:
        raise ValueError("a common-centroid row needs an even count of units per device")
    half = [index % 2 for index in range(count)]
    return half + half[::-1]


def device(name, kind, gates, stripes, ring, width, length):
    """Cells of one row of fingers, each in its own guard ring with a dummy finger at each end.

    Magic's latch-up rule wants every diffusion within 15 um of a tap, so a row of fingers
    wider than 2 * LATCHUP_REACH is split into cells at even fingers, which keeps a symmetric
    order symmetric. A dummy has its gate and both sides on the net of the stripe beside it.
    """
    pieces = 1
    if width / 2 > LATCHUP_REACH:
        pieces = math.ceil(len(gates) * (length + 0.34) / (2 * LATCHUP_REACH))
    bounds = [2 * round(len(gates) * index / pieces / 2) for index in range(pieces + 1)]
    cells = []
    for index in range(pieces):
        part_gates = gates[bounds[index]:bounds[index + 1]]
        part_stripes = stripes[bounds[index]:bounds[index + 1] + 1]
        cells.append({
            "name": name if pieces == 1 else f"{name}_{index + 1}", "kind": kind,
            "w": width, "l": length, "ring": ring,
            "gates": [None] + part_gates + [None],
            "nets": [part_stripes[0]] + part_stripes + [part_stripes[-1]],
        })
    return cells


def devices():
    count, width, length = split("load", 4)
    units = [("IFP", "IFP", "VSS"), ("IFN", "IFN", "VSS")]
    gates, stripes = pairs([units[side] for side in centroid(count // 2)])
    loads = device("mixer_core_loads", "n", gates, stripes, "VSS", width, length)

    count, width, length = split("tail", 2)
    gates, stripes = pairs([("MID", "NBIAS", "VSS")] * (count // 2))
    tail = device("mixer_core_tail", "n", gates, stripes, "VSS", width, length)

    count, width, length = split("tail_cascode", 2)
    gates, stripes = pairs([("TAIL", "NCAS", "MID")] * (count // 2))
    tail_cascode = device("mixer_core_tail_cascode", "n", gates, stripes, "VSS", width, length)

    count, width, length = split("rf_pair", 4)
    units = [("DP", "GP", "TAIL"), ("DN", "GN", "TAIL")]
    gates, stripes = pairs([units[side] for side in centroid(count // 2)])
    rf_pair = device("mixer_core_rf_pair", "n", gates, stripes, "VSS", width, length)

    # XM1 XM2 XM3 XM4 XM4 XM3 XM2 XM1 shares every stripe and centres all four
    count, width, length = split("quad", 2)
    block_gates = ["LP", "LN", "LP", "LN", "LN", "LP", "LN", "LP"]
    block_stripes = ["DP", "FN", "DN", "FP", "DN", "FN", "DP", "FP"]
    gates = block_gates * (count // 2)
    stripes = ["FP"] + block_stripes * (count // 2)
    quad = device("mixer_core_quad", "n", gates, stripes, "VSS", width, length)

    # each cascode sits in its own n-well, whose guard ring ties it to its fold node
    count, width, length = split("pmos_cascode", 2)
    gates, stripes = pairs([("IFP", "PCAS", "FP")] * (count // 2))
    cascode_p = device("mixer_core_cascode_p", "p", gates, stripes, "FP", width, length)
    gates, stripes = pairs([("IFN", "PCAS", "FN")] * (count // 2))
    cascode_n = device("mixer_core_cascode_n", "p", gates, stripes, "FN", width, length)

    count, width, length = split("pmos_source", 4)
    units = [("FP", "PBIAS", "VDD"), ("FN", "PBIAS", "VDD")]
    gates, stripes = pairs([units[side] for side in centroid(count // 2)])
    sources = device("mixer_core_sources", "p", gates, stripes, "VDD", width, length)

    # rows from the bottom up
    return [loads, tail + tail_cascode, rf_pair + quad, cascode_p + cascode_n, sources]


def generate(rows):
    """Draw every device and the MIM capacitor with Magic's generators, one GDS each."""
    cells = BUILD / "cells"
    script = []
    for row in rows:
        for item in row:
            model = "nfet_01v8" if item["kind"] == "n" else "pfet_01v8"
            script += [
                f"set p [sky130::sky130_fd_pr__{model}_defaults]",
                f"dict set p w {item['w']}",
                f"dict set p l {item['l']}",
                f"dict set p nf {len(item['gates'])}",
                "dict set p viagl 100",
                "dict set p viagr 100",
                f"load {item['name']}",
                f"sky130::sky130_fd_pr__{model}_draw $p",
                f"gds write {item['name']}.gds",
            ]
    script += [
        "set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]",
        f"dict set p w {MIM_SIDE}",
        f"dict set p l {MIM_SIDE}",
        "load mixer_core_mim",
        "sky130::sky130_fd_pr__cap_mim_m3_1_draw $p",
        "gds write mixer_core_mim.gds",
    ]
    magic(cells, script, [item["name"] for row in rows for item in row] + ["mixer_core_mim"])
    return cells


def terminals(layout, cell):
    """Stripes, gate pads and guard-ring strips of a generated device, in its own um."""
    def boxes(name):
        layer = layout.layer(*LAYERS[name])
        return [shape.bbox().to_dtype(layout.dbu) for shape in cell.shapes(layer).each()]

    diff = boxes("diff")[0]
    fingers = sorted(box.center().x for box in boxes("poly") if box.bottom <= diff.bottom and box.top >= diff.top)
    stripes, rings, pads = [], [], []
    for box in boxes("met1"):
        if box.top <= diff.bottom or box.bottom >= diff.top:
            finger = min(range(len(fingers)), key=lambda index: abs(fingers[index] - box.center().x))
            pads.append((finger, "top" if box.bottom >= diff.top else "bottom", box))
        elif box.right < diff.left or box.left > diff.right:
            rings.append(box)
        else:
            stripes.append(box)
    return {
        "diff": diff, "stripes": sorted(stripes, key=lambda box: box.left),
        "rings": sorted(rings, key=lambda box: box.left), "pads": pads, "bbox": cell.dbbox(),
    }


def plan_row(row):
    """Pad side of every gate, the gate nets above and below, and the S/D track nets."""
    gate_nets = unique(gate for item in row for gate in item["gates"] if gate)

    # where both ends of a gate are contacted the nets take turns, else the contacted end is used
    uses = []
    for item in row:
        for finger, gate in enumerate(item["gates"]):
            sides = {side: box for index, side, box in item["pads"] if index == finger}
            preferred = "top" if gate is None or gate_nets.index(gate) % 2 == 0 else "bottom"
            side = preferred if preferred in sides else next(iter(sides))
            uses.append((item, finger, gate, side, sides[side]))
    top_nets = [net for net in gate_nets if any(use[2] == net and use[3] == "top" for use in uses)]
    bottom_nets = [net for net in gate_nets if any(use[2] == net and use[3] == "bottom" for use in uses)]
    track_nets = unique(net for item in row for net in item["nets"] + [item["ring"]])
    return uses, top_nets, bottom_nets, track_nets


def draw_row(builder, row, bottom, trunks, left_edge, labels):
    """Place one row of devices from y = bottom up, wire it, and return its top."""
    uses, top_nets, bottom_nets, track_nets = plan_row(row)

    height = max(item["bbox"].height() for item in row)
    centre = snap(bottom + 0.6 + GATE_PITCH * len(bottom_nets) + height / 2)
    x = -(sum(item["bbox"].width() for item in row) + 3.0 * (len(row) - 1)) / 2
    for item in row:
        item["x"] = snap(x - item["bbox"].left)
        builder.place(item["name"], item["x"], centre)
        x += item["bbox"].width() + 3.0

    # S/D and guard-ring tracks across the diffusion of every device in the row
    low = max(item["diff"].bottom for item in row) + centre
    high = min(item["diff"].top for item in row) + centre
    pitch = (high - low) / len(track_nets)
    track_height = min(pitch - 0.3, TRACK_MAX)
    if track_height < 0.3:
        sys.exit(f"fingers of {row[0]['name']} are too narrow for {len(track_nets)} tracks")
    tracks = {}
    for index, net in enumerate(track_nets):
        middle = low + pitch * (index + 0.5)
        tracks[net] = (snap(middle - track_height / 2), snap(middle + track_height / 2), [])
    for index, net in enumerate(top_nets):
        level = snap(centre + height / 2 + 0.6 + GATE_PITCH * index)
        tracks[("top", net)] = (level, level + GATE_TRACK, [])
    for index, net in enumerate(bottom_nets):
        level = snap(centre - height / 2 - 0.6 - GATE_PITCH * index)
        tracks[("bottom", net)] = (level - GATE_TRACK, level, [])

    for item in row:
        for net, box in zip(item["nets"], item["stripes"]):
            low_track, high_track, points = tracks[net]
            builder.via1(box.center().x + item["x"], low_track, high_track)
            points.append(box.center().x + item["x"])
        for box in item["rings"]:
            low_track, high_track, points = tracks[item["ring"]]
            builder.via1(box.center().x + item["x"], low_track, high_track)
            points.append(box.center().x + item["x"])

    # gate stubs up or down to their tracks; dummy gates onto the end stripe beside them
    for item, finger, gate, side, pad in uses:
        pad_x = pad.center().x + item["x"]
        if gate is None:
            stripe = item["stripes"][0] if finger == 0 else item["stripes"][-1]
            edge = item["diff"].top if side == "top" else item["diff"].bottom
            builder.box("met1", stripe.left + item["x"], edge + centre, stripe.right + item["x"],
                        (pad.top if side == "top" else pad.bottom) + centre)
            builder.box("met1", stripe.center().x + item["x"], pad.bottom + centre, pad_x, pad.top + centre)
            continue
        low_track, high_track, points = tracks[(side, gate)]
        if side == "top":
            builder.box("met1", pad_x - 0.15, pad.bottom + centre, pad_x + 0.15, high_track)
        else:
            builder.box("met1", pad_x - 0.15, low_track, pad_x + 0.15, pad.top + centre)
        builder.via1(pad_x, low_track, high_track)
        points.append(pad_x)

    # each track runs to its trunks, or to the left edge for a port of this row alone
    for key, (low_track, high_track, points) in tracks.items():
        net = key[1] if isinstance(key, tuple) else key
        ends = list(points)
        for side in ("left", "right"):
            if (side, net) in trunks:
                trunk_x, taps = trunks[(side, net)]
                ends += [trunk_x, trunk_x + TRUNK_WIDTH]
                taps.append((low_track, high_track, "via2"))
        if net in PORTS and not any((side, net) in trunks for side in ("left", "right")):
            ends.append(left_edge)
            labels.setdefault(net, ("met2", left_edge, low_track, left_edge + 1.0, high_track))
        builder.box("met2", min(ends) - 0.2, low_track, max(ends) + 0.2, high_track)

    return centre + height / 2 + 0.6 + GATE_PITCH * len(top_nets)


def draw():
    rows = devices()
    cells = generate(rows)
    builder = Builder("mixer_core")
    layout = builder.layout
    for row in rows:
        for item in row:
            layout.read(str(cells / f"{item['name']}.gds"))
            item.update(terminals(layout, layout.cell(item["name"])))
            if len(item["stripes"]) != len(item["nets"]) or len(item["rings"]) != 2:
                sys.exit(f"{item['name']}: the generator's stripes or guard ring are not as expected")
    layout.read(str(cells / "mixer_core_mim.gds"))

    # a net on tracks in more than one place gets a trunk, on the right for the fold nodes
    pieces = []
    for row in rows:
        uses, top_nets, bottom_nets, track_nets = plan_row(row)
        pieces += track_nets + top_nets + bottom_nets
    left_trunks = ["VSS"] + [net for net in unique(pieces) if pieces.count(net) > 1 and net not in RIGHT_TRUNKS]

    width = max(sum(item["bbox"].width() for item in row) + 3.0 * (len(row) - 1) for row in rows)
    trunks = {}
    for index, net in enumerate(left_trunks):
        trunks[("left", net)] = (snap(-width / 2 - 1.5 - TRUNK_WIDTH - TRUNK_PITCH * index), [])
    for index, net in enumerate(RIGHT_TRUNKS):
        trunks[("right", net)] = (snap(width / 2 + 1.5 + TRUNK_PITCH * index), [])
    left_edge = snap(-width / 2 - 1.5 - TRUNK_PITCH * len(left_trunks) - 1.0)
    labels = {}

    top = 0.0
    for row in rows:
        top = draw_row(builder, row, top + 1.5, trunks, left_edge, labels)

    # fold-node capacitors beside the fold-node trunks: bottom plate onto the VSS trunk,
    # top plate over to FP or FN on met4
    mim = layout.cell("mixer_core_mim")
    mim_box = mim.dbbox()
    plates = [shape.bbox().to_dtype(layout.dbu) for shape in mim.shapes(layout.layer(*LAYERS["met4"])).each()]
    plate = max(plates, key=lambda box: box.area())
    vss_x, vss_taps = trunks[("right", "VSS")]
    cap_x = snap(vss_x + TRUNK_WIDTH / 2 - mim_box.left)
    for index, net in enumerate(["FP", "FN"]):
        cap_y = snap(top - mim_box.top - index * (mim_box.height() + 3.0))
        builder.place("mixer_core_mim", cap_x, cap_y)
        vss_taps.append((cap_y + mim_box.bottom, cap_y + mim_box.top, None))
        trunk_x, taps = trunks[("right", net)]
        strap_low, strap_high = cap_y - 1.0, cap_y + 1.0
        builder.box("met4", trunk_x, strap_low, cap_x + plate.left + 1.0, strap_high)
        builder.cuts("via3", trunk_x + 0.1, strap_low + 0.1, trunk_x + TRUNK_WIDTH - 0.1, strap_high - 0.1, 0.2, 0.2)
        taps.append((strap_low, strap_high, None))

    # trunks on met3, met2 tracks dropped onto them through via2
    for (side, net), (trunk_x, taps) in trunks.items():
        if not taps:
            continue
        low = min(tap[0] for tap in taps)
        high = max(tap[1] for tap in taps)
        builder.box("met3", trunk_x, low - 0.2, trunk_x + TRUNK_WIDTH, high + 0.2)
        for tap_low, tap_high, cut in taps:
            if cut:
                builder.cuts(cut, trunk_x + 0.1, tap_low + 0.05, trunk_x + TRUNK_WIDTH - 0.1, tap_high - 0.05, 0.2, 0.2)
        if net in PORTS and side == "left":
            labels[net] = ("met3", trunk_x, low, trunk_x + TRUNK_WIDTH, low + 1.0)

    builder.label_ports(PORTS, labels)

    BUILD.mkdir(parents=True, exist_ok=True)
    layout.write(str(BUILD / "mixer_core.gds"))


if __name__ == "__main__":
    draw()
