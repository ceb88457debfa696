import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "kr_amp.spice")
GDS = os.path.join(ROOT, "build", "gds", "kr_amp.gds")
CELL = "kr_amp"

# PLACEMENT
# Rows run from the top down and hold groups. A group shares one tie strip or guard ring and,
# for PMOS, one n-well, so its devices must have the same bulk. "name*k" places k units of a
# split device. Every device of the schematic must find a row of its own kind.
ROWS = [
    ("pmos", "strip", [
        ["xmpb", "xmpb_off", "xmphi_src", "xmphi", "xmphi_off", "xmpvcn_src", "xmpvcp", "xmptail",
         "xmpt1", "xmpt2", "xmpc1", "xmpc2", "xmpvbn_src", "xmpvbp1", "xmpvbp2", "xmvbp_off",
         "xmpab_src", "xmpab", "xmpc1_tail", "xmpc2_tail"]]),
    ("pmos", "strip", [
        ["xmpin1", "xmpin2", "xmpin2", "xmpin1", "xmpin2", "xmpin1", "xmpin1", "xmpin2"],
        ["xmpsh"],
        ["xmpc1a", "xmpc1b"],
        ["xmpc2a", "xmpc2b"]]),
    ("pmos", "strip", [
        ["xmpsh_src", "xmpsf_on_off", "xmnsf_sw", "xmpsf_swp", "xmnsf_hold", "xmpref",
         "xmpref_sw", "xmpcs_off", "xmpi1", "xmpn1a", "xmpn1b", "xmpn1c", "xmpi2", "xmpi4",
         "xmpi5", "xmpn2a", "xmpn2b", "xmpn2c", "xmpi6"]]),
    ("pmos", "ring", [["xmpcs*10"]]),
    ("pmos", "ring", [["xmpcs*10"]]),
    ("pmos", "ring", [["xmpcs*10"]]),
    ("pmos", "ring", [["xmpsf*4"]]),
    ("nmos", "ring", [["xmnsf*3"], ["xmncs*4"]]),
    ("nmos", "ring", [["xmncs*4"]]),
    ("nmos", "strip", [
        ["xmnsh", "xmnsh_snk", "xmnsf_off_off", "xmnsf_swn", "xmpsf_sw",
         "xmpsf_hold", "xmnref", "xmnref_sw", "xmncs_off", "xmnd1s", "xmnd2s", "xmnc1a",
         "xmnc1b", "xmnc2a", "xmnc2b", "xmni1", "xmni1_off", "xmnn1a", "xmnn1b", "xmnn1c",
         "xmni2", "xmni4", "xmni4_off", "xmni5", "xmnn2a", "xmnn2b", "xmnn2c", "xmni6"]]),
    ("nmos", "strip", [
        ["xmnb", "xmnb_off", "xmnhi", "xmnhi_off", "xmnhi_src", "xmnvcn", "xmnvcp_src", "xmnf1",
         "xmnf2", "xmnc1", "xmnc2", "xmndrive_off", "xmnab_snk", "xmnab", "xmnvbn1", "xmnvbn2",
         "xmnvbp_snk", "xmvbn_off"]]),
    ("res", "none", [
        ["xrdummy1*2", "xrf1", "xrg", "xrf2", "xrf2", "xrg", "xrf1", "xrdummy2*2"],
        ["xrcomp", "xrzp", "xrzn"]]),
    ("res", "none", [["xrd1a*9", "xrd1c*4", "xrd1s", "xrd2a*7", "xrd2c*4", "xrd2s"]]),
    ("cap", "none", [["xccomp", "xczp", "xczn"]]),
]

# Output devices are arrays of equal units, the input pair is split for a common centroid and
# long resistors are cut into series segments.
UNITS = {"xmpcs": 30, "xmncs": 8, "xmnsf": 3, "xmpsf": 4, "xmpin1": 4, "xmpin2": 4}
SEGMENT_MAX = 40.0

KINDS = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos", "rppd": "res", "cap_cmim": "cap"}
WIDE = {"vdd": 2.0, "vss": 2.0, "out": 2.0}    # track widths, others 0.4 um
PORTS = "vdd vss en enb ib ibp vref vin fb tap out g_pcs g_nsf g_psf g_ncs nsf_on psf_on".split()

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0),
    "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0),
    "via3": (49, 0), "m4": (50, 0), "m4pin": (50, 2), "m4text": (50, 25), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}


def fail(message):
    # KLayout ends a script on SystemExit with status 0, so print and exit with a number.
    print(f"kr_amp.py: {message}", file=sys.stderr)
    sys.exit(1)


# SCHEMATIC
def value_um(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text)
    if not match:
        fail(f"cannot read the value {text}")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3, "": 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def read_schematic(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    subcircuits, body = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            body = subcircuits[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body["lines"].append(words)
    devices = {}
    flatten(subcircuits, CELL, {}, "", devices)
    return devices


def flatten(subcircuits, name, nets, prefix, devices):
    """Devices of a subcircuit and its children, each under its own instance name."""
    for words in subcircuits[name]["lines"]:
        element = words[0].lower()
        if not element.startswith("x"):
            fail(f"element {words[0]} cannot be drawn")
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=") for w in words[1:] if "=" in w)
        local = [nets.get(n, prefix + n) for n in plain[:-1]]
        if plain[-1] in subcircuits:
            child = dict(zip(subcircuits[plain[-1]]["ports"], local))
            flatten(subcircuits, plain[-1], child, prefix + element + "_", devices)
            continue
        if plain[-1] not in KINDS:
            fail(f"{element} uses {plain[-1]}, which has no layout here")
        if element in devices:
            fail(f"two devices are named {element}")
        devices[element] = {
            "kind": KINDS[plain[-1]], "nets": local, "w": value_um(params["w"]),
            "l": value_um(params["l"]), "ng": int(params.get("ng", 1)),
        }


def split(devices):
    """The units that the placement table places, for every device."""
    units = {}
    for name, device in devices.items():
        kind, w, l, ng = device["kind"], device["w"], device["l"], device["ng"]
        if kind in ("pmos", "nmos"):
            count = UNITS.get(name, 1)
            if ng % count:
                fail(f"{name} has {ng} fingers, not {count} equal units")
            d, g, s, b = device["nets"]
            units[name] = [dict(kind=kind, w=w / count, l=l, ng=ng // count, d=d, g=g, s=s, b=b)] * count
        elif kind == "res":
            first, last, bulk = device["nets"]
            if bulk != "vss":
                fail(f"{name} sits on the substrate, which is vss")
            count = max(1, math.ceil(l / SEGMENT_MAX - 1e-9))
            length = round(l / count, 2)
            nodes = [first] + [f"{name}_{k}" for k in range(1, count)] + [last]
            units[name] = [dict(kind=kind, w=w, l=length if k < count - 1 else round(l - length * k, 2),
                                a=nodes[k], c=nodes[k + 1]) for k in range(count)]
        else:
            top, bottom = device["nets"]
            units[name] = [dict(kind=kind, w=w, l=l, top=top, bottom=bottom)]
    return units


# DRAWING
def snap(value):
    return round(value * 200) / 200


def um(value):
    return f"{value:g}u"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"the kit's PCell {name} did not load (KLAYOUT_PATH, technology sg13g2)")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))
        return cell

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        boxes = [s.dbox for s in cell.each_shape(index) if s.is_box()] if index is not None else []
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def via(self, kind, x, y):
        """One cut with pads on both metals, centred on the 5 nm grid."""
        x, y = snap(x), snap(y)
        lower, upper = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"),
                        "via4": ("m4", "m5")}[kind]
        self.square(kind, x, y, 0.19)
        self.square(lower, x, y, 0.39)
        self.square(upper, x, y, 0.39)
        return x, y


# DEVICES
# Each draw function places a unit with its left edge at x and its body from y upwards, adds a
# drop (x, y, net, layer) for every terminal and returns its right edge.
def draw_mos(draw, drops, unit, x, y):
    cell = draw.pcell("pmosHV" if unit["kind"] == "pmos" else "nmosHV",
                      {"w": um(unit["w"]), "l": um(unit["l"]), "ng": unit["ng"]}, x, y)
    finger = unit["w"] / unit["ng"]
    stripes = [b for b in draw.boxes(cell, "m1") if b.height() > finger - 0.01]
    gates = draw.boxes(cell, "poly")
    if len(stripes) != unit["ng"] + 1 or len(gates) != unit["ng"]:
        fail(f"unexpected {unit['kind']} PCell for w={unit['w']} ng={unit['ng']}")

    # gate strap and contact
    draw.box("poly", x - 1.0, y - 0.5, x + gates[-1].right, y - 0.15)
    draw.box("poly", x - 1.0, y - 0.56, x - 0.6, y - 0.16)
    draw.square("cont", x - 0.8, y - 0.36, 0.16)
    draw.box("m1", x - 0.98, y - 0.54, x - 0.62, y - 0.18)
    drops.append((*draw.via("via1", x - 0.8, y - 0.36), unit["g"], "m2"))

    # source bar above, drain bar below
    sources, drains = stripes[0::2], stripes[1::2]
    draw.box("m1", x + sources[0].left, y + finger + 0.3, x + sources[-1].right, y + finger + 0.7)
    for stripe in sources:
        draw.box("m1", x + stripe.left, y + finger - 0.05, x + stripe.right, y + finger + 0.3)
        drops.append((*draw.via("via1", x + stripe.center().x, y + finger + 0.5), unit["s"], "m2"))
    draw.box("m1", x + drains[0].left, y - 1.4, x + drains[-1].right, y - 1.0)
    for stripe in drains:
        draw.box("m1", x + stripe.left, y - 1.0, x + stripe.right, y + 0.05)
        drops.append((*draw.via("via1", x + stripe.center().x, y - 1.2), unit["d"], "m2"))
    return x + cell.dbbox().right


def draw_res(draw, drops, unit, x, y):
    body = x + 1.2
    cell = draw.pcell("rppd", {"w": um(unit["w"]), "l": um(unit["l"])}, body, y)
    heads = draw.boxes(cell, "m1")
    low, high = heads[0], heads[-1]
    drops.append((*draw.via("via1", body + low.center().x, y + low.center().y), unit["a"], "m2"))
    # The upper head drops beside the body, clear of the lower head's via.
    draw.box("m1", x + 0.4, y + high.bottom, body + high.right, y + high.top)
    drops.append((*draw.via("via1", x + 0.6, y + high.center().y), unit["c"], "m2"))
    return body + unit["w"] + 1.2


def draw_cap(draw, drops, unit, x, y):
    side, length = unit["w"], unit["l"]
    origin = x + 4.4
    draw.pcell("cmim", {"w": um(side), "l": um(length)}, origin, y)

    # bottom plate tab on Metal5
    draw.box("m5", origin + side / 2 - 0.6, y - 0.6, origin + side / 2 + 0.6, y - 2.2)
    drops.append((*draw.via("via4", origin + side / 2, y - 1.8), unit["bottom"], "m4"))

    # top plate tab on TopMetal1, down to a Metal5 pad
    middle = y + length / 2
    draw.box("topmetal1", origin - 4.4, middle - 1.0, origin + 0.5, middle + 1.0)
    draw.square("topvia1", origin - 3.4, middle, 0.42)
    draw.square("m5", origin - 3.4, middle, 0.7)
    drops.append((*draw.via("via4", origin - 3.4, middle), unit["top"], "m4"))
    return origin + side + 2.5    # TopMetal1 spacing


def draw_tie(draw, kind, x1, y1, x2, y2):
    """A substrate or n-well tie over the box, 1 um across, with Metal1 along its length."""
    name = "ntap1" if kind == "pmos" else "ptap1"
    if x2 - x1 > y2 - y1:
        draw.pcell(name, {"w": "1u", "l": um(round(x2 - x1, 2))}, x2, y1, 90)
    else:
        draw.pcell(name, {"w": "1u", "l": um(round(y2 - y1, 2))}, x1, y1)
    draw.box("m1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)


# ROWS
def members(kind, group, units, placed):
    """The units that a group draws, taken in table order."""
    chosen = []
    for entry in group:
        name, _, count = entry.partition("*")
        if name not in units:
            fail(f"{name} is in the placement table but not in the schematic")
        if units[name][0]["kind"] != kind:
            fail(f"{name} is no {kind} device")
        first = placed.get(name, 0)
        last = first + int(count or 1)
        if last > len(units[name]):
            fail(f"{name} is placed more often than it has units")
        placed[name] = last
        chosen += [(name, unit) for unit in units[name][first:last]]
    return chosen


def draw_group(draw, drops, kind, style, chosen, x, y, height):
    """Place one group from x; height is the tallest finger of the row. Returns the right edge
    and the lowest drawn edge."""
    start = x
    x += 2.6 if style == "ring" else 1.6
    bulks = {unit["b"] for _, unit in chosen} if kind in ("pmos", "nmos") else set()
    if len(bulks) > 1:
        fail(f"the group of {chosen[0][0]} mixes the bulks {', '.join(sorted(bulks))}")
    for _, unit in chosen:
        if kind in ("pmos", "nmos"):
            x = draw_mos(draw, drops, unit, x + 1.0, y) + 0.8
        elif kind == "res":
            x = draw_res(draw, drops, unit, x, y)
        else:
            x = draw_cap(draw, drops, unit, x, y)
    if kind not in ("pmos", "nmos"):
        return x, y - 1.0 if kind == "res" else y - 2.6

    # ties, well and thick oxide
    bulk = bulks.pop()
    end = x + (1.0 if style == "ring" else 0.0)
    top = y + height + 1.2
    bottom = y - 2.8 if style == "ring" else y - 0.8
    draw_tie(draw, kind, start, top, end, top + 1.0)
    drops.append((*draw.via("via1", start + 0.5, top + 0.5), bulk, "m2"))
    if style == "ring":
        draw_tie(draw, kind, start, bottom, end, bottom + 1.0)
        draw_tie(draw, kind, start, bottom + 1.0, start + 1.0, top)
        draw_tie(draw, kind, end - 1.0, bottom + 1.0, end, top)
        draw.box("m1", start + 0.08, bottom + 0.08, start + 0.92, top + 0.92)
        draw.box("m1", end - 0.92, bottom + 0.08, end - 0.08, top + 0.92)
        drops.append((*draw.via("via1", start + 0.5, bottom + 0.5), bulk, "m2"))
    if kind == "pmos":
        draw.box("nwell", start - 1.0, bottom - 1.0, end + 1.0, top + 2.0)
    draw.box("tgo", start - 1.4, bottom - 1.4, end + 1.4, top + 2.4)
    return end + 4.4, bottom - 1.5      # 1.8 um between wells of different nets


# ROUTING
# Every terminal drops on Metal2 (Metal4 from a capacitor) to its net's own Metal3 track in the
# channel below its row. Metal4 trunks left of the rows join a net's tracks across rows.
def track_width(net):
    return WIDE.get(net, 0.4)


def trunk_width(net):
    return 3.0 if net in WIDE else 0.4


def main():
    units = split(read_schematic(SCHEMATIC))
    draw = Drawing()
    placed, rows = {}, []
    cursor = 0.0
    for kind, style, groups in ROWS:
        chosen = [members(kind, group, units, placed) for group in groups]
        chosen = [group for group in chosen if group]
        if not chosen:
            continue
        every = [unit for group in chosen for _, unit in group]
        if kind in ("pmos", "nmos"):
            height = max(unit["w"] / unit["ng"] for unit in every)
            y = snap(cursor - height - 4.0)
        else:
            height = max(unit["l"] for unit in every)
            y = snap(cursor - height - (1.5 if kind == "res" else 2.0))
        drops, x, bottom = [], 0.0, y - 2.3
        for group in chosen:
            x, low = draw_group(draw, drops, kind, style, group, x, y, height)
            bottom = min(bottom, low)

        # tracks, the wide ones nearest to the devices
        tracks, level = {}, bottom - 0.5
        for net in sorted({drop[2] for drop in drops}, key=lambda n: (n not in WIDE, n)):
            tracks[net] = level - track_width(net) / 2
            level -= track_width(net) + 0.6
        rows.append((drops, tracks))
        cursor = level - 1.0

    missing = sorted(n for n in units if placed.get(n, 0) < len(units[n]))
    if missing:
        fail("no place in the table for " + ", ".join(missing))

    # trunks for the ports and for every net of more than one row
    rows_of = {}
    for number, (_, tracks) in enumerate(rows):
        for net in tracks:
            rows_of.setdefault(net, []).append(number)
    for net in PORTS:
        if net not in rows_of:
            fail(f"port {net} reaches no device")
    trunked = PORTS + sorted(n for n in rows_of if len(rows_of[n]) > 1 and n not in PORTS)
    trunk_x, x = {}, -2.0
    for net in trunked:
        trunk_x[net] = x - trunk_width(net) / 2
        x -= trunk_width(net) + 0.8

    for drops, tracks in rows:
        for xdrop, ydrop, net, layer in drops:
            draw.box(layer, xdrop - 0.15, ydrop, xdrop + 0.15, tracks[net])
            draw.via("via2" if layer == "m2" else "via3", xdrop, tracks[net])
        for net, ytrack in tracks.items():
            xs = [drop[0] for drop in drops if drop[2] == net]
            left = trunk_x.get(net, min(xs))
            half = track_width(net) / 2
            draw.box("m3", left - 0.2, ytrack - half, max(xs) + 0.2, ytrack + half)
            if net in trunk_x:
                draw.via("via3", left, ytrack)
    ends = {}
    for net in trunked:
        ys = [rows[k][1][net] for k in rows_of[net]]
        ends[net] = max(ys) + (2.0 if net in PORTS else 0.0)
        half = trunk_width(net) / 2
        draw.box("m4", trunk_x[net] - half, min(ys), trunk_x[net] + half, ends[net])

    # The PCells' own labels and pin shapes would name nets in the extraction, so they go.
    draw.top.flatten(-1, True)
    for index in draw.layout.layer_indexes():
        shapes = draw.top.shapes(index)
        if draw.layout.get_info(index).datatype == 2:
            shapes.clear()
        for shape in [s for s in shapes.each() if s.is_text()]:
            shapes.erase(shape)

    # PORT LABELS
    for net in PORTS:
        x, y, half = trunk_x[net], ends[net] - 1.0, trunk_width(net) / 2
        draw.box("m4pin", x - half, y - 0.9, x + half, y + 0.9)
        for layer in ("m4pin", "m4text"):
            draw.top.shapes(draw.layers[layer]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    draw.layout.write(GDS)
    box = draw.top.dbbox()
    print(f"kr_amp.py: {len(units)} devices, {box.width():.1f} x {box.height():.1f} um, {GDS}")


main()
