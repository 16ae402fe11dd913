# Layout of the comparator: Magic's kit generators draw the devices, klayout.db places and wires them
import sys
from pathlib import Path

import klayout.db as db

from drawing import Builder, magic, snap, unique

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = BUILD / "comparator_cells"

PORTS = ["VDD", "VSS", "INP", "INN", "CK", "Q"]
HALF = {"INP": "INN", "INPF": "INNF", "DIP": "DIN", "OUTP": "OUTN", "OUTPB": "OUTNB",
        "SET": "RESET", "SETPU": "RESETPU", "QB": "Q", "QBPU": "QPU"}
MIRROR = {**HALF, **{right: left for left, right in HALF.items()}}

# transistors of the left half and the axis: model, finger width, length, gate of every
# finger, stripes from left to right
NFET, PFET = "nfet_01v8", "pfet_01v8"
A, B = "INPF", "INNF"
DEVICES = {
    # XM1 (A) and XM2 (B) as ABBA in one row, a dummy finger at each end on TAIL
    "pair": (NFET, 6, 1, [None, A, A, B, B, B, B, A, A, None],
             ["TAIL", "TAIL", "DIP", "TAIL", "DIN", "TAIL", "DIN", "TAIL", "DIP", "TAIL", "TAIL"]),
    # two single fingers either side of the axis, since the generator contacts L = 0.15 fingers
    # on alternate ends
    "XM7": (NFET, 2, 0.15, ["CK"], ["VSS", "TAIL"]),
    "XM3": (NFET, 4, 0.5, ["OUTN", "OUTN"], ["DIP", "OUTP", "DIP"]),
    "XM5": (PFET, 2, 0.5, ["OUTN", "OUTN"], ["VDD", "OUTP", "VDD"]),
    "XMR1": (PFET, 1, 0.15, ["CK"], ["OUTP", "VDD"]),
    "XMR3": (PFET, 1, 0.15, ["CK"], ["DIP", "VDD"]),
    "XMI1": (PFET, 2, 0.15, ["OUTP"], ["OUTPB", "VDD"]),
    "XMI2": (NFET, 0.42, 0.15, ["OUTP"], ["OUTPB", "VSS"]),
    "XMG1": (PFET, 1, 0.15, ["OUTP"], ["VDD", "SETPU"]),
    "XMG2": (PFET, 1, 0.15, ["OUTNB"], ["SETPU", "SET"]),
    "XMG3": (NFET, 0.84, 0.15, ["OUTP"], ["SET", "VSS"]),
    "XMG4": (NFET, 0.84, 0.15, ["OUTNB"], ["VSS", "SET"]),
    "XMS5": (PFET, 2, 0.15, ["SET"], ["VDD", "QBPU"]),
    "XMS6": (PFET, 2, 0.15, ["Q"], ["QBPU", "QB"]),
    "XMS7": (NFET, 0.5, 0.15, ["SET"], ["QB", "VSS"]),
    "XMS8": (NFET, 0.5, 0.15, ["Q"], ["VSS", "QB"]),
}
RESISTOR = ("res_high_po_1p41", 12)     # XRFP, XRFN
MIM_SIDE = 22                           # XCFP, XCFN

# rows from the bottom up: a device on the axis, then the left half from the axis outwards,
# which is mirrored onto the right half with its nets swapped
ROWS = [
    (None, ["res", "mim"]),
    (None, ["XM7"]),
    ("pair", []),
    (None, ["XM3"]),
    (None, ["XM5", "XMR1", "XMR3"]),
    (None, ["XMS8", "XMS7", "XMG4", "XMG3", "XMI2"]),
    (None, ["XMS6", "XMS5", "XMG2", "XMG1", "XMI1"]),
]

GAP = 1.5
STUB = 0.28
TRACK = 0.4
LEVEL = 1.2
TRUNK = 0.6
TRUNK_PITCH = 1.2
CLEAR = 0.8
MIM_CLEAR = 1.5


def cell_name(key):
    if key == "res":
        return "comparator_res"
    if key == "mim":
        return "comparator_mim"
    model, width, length, gates, stripes = DEVICES[key]
    text = f"{model}_w{width}_l{length}_nf{len(gates)}".replace(".", "p")
    return f"comparator_{text}"


def generate():
    """Draw each distinct device once with Magic's generators, one GDS each."""
    script = []
    done = set()
    for key in list(DEVICES) + ["res", "mim"]:
        name = cell_name(key)
        if name in done:
            continue
        done.add(name)
        if key == "res":
            model = "sky130_fd_pr__" + RESISTOR[0]
            settings = {"l": RESISTOR[1]}
        elif key == "mim":
            model = "sky130_fd_pr__cap_mim_m3_1"
            settings = {"w": MIM_SIDE, "l": MIM_SIDE}
        else:
            kind, width, length, gates, stripes = DEVICES[key]
            model = "sky130_fd_pr__" + kind
            settings = {"w": width, "l": length, "nf": len(gates), "viagl": 100, "viagr": 100}
        script.append(f"set p [sky130::{model}_defaults]")
        script += [f"dict set p {field} {value}" for field, value in settings.items()]
        script += [f"load {name}", f"sky130::{model}_draw $p", f"gds write {name}.gds"]
    magic(CELLS, script, unique(cell_name(key) for key in list(DEVICES) + ["res", "mim"]))


def terminals(builder, key, nets):
    """Where each net meets the device, in the cell's own um: (net, x, y, layer, direction)."""
    name = cell_name(key)
    if key == "res":
        pads = sorted(builder.shapes(name, "met1"), key=lambda box: box.center().y)
        low, high = pads[0].center(), pads[-1].center()
        return [(nets["bottom"], low.x, low.y, "met1", "down"), (nets["top"], high.x, high.y, "met1", "up")], [], []
    if key == "mim":
        plate = max(builder.shapes(name, "met4"), key=lambda box: box.area())
        capm = builder.shapes(name, "capm")[0]
        bottom = builder.shapes(name, "met3")[0]
        # bottom plate through via2 in its margin beyond capm, away from the via3 strip
        margin_x = snap(capm.right + 0.45)
        return [(nets["bottom"], margin_x, bottom.top - 0.5, "met3", "up"),
                (nets["top"], plate.center().x, plate.center().y, "met4", "down")], [], []

    model, width, length, gates, stripes = DEVICES[key]
    diff = builder.shapes(name, "diff")[0]
    fingers = sorted(box.center().x for box in builder.shapes(name, "poly")
                     if box.bottom <= diff.bottom and box.top >= diff.top)
    found_stripes, rings, bottom_pads, top_pads = [], [], {}, {}
    for box in builder.shapes(name, "met1"):
        if box.top <= diff.bottom or box.bottom >= diff.top:
            finger = min(range(len(fingers)), key=lambda index: abs(fingers[index] - box.center().x))
            (top_pads if box.bottom >= diff.top else bottom_pads)[finger] = box
        elif box.right < diff.left or box.left > diff.right:
            rings.append(box)
        else:
            found_stripes.append(box)
    found_stripes.sort(key=lambda box: box.left)
    if len(found_stripes) != len(stripes) or len(rings) != 2 or len(bottom_pads) != len(gates):
        sys.exit(f"{name}: the generator's stripes, pads or guard ring are not as expected")

    ring = "VSS" if model == NFET else "VDD"
    result = []
    for net, box in zip(stripes, found_stripes):
        result.append((nets.get(net, net), box.center().x, diff.center().y, "met1", "up"))
    for box in rings:
        result.append((ring, box.center().x, diff.center().y, "met1", "up"))
    dummies, pads = [], []
    for finger, gate in enumerate(gates):
        if gate is not None:
            pads.append(top_pads[finger])
        pad = bottom_pads[finger]
        if gate is None:
            stripe = found_stripes[0] if finger == 0 else found_stripes[-1]
            dummies.append((stripe, top_pads[finger], diff))
            continue
        # via1 at the pad's inner edge, so its met1 keeps clear of the stripes
        result.append((nets.get(gate, gate), pad.center().x, pad.top - 0.16, "met1", "down"))
    return result, dummies, pads


def place_rows(builder):
    """Instances with their positions and terminals, row by row, before any y is known."""
    rows = []
    for centre, half in ROWS:
        items = []
        if centre:
            width = builder.layout.cell(cell_name(centre)).dbbox().width()
            items.append({"key": centre, "x": 0.0, "mirror": False, "nets": {}})
            edge = width / 2 + GAP
        else:
            edge = GAP / 2
        for key in half:
            box = builder.layout.cell(cell_name(key)).dbbox()
            x = snap(-(edge - box.left))
            if key in ("res", "mim"):
                nets = {"top": "INPF", "bottom": "INP" if key == "res" else "VSS"}
                mirrored = {side: MIRROR.get(net, net) for side, net in nets.items()}
            else:
                nets, mirrored = {}, MIRROR
            items.append({"key": key, "x": x, "mirror": False, "nets": nets})
            items.append({"key": key, "x": -x, "mirror": True, "nets": mirrored})
            edge += box.width() + GAP
        for item in items:
            own, dummies, pads = terminals(builder, item["key"], item["nets"])
            sign = -1 if item["mirror"] else 1
            item["terminals"] = [(net, snap(item["x"] + sign * x), y, layer, direction)
                                 for net, x, y, layer, direction in own]
            item["dummies"] = dummies
            item["pads"] = pads
            item["bbox"] = builder.layout.cell(cell_name(item["key"])).dbbox()
        rows.append(items)
    return rows


def slots(rows):
    """Tracks wanted: (channel, part) -> net -> x of the stubs. Channel k lies below row k."""
    wanted = {}
    for index, items in enumerate(rows):
        for item in items:
            for net, x, y, layer, direction in item["terminals"]:
                if layer == "met4":
                    continue
                where = (index + 1, "lower") if direction == "up" else (index, "upper")
                wanted.setdefault(where, {}).setdefault(net, []).append(x)
    return wanted


def overlaps(first, second, space):
    return first[0] < second[1] + space and second[0] < first[1] + space


def assign_trunks(rows, wanted):
    """Vertical met4 trunks for every net on tracks in more than one place, mirrored pairs first."""
    reach = {}
    for (channel, part), nets in wanted.items():
        for net in nets:
            reach.setdefault(net, []).append(channel)
    landing = {}
    for index, items in enumerate(rows):
        for item in items:
            for net, x, y, layer, direction in item["terminals"]:
                if layer == "met4":
                    landing[net] = (x, index)
                    reach.setdefault(net, []).append(index)
    # VSS runs the whole height, for the shields
    reach["VSS"] += list(range(1, len(rows) + 1))
    needed = [net for net in reach if len(reach[net]) > 1 or net in landing]
    spans = {net: (min(reach[net]), max(reach[net])) for net in needed}
    for net in needed:
        partner = MIRROR.get(net)
        if partner in spans:
            spans[net] = (min(spans[net][0], spans[partner][0]), max(spans[net][1], spans[partner][1]))

    def preferred(net):
        if net in landing:
            return landing[net][0]
        xs = [x for nets in wanted.values() for x in nets.get(net, [])]
        if MIRROR.get(net) is None:
            return sum(abs(x) for x in xs) / len(xs)
        return sum(xs) / len(xs)

    trunks, taken = {}, []

    def free(x, span):
        return all(abs(x - other) >= TRUNK_PITCH or not overlaps(span, other_span, 0.5)
                   for other, other_span in taken)

    # matched nets first, since they get the trunks nearest their devices
    order = ["DIP", "OUTP", "INPF", "TAIL", "CK"] + sorted(needed)
    for net in unique(order):
        if net not in needed or net in trunks:
            continue
        partner = MIRROR.get(net)
        span = spans[net]
        start = round(preferred(net) / TRUNK_PITCH) * TRUNK_PITCH
        for step in range(200):
            for x in ([start + step * TRUNK_PITCH, start - step * TRUNK_PITCH] if step else [start]):
                x = snap(x)
                if partner:
                    if abs(2 * x) < TRUNK_PITCH or not free(x, span) or not free(-x, span):
                        continue
                    trunks[net], trunks[partner] = [x], [-x]
                elif x == 0 and free(0.0, span):
                    trunks[net] = [0.0]
                elif x > 0 and free(x, span) and free(-x, span):
                    trunks[net] = [-x, x]
                else:
                    continue
                taken.extend((value, span) for value in trunks[net] + trunks.get(partner, []))
                break
            if net in trunks:
                break
        if net not in trunks:
            sys.exit(f"no room for the trunk of {net}")
    return trunks, landing


def pack(wanted, trunks):
    """Levels of the met3 tracks in each part of each channel, mirrored pairs at equal length."""
    tracks, shields = {}, []
    for where, nets in wanted.items():
        spans = {}
        for net, xs in nets.items():
            points = xs + trunks.get(net, [])
            low, high = min(points) - 0.3, max(points) + 0.3
            if high - low < 1.0:
                low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
            spans[net] = (low, high)
        for net in list(spans):
            partner = MIRROR.get(net)
            if partner in spans and net < partner:
                low = min(spans[net][0], -spans[partner][1])
                high = max(spans[net][1], -spans[partner][0])
                spans[net], spans[partner] = (low, high), (-high, -low)
        # A pair that crosses the axis takes two levels. VSS shields run either side of the two,
        # so both see the same neighbours, and the pair lies nearest its row. Which of the two is
        # nearer alternates from channel to channel.
        crossing, levels, placed = [], [], {}

        def fits(level, span):
            return all(not overlaps(span, other, 0.6) for other in levels[level])

        for net in sorted(spans, key=lambda name: (min(name, MIRROR.get(name, name)), name)):
            if net in placed or net in crossing:
                continue
            partner = MIRROR.get(net)
            group = [net] + ([partner] if partner in spans else [])
            if len(group) == 2 and overlaps(spans[group[0]], spans[group[1]], 0.6):
                crossing += group
                continue
            level = 0
            while level < len(levels) and not all(fits(level, spans[name]) for name in group):
                level += 1
            if level == len(levels):
                levels.append([])
            for name in group:
                levels[level].append(spans[name])
                placed[name] = level
        block = []
        for index in range(0, len(crossing), 2):
            pair = crossing[index:index + 2][::1 if where[0] % 2 else -1]
            low = min(spans[pair[0]][0], -spans[pair[0]][1], -max(trunks["VSS"]) - 0.3)
            block += [("VSS", (low, -low))] if not block else []
            block += [(pair[0], spans[pair[0]]), (pair[1], spans[pair[1]]), ("VSS", (low, -low))]
        if where[1] == "upper":
            block.reverse()
            offset = 0
            top = len(levels)
        else:
            offset = len(block)
            top = 0
        for name in placed:
            placed[name] += offset
        for index, (name, span) in enumerate(block):
            level = top + index
            if name == "VSS":
                shields.append((where, level, span))
            else:
                placed[name] = level
        tracks[where] = {net: (placed[net], spans[net]) for net in spans}
    return tracks, shields


def draw():
    generate()
    builder = Builder("comparator")
    layout = builder.layout
    for name in unique(cell_name(key) for key in list(DEVICES) + ["res", "mim"]):
        layout.read(str(CELLS / f"{name}.gds"))

    rows = place_rows(builder)
    wanted = slots(rows)
    trunks, landing = assign_trunks(rows, wanted)
    tracks, shields = pack(wanted, trunks)

    def count(channel, part):
        levels = [level for level, span in tracks.get((channel, part), {}).values()]
        levels += [level for where, level, span in shields if where == (channel, part)]
        return 1 + max(levels, default=-1)

    # heights: channel k below row k, tracks of the row below first, then gates of the row above
    level_y = {}
    row_y = []
    y = 0.0
    for channel in range(len(rows) + 1):
        y += MIM_CLEAR if channel == 1 else CLEAR
        for part in ("lower", "upper"):
            for level in range(count(channel, part)):
                level_y[(channel, part, level)] = snap(y + TRACK / 2)
                y += LEVEL
            if part == "lower" and count(channel, "lower"):
                y += LEVEL - TRACK
        y += CLEAR
        if channel < len(rows):
            height = max(item["bbox"].height() for item in rows[channel])
            row_y.append(snap(y + height / 2))
            y += height

    def track_y(channel, part, net):
        return level_y[(channel, part, tracks[(channel, part)][net][0])]

    # devices, stubs and vias
    for index, items in enumerate(rows):
        centre = row_y[index]
        for item in items:
            trans = db.DTrans(db.DTrans.M90 if item["mirror"] else db.DTrans.R0, db.DVector(item["x"], centre))
            builder.top.insert(db.DCellInstArray(layout.cell(cell_name(item["key"])).cell_index(), trans))
            for net, x, y, layer, direction in item["terminals"]:
                y = snap(y + centre)
                if layer == "met4":
                    continue
                where = (index + 1, "lower") if direction == "up" else (index, "upper")
                end = track_y(*where, net)
                if layer == "met1":
                    builder.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
                    builder.cut("via1", x, y, 0.15)
                else:
                    builder.cut("via2", x, y, 0.2)
                builder.box("met2", x - STUB / 2, min(y, end) - 0.185, x + STUB / 2, max(y, end) + 0.185)
                builder.cut("via2", x, end, 0.2)
            sign = -1 if item["mirror"] else 1
            for stripe, pad, diff in item["dummies"]:
                stripe_x = item["x"] + sign * stripe.center().x
                pad_x = item["x"] + sign * pad.center().x
                builder.box("met1", stripe_x - stripe.width() / 2, centre + diff.top,
                            stripe_x + stripe.width() / 2, centre + pad.top)
                builder.box("met1", stripe_x, centre + pad.bottom, pad_x, centre + pad.top)

            # unused top pads of short fingers are under the least met1 area, so they grow outwards
            for pad in item["pads"]:
                if pad.area() < 0.09:
                    pad_x = item["x"] + sign * pad.center().x
                    builder.box("met1", pad_x - pad.width() / 2, centre + pad.bottom,
                                pad_x + pad.width() / 2, centre + pad.bottom + snap(0.09 / pad.width() + 0.005))

    # met3 tracks
    for (channel, part), nets in tracks.items():
        for net, (level, (low, high)) in nets.items():
            middle = level_y[(channel, part, level)]
            builder.box("met3", low, middle - TRACK / 2, high, middle + TRACK / 2)
    for (channel, part), level, (low, high) in shields:
        middle = level_y[(channel, part, level)]
        builder.box("met3", low, middle - TRACK / 2, high, middle + TRACK / 2)
        for x in trunks["VSS"]:
            builder.cut("via3", x, middle, 0.2)

    # met4 trunks, through via3 onto each of their tracks, and down onto a capacitor's top plate
    for net, xs in trunks.items():
        levels = [track_y(channel, part, net) for (channel, part), nets in tracks.items() if net in nets]
        partner = MIRROR.get(net)
        if partner in trunks:
            levels += [track_y(channel, part, partner) for (channel, part), nets in tracks.items() if partner in nets]
        if net == "VSS":
            levels += [level_y[(*where, level)] for where, level, span in shields]
        low, high = min(levels), max(levels)
        if net in landing or partner in landing:
            low = min(low, row_y[0])
        for x in xs:
            builder.box("met4", x - TRUNK / 2, low - 0.3, x + TRUNK / 2, high + 0.3)
            for (channel, part), nets in tracks.items():
                if net in nets:
                    builder.cut("via3", x, track_y(channel, part, net), 0.2)
    for net, (x, index) in landing.items():
        if not any(abs(trunk - x) < 3.0 for trunk in trunks[net]):
            sys.exit(f"the trunk of {net} misses its capacitor's top plate")

    # port labels on the first track of each port
    for net in PORTS:
        places = sorted((channel, part) for (channel, part), nets in tracks.items() if net in nets)
        if not places:
            sys.exit(f"port {net} has no track to label")
        level, (low, high) = tracks[places[0]][net]
        middle = level_y[(*places[0], level)]
        x = snap((low + high) / 2)
        builder.box("met3_pin", x - 0.4, middle - TRACK / 2, x + 0.4, middle + TRACK / 2)
        builder.top.shapes(builder.layer["met3_pin"]).insert(db.DText(net, db.DTrans(db.DVector(x, middle))))

    BUILD.mkdir(parents=True, exist_ok=True)
    layout.write(str(BUILD / "comparator.gds"))


if __name__ == "__main__":
    draw()
