import math
import os
import sys

import pya

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "xschem", "gen"))
import bank_sizes  # noqa: E402
import core_sizes  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "layout", "vco_core.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vco_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "pSD": (14, 0),
    "m2": (10, 0), "via1": (19, 0), "m3": (30, 0), "via2": (29, 0), "m4": (50, 0),
    "via3": (49, 0), "m5": (67, 0), "via4": (66, 0), "tm1": (126, 0), "topvia1": (125, 0),
    "nwell": (31, 0),
}
LEVELS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PIN = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "m5": (67, 2), "tm1": (126, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25), "tm1": (126, 25)}


def layer(name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_array(cell, name, x0, y0, x1, y1):
    """Fill a region already covered by both metals with a via array."""
    if name == "topvia1":
        size, pitch, margin = 0.42, 0.84, 0.42
    elif name == "cont":
        size, pitch, margin = 0.16, 0.36, 0.0
    else:
        size, pitch, margin = 0.19, 0.48, 0.05
    x0, x1 = min(x0, x1) + margin, max(x0, x1) - margin
    y0, y1 = min(y0, y1) + margin, max(y0, y1) - margin
    columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1 or x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError("no room for %s in %.3f %.3f %.3f %.3f" % (name, x0, y0, x1, y1))
    left = x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2
    bottom = y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x = round((left + column * pitch) * 200) / 200
            y = round((bottom + row * pitch) * 200) / 200
            rect(cell, name, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high, cell=None):
    """Metal on every level from low to high over one region, joined by vias."""
    cell = cell or top
    first, last = LEVELS.index(low), LEVELS.index(high)
    for level in range(first, last + 1):
        rect(cell, LEVELS[level], x0, y0, x1, y1)
    for level in range(first, last):
        via_array(cell, VIAS[level], x0, y0, x1, y1)


def label(level, text, x0, y0, x1, y1):
    top.shapes(layout.layer(*PIN[level])).insert(pya.DBox(x0, y0, x1, y1))
    top.shapes(layout.layer(*PIN[level])).insert(pya.DText(text, (x0 + x1) / 2, (y0 + y1) / 2))
    top.shapes(layout.layer(*TEXT[level])).insert(pya.DText(text, (x0 + x1) / 2, (y0 + y1) / 2))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError("no PCell %s" % name)
    return cell


def place(cell, x, y, code=pya.DTrans.R0, parent=None):
    transform = pya.DTrans(code, pya.DVector(x, y))
    (parent or top).insert(pya.DCellInstArray(cell.cell_index(), transform))
    return transform


def moved(box, transform):
    return transform * pya.DBox(*box)


# TRANSISTOR WITH ITS STRAPS
# Each device cell holds one PCell and its local wiring: a poly bar joining
# the gates above the active, sources on a Metal2 strap in the lower half and
# drains on one in the upper half. A single finger gets a Metal2 pad on each
# strip instead. Terminal boxes are returned in the cell's own coordinates.
DEVICES = {}


def device(kind, width, length, fingers, gate_reach=0.0, dummy=False):
    key = (kind, width, length, fingers, gate_reach, dummy)
    if key in DEVICES:
        return DEVICES[key]
    cell = layout.create_cell("%s_%g_%g_%d%s" % (kind, width, length, fingers, "_dummy" if dummy else ""))
    prim = pcell(kind, w="%gu" % width, l="%gu" % length, ng="%d" % fingers)
    cell.insert(pya.DCellInstArray(prim.cell_index(), pya.DTrans()))
    pitch = length + 0.38
    height = round(width / fingers * 1000) / 1000
    strips = [0.15 + index * pitch for index in range(fingers + 1)]
    gates = [0.34 + length / 2 + index * pitch for index in range(fingers)]

    rect(cell, "poly", min(0.34, gates[0] - 0.15), height + 0.10, max(gates[-1] + length / 2, gates[-1] + 0.15), height + 0.65)
    for x in gates:
        rect(cell, "cont", x - 0.08, height + 0.30, x + 0.08, height + 0.46)
        rect(cell, "via1", x - 0.095, height + 0.305, x + 0.095, height + 0.495)
    rect(cell, "m1", gates[0] - 0.16, height + 0.25, gates[-1] + 0.16, height + 0.55)
    gate = [gates[0] - 0.2, height + 0.25, gates[-1] + 0.2 + gate_reach, height + 0.75]

    if fingers == 1:
        bottom = min(0.0, height - 0.6)
        source = [strips[0] - 0.145, bottom, strips[0] + 0.145, height]
        drain = [strips[1] - 0.145, bottom, strips[1] + 0.145, height]
        for box in (source, drain):
            rect(cell, "m1", *box)
            rect(cell, "m2", *box)
            via_array(cell, "via1", *box)
    elif fingers == 2 and height < 1.6:
        # Fingers too short for two straps: each strip gets a pad, the source
        # pads reach below the active and meet on a bar there.
        bottom = -0.95
        for index, x in enumerate(strips):
            box = [x - 0.145, bottom if index % 2 == 0 else 0.0, x + 0.145, height]
            rect(cell, "m1", *box)
            rect(cell, "m2", *box)
            via_array(cell, "via1", *box)
        source = [strips[0] - 0.145, bottom, strips[-1] + 0.145, bottom + 0.4]
        drain = [strips[1] - 0.145, 0.0, strips[1] + 0.145, height]
        rect(cell, "m2", *source)
    else:
        split = 0.4 if height >= 3.0 else 0.15
        source = [strips[0] - 0.145, 0.0, strips[-1] + 0.145, height / 2 - split]
        drain = [strips[0] - 0.145, height / 2 + split, strips[-1] + 0.145, height - 0.35]
        # strip pads 0.21 um wide, via endcaps along the strip
        for index, x in enumerate(strips):
            span = source if index % 2 == 0 else drain
            rect(cell, "m1", x - 0.105, span[1], x + 0.105, span[3])
            y = span[1] + 0.05
            while y + 0.19 <= span[3] - 0.05 + 1e-6:
                rect(cell, "via1", x - 0.095, y, x + 0.095, y + 0.19)
                y += 0.48
        rect(cell, "m2", *source)
        rect(cell, "m2", *drain)
    if dummy:
        gate[0] = source[0] - 0.6
        rect(cell, "m2", source[0] - 0.6, min(source[1], drain[1]), source[0], gate[3])
        if fingers == 1:
            gate[2] = max(gate[2], drain[2])
            rect(cell, "m2", drain[0], drain[3], drain[2], gate[1])
    rect(cell, "m2", *gate)

    entry = {"cell": cell, "s": source, "d": drain, "g": gate, "width": fingers * pitch + 0.3, "height": height}
    DEVICES[key] = entry
    return entry


def put(entry, x, y, code=pya.DTrans.R0):
    transform = place(entry["cell"], x, y, code)
    return {name: moved(entry[name], transform) for name in ("s", "d", "g")}


def link(box, x, width, bus):
    """Metal3 from a Metal2 terminal at x up or down to a Metal4 bus given as (y0, y1)."""
    low, high = x - width / 2, x + width / 2
    rect(top, "m3", low, min(box.bottom, bus[0]), high, max(box.top, bus[1]))
    via_array(top, "via2", max(low, box.left), box.bottom, min(high, box.right), box.top)
    via_array(top, "via3", low, bus[0], high, bus[1])


def bus(y0, y1, x0, x1, level="m4"):
    rect(top, level, x0, y0, x1, y1)
    return (y0, y1)


def resistor(length, x, y, rightward, width=0.5):
    """An rppd lying along x: the near pin at x, the body running away from it."""
    cell = pcell("rppd", w="%gu" % width, l="%gu" % length, b="0")
    if rightward:
        transform = place(cell, x + 0.28, y + 0.25, pya.DTrans.R270)
    else:
        transform = place(cell, x - 0.28, y - 0.25, pya.DTrans.R90)
    near = moved([0.02, -0.43, 0.48, -0.13], transform)
    far = moved([0.02, length + 0.13, 0.48, length + 0.43], transform)
    return near, far


def pin_stack(pin, high, size=1.0):
    """Metal1 pad around a resistor pin, stacked up to the given level."""
    x, y = pin.center().x, pin.center().y
    box = [x - size / 2, y - size / 2, x + size / 2, y + size / 2]
    stack(*box, "m1", high)
    return pya.DBox(*box)


sizes = bank_sizes.read()
tail_sizes = core_sizes.tail()
direct_sizes = core_sizes.direct()

# ====================================================================
# TAIL SOURCE
# ====================================================================
UNIT = (tail_sizes["unit_width"], tail_sizes["unit_length"], tail_sizes["unit_fingers"])
HALF_MIRROR = (tail_sizes["half_unit_width"], tail_sizes["unit_length"], tail_sizes["half_unit_fingers"])
HALF_CASCODE = (tail_sizes["half_cascode_width"], tail_sizes["half_cascode_length"],
                tail_sizes["half_cascode_fingers"])
COLUMN = 10.4
MIRROR_Y, CASCODE_Y = 9.0, 31.5
LINE = {"vdd": 1.0, "gate": 3.0, "node": 5.0, "out": 7.0, "bias": 8.6}
HALF_LINE = {"vdd": 0.55, "gate": 1.65}  # from a direct half's outer edge

VDD_BUS = (0.0, 7.5)
R2 = {"in_a": (14.5, 15.5), "in_b": (16.1, 17.1), "sa_16": (17.7, 19.3), "sp_16": (19.8, 20.6),
      "sn_16": (21.1, 21.9), "sa_t2": (22.4, 23.6), "sp_t2": (24.1, 24.9), "sn_t2": (25.4, 26.2),
      "sa_t1": (26.7, 27.7), "sp_t1": (28.2, 29.0), "sn_t1": (29.5, 30.3)}
# Each side's cascode gate lines, then the direct buses between vcb4 and
# tail_feedback, each 1.8 um from its quiet neighbour, so that the two split
# sources carry the same bus capacitance.
CASCODE_LINES = ["vc%s%s" % (side, trim) for side in "ab" for trim in ("", "1", "2", "4")]
R4 = {name: (37.2 + 1.2 * index, 38.0 + 1.2 * index) for index, name in enumerate(CASCODE_LINES)}
R4.update({"direct_p": (48.2, 50.6), "direct_n": (51.2, 53.6), "tail_feedback": (55.4, 58.4)})
CONTROL_LINES = ["en", "en_b", "vxa", "vxb", "nka", "nkb", "trim0", "trim1", "trim2"]
R5 = {name: (59.2 + 1.2 * index, 60.0 + 1.2 * index) for index, name in enumerate(CONTROL_LINES)}
TAIL_LEFT = -25 * COLUMN
CONTROL_LEFT = 266.0

# Column order: mirror a (feedback) and b (direct) alternate, the trim units
# sit inside the row and the odd-count groups meet in the middle. Every direct
# column but the reference holds the p and the n half side by side, with the p
# half farther from the axis on both sides, so that the halves of each group
# share a centroid (the single trim0 column excepted).
half = ["16", "16", "t2", "16", "16", "t1", "16", "16", "t2", "16", "16", "1"]
order = half + ["t0"] + list(reversed(half[:-1]))
assert sorted(order) == sorted(["16"] * 16 + ["t2"] * 4 + ["t1"] * 2 + ["t0", "1"])
columns = ["dummy"] + [(group, side) for group in order for side in "ab"] + ["dummy"]
CASCODE_TRIM = {"1": "", "16": "", "t0": "1", "t1": "2", "t2": "4"}

unit = device("pmos", *UNIT)
dummy_unit = device("pmos", *UNIT, dummy=True)
half_mirror = device("pmos", *HALF_MIRROR)
half_cascode = device("pmos", *HALF_CASCODE)
half_gap = (COLUMN - 2 * half_mirror["width"]) / 2
node_offset = HALF_LINE["gate"] + 0.8
cascode_offset = node_offset - 0.6
bias_offset = cascode_offset + half_cascode["width"] - 0.6
if unit["width"] > COLUMN - 0.6 or half_gap < 0.25:
    raise ValueError("tail units of %.2f um and halves of %.2f um do not fit a %.1f um column"
                     % (unit["width"], half_mirror["width"], COLUMN))
# pSD.b between the two cascodes of a column
if 2 * (half_mirror["width"] - cascode_offset - half_cascode["width"]) + half_gap - 0.36 < 0.31:
    raise ValueError("a %.2f um half cascode does not fit beside its half mirror" % half_cascode["width"])


def direct_half(edge, sign, group, polarity):
    """A direct half: mirror and cascode with the cascode on the inner side. edge
    is the mirror's outer edge and sign points inwards."""
    code = pya.DTrans.R0 if sign > 0 else pya.DTrans.M90
    mirror = put(half_mirror, edge, MIRROR_Y, code)
    cascode = put(half_cascode, edge + sign * cascode_offset, CASCODE_Y, code)
    vdd = edge + sign * HALF_LINE["vdd"]
    link(mirror["s"], vdd, 0.5, VDD_BUS)
    stack(vdd - 0.4, 6.1, vdd + 0.4, 6.9, "m1", "m3")
    link(mirror["g"], edge + sign * HALF_LINE["gate"], 0.5, R2["in_b"])

    # node below and output above share one line, split at the cascode
    node = edge + sign * node_offset
    rect(top, "m3", node - 0.25, mirror["d"].bottom, node + 0.25, cascode["s"].top)
    via_array(top, "via2", node - 0.25, mirror["d"].bottom, node + 0.25, mirror["d"].top)
    via_array(top, "via2", node - 0.25, cascode["s"].bottom, node + 0.25, cascode["s"].top)
    if group in ("16", "t1", "t2"):
        bus_span = R2["s%s_%s" % (polarity, group)]
        via_array(top, "via3", node - 0.25, bus_span[0], node + 0.25, bus_span[1])

    # Both halves' outputs climb to the upper bus, so that each crosses the
    # other half's bus once and the two split sources carry equal lines.
    rect(top, "m3", node - 0.25, cascode["d"].bottom, node + 0.25, R4["direct_n"][1])
    via_array(top, "via2", node - 0.25, cascode["d"].bottom, node + 0.25, cascode["d"].top)
    output = R4["direct_" + polarity]
    via_array(top, "via3", node - 0.25, output[0], node + 0.25, output[1])
    link(cascode["g"], edge + sign * bias_offset, 0.5, R4["vcb" + CASCODE_TRIM[group]])


for index, entry in enumerate(columns):
    x = TAIL_LEFT + index * COLUMN
    if entry == "dummy":
        code = pya.DTrans.R0 if index == 0 else pya.DTrans.M90
        origin = x if index == 0 else x + unit["width"]
        mirror = put(dummy_unit, origin, MIRROR_Y, code)
        cascode = put(dummy_unit, origin, CASCODE_Y, code)
        line = x + (LINE["vdd"] if index == 0 else unit["width"] - LINE["vdd"])
        rect(top, "m3", line - 0.4, VDD_BUS[0], line + 0.4, cascode["s"].top)
        for box in (mirror["s"], cascode["s"]):
            via_array(top, "via2", line - 0.4, box.bottom, line + 0.4, box.top)
        via_array(top, "via3", line - 0.4, VDD_BUS[0], line + 0.4, VDD_BUS[1])
        continue
    group, side = entry
    if side == "b" and group != "1":
        left, right = ("p", "n") if x < 0 else ("n", "p")
        direct_half(x, 1, group, left)
        direct_half(x + 2 * half_mirror["width"] + half_gap, -1, group, right)
        continue
    mirror = put(unit, x, MIRROR_Y)
    cascode = put(unit, x, CASCODE_Y)
    link(mirror["s"], x + LINE["vdd"], 0.8, VDD_BUS)
    link(mirror["g"], x + LINE["gate"], 0.8, R2["in_" + side])
    node = x + LINE["node"]
    rect(top, "m3", node - 0.4, mirror["d"].bottom, node + 0.4, cascode["s"].top)
    via_array(top, "via2", node - 0.4, mirror["d"].bottom, node + 0.4, mirror["d"].top)
    via_array(top, "via2", node - 0.4, cascode["s"].bottom, node + 0.4, cascode["s"].top)
    if group in ("16", "t1", "t2"):
        via_array(top, "via3", node - 0.4, *R2["s%s_%s" % (side, group)][:1], node + 0.4, R2["s%s_%s" % (side, group)][1])
    if group == "1":
        link(cascode["d"], x + LINE["out"], 0.8, R2["in_" + side])
    else:
        link(cascode["d"], x + LINE["out"], 0.8, R4["tail_feedback"])
    link(cascode["g"], x + LINE["bias"], 0.8, R4["vc" + side + CASCODE_TRIM[group]])
    stack(x + LINE["vdd"] - 0.4, 6.1, x + LINE["vdd"] + 0.4, 6.9, "m1", "m3")

# CONTROL ROW
# Enable switches, each side's cascode bias and the trim switches: the PMOS in
# the tail's well, the NMOS beyond it, and every terminal on its own Metal3 line
# to a bus.
COPY = (tail_sizes["bias_copy_width"], tail_sizes["unit_length"], tail_sizes["bias_copy_fingers"])
SINK = (tail_sizes["bias_sink_width"], tail_sizes["bias_sink_length"], tail_sizes["bias_sink_fingers"])
CROSS = (tail_sizes["bias_cross_width"], tail_sizes["bias_sink_length"], tail_sizes["bias_cross_fingers"])
BIAS_DIODE = {side: tuple(tail_sizes["%s_bias_diode_%s" % (name, item)] for item in ("width", "length", "fingers"))
              for side, name in (("a", "feedback"), ("b", "direct"))}
TRIM_BITS = [(side, bit) for side in "ab" for bit in range(3)]
PMOS_ROW = [((2.0, 0.13, 1), "vdd", "in_a", "en"), ((2.0, 0.13, 1), "vdd", "in_b", "en"),
            ((1.0, 0.13, 1), "vdd", "en_b", "en"), (COPY, "vdd", "nka", "in_a"), (COPY, "vdd", "nkb", "in_b"),
            ((4.0, 0.13, 1), "vdd", "vxa", "en_b"), (BIAS_DIODE["a"], "vxa", "vca", "vca"),
            (BIAS_DIODE["b"], "vxb", "vcb", "vcb"), ((4.0, 0.13, 1), "vdd", "vxb", "en_b")]
PMOS_ROW += [((1.0, 0.13, 1), "vdd", "vc%s%d" % (side, 1 << bit), "trim%d" % bit) for side, bit in TRIM_BITS]
NMOS_ROW = [((0.5, 0.13, 1), "vss", "en_b", "en"), ((1.0, 0.13, 1), "vss", "vca", "en_b"),
            (CROSS, "vss", "vca", "nkb"), (SINK, "vss", "vca", "nka"), (SINK, "vss", "nka", "nka"),
            (SINK, "vss", "nkb", "nkb"), (SINK, "vss", "vcb", "nkb"), (CROSS, "vss", "vcb", "nka"),
            ((1.0, 0.13, 1), "vss", "vcb", "en_b")]
NMOS_ROW += [((1.0, 0.13, 1), "vc" + side, "vc%s%d" % (side, 1 << bit), "trim%d" % bit) for side, bit in TRIM_BITS]
VSS_BUS = (0.0, 5.0)
CONTROL_GAP = 1.2


def control_row(kind, row, x):
    """Places a row of control devices from x; returns each one's left edge,
    right edge of active and right edge of gate strap."""
    targets = dict(R2)
    targets.update(R4)
    targets.update(R5)
    targets["vdd"] = VDD_BUS
    targets["vss"] = VSS_BUS
    edges = []
    for size, source, drain, gate in row:
        # the gate line must clear the drain line of a long device
        entry = device(kind, *size, gate_reach=max(1.2, 0.9 + size[1] / 2))
        terminals = put(entry, x, MIRROR_Y)
        link(terminals["s"], terminals["s"].left + 0.145, 0.29, targets[source])
        link(terminals["d"], terminals["d"].right - 0.145, 0.29, targets[drain])
        link(terminals["g"], terminals["g"].right - 0.25, 0.4, targets[gate])
        edges.append((x, x + entry["width"], terminals["g"].right))
        x = terminals["g"].right + CONTROL_GAP
    return edges


pmos_edges = control_row("pmos", PMOS_ROW, CONTROL_LEFT)
well_end = round(max(edge[1] for edge in pmos_edges) + 0.31, 2)
rect(top, "nwell", TAIL_LEFT - 1.0, 5.5, well_end, CASCODE_Y + max(unit["height"], half_cascode["height"]) + 1.1)
bus(*VDD_BUS, -262.0, well_end + 0.3)

nmos_start = math.ceil(max(well_end + 2.8, pmos_edges[-1][2] + CONTROL_GAP) * 10) / 10
nmos_edges = control_row("nmos", NMOS_ROW, nmos_start)
CONTROL_RIGHT = math.ceil(nmos_edges[-1][2] + 2.5)
VSS_START = well_end + 1.3
bus(*VSS_BUS, VSS_START, CONTROL_RIGHT)

# Substrate tie stacks down to the vss bus, one in each gap of the NMOS row
TIE_STACKS = [round((near[2] - 0.05 + far[0] + 0.005) / 2, 2) for near, far in zip(nmos_edges, nmos_edges[1:])]

for name, span in R2.items():
    bus(*span, TAIL_LEFT, CONTROL_RIGHT if name in ("in_a", "in_b") else -TAIL_LEFT)
for name, span in R4.items():
    bus(*span, TAIL_LEFT, CONTROL_RIGHT if name.startswith("vc") else -TAIL_LEFT)
for name, span in R5.items():
    bus(*span, CONTROL_LEFT - 4.0, CONTROL_RIGHT)

# NWell ties of the tail rows, on the vdd bus and between the two rows
ntap_low = pcell("ntap1", w="%gu" % round(well_end - 0.7 - TAIL_LEFT, 2), l="1u")
place(ntap_low, TAIL_LEFT, 6.0)
ntap_mid = pcell("ntap1", w="%gu" % (-2 * TAIL_LEFT), l="1u")
place(ntap_mid, TAIL_LEFT, 29.4)
for line in (TAIL_LEFT - 1.6, -TAIL_LEFT + 1.6):
    stack(line - 0.5, 29.5, line + 0.5, 30.3, "m1", "m3")
    rect(top, "m1", min(line, TAIL_LEFT), 29.5, max(line, -TAIL_LEFT), 30.3)
    rect(top, "m3", line - 0.5, VDD_BUS[0], line + 0.5, 30.3)
    via_array(top, "via3", line - 0.5, VDD_BUS[0], line + 0.5, VDD_BUS[1])

# ====================================================================
# COARSE BANK
# ====================================================================
ROW_PITCH = 18.0
BANK_BOTTOM = 80.0
CAP_START = 19.0
CAP_PITCH = sizes["unit_cap_side"] + 1.9
VDD_LINE = (8.5, 9.5)
DIRECT_RISER = (10.6, 13.6)  # direct_n, and direct_p mirrored
TAIL_FEEDBACK_LINES = ((3.2, 6.4),)
side_cap = sizes["unit_cap_side"]
unit_cap = pcell("cmim", w="%gu" % side_cap, l="%gu" % side_cap)
row_y = {bit: BANK_BOTTOM + ROW_PITCH * (3 - bit) for bit in range(4)}
tank_rows = {"tank_p": [], "tank_n": []}

for bit in range(4):
    y0 = row_y[bit]
    units = sizes["units"][bit]
    fingers = int(sizes["switch_fingers_per_unit"]) * units
    switch = device("nmos", sizes["switch_width_per_unit"] * units, 0.13, fingers)
    half_width = switch["width"] / 2
    terminals = put(switch, -half_width, y0 + 1.4)
    line_width = {1: 0.8, 2: 1.0, 4: 2.0}.get(units, 3.0)
    line_x = half_width - 0.3 - line_width / 2
    link_bus = (y0 + 2.0, y0 + 5.0)

    # caps, plates and the plate links to the switch
    for sign, plate_terminal, tank in ((-1, "d", "tank_p"), (1, "s", "tank_n")):
        for index in range(units):
            inner = CAP_START + index * CAP_PITCH
            x_cap = sign * inner if sign > 0 else -(inner + side_cap)
            place(unit_cap, x_cap, y0 + 0.6)
        outer = CAP_START + (units - 1) * CAP_PITCH + side_cap + 0.6
        rect(top, "m5", sign * (CAP_START - 2.5), y0, sign * outer, y0 + side_cap + 1.2)
        rect(top, "tm1", sign * (CAP_START + 0.53), y0 + 1.13, sign * (outer - 1.13), y0 + side_cap + 0.07)
        tank_rows[tank].append(y0)
        x_line = sign * line_x
        box = terminals[plate_terminal]
        rect(top, "m3", x_line - line_width / 2, min(box.bottom, link_bus[0]), x_line + line_width / 2,
             max(box.top, link_bus[1]))
        via_array(top, "via2", x_line - line_width / 2, box.bottom, x_line + line_width / 2, box.top)
        via_array(top, "via3", x_line - line_width / 2, link_bus[0], x_line + line_width / 2, link_bus[1])
        rect(top, "m4", x_line - sign * line_width / 2, link_bus[0], sign * (CAP_START - 1.6), link_bus[1])
        via_array(top, "via4", sign * (CAP_START - 2.5), link_bus[0], sign * (CAP_START - 1.6), link_bus[1])

    # The plate current runs along the wide switches' straps, so Metal3 and
    # Metal4 follow each strap from its own end to short of the other's line.
    if units >= 4:
        inner_edge = line_x - line_width / 2
        for box, x0, x1, sign in ((terminals["d"], terminals["d"].left, inner_edge - 0.6, -1),
                                  (terminals["s"], -inner_edge + 0.6, terminals["s"].right, 1)):
            for name in ("m3", "m4"):
                rect(top, name, x0, box.bottom, x1, box.top)
            # vias only clear of the line's own arrays
            low, high = (-inner_edge + 0.3, x1) if sign < 0 else (x0, inner_edge - 0.3)
            via_array(top, "via2", low, box.bottom, high, box.top)
            via_array(top, "via3", low, box.bottom, high, box.top)

    # vss rail along the row's foot, under its tie strip; the plate dividers'
    # ground legs land on it, so it is drawn as a route and not left to the ties
    rect(top, "m1", -85.0, y0 - 0.75, 85.0, y0 + 0.15)

    # plate bias: inverter on the axis, a divider (bias leg and ground leg) on each plate
    gate_line = (-0.3, 0.3)
    pull_down = device("nmos", 2.0, 0.13, 1, gate_reach=2.7)
    pull_up = device("pmos", 4.0, 0.13, 1, gate_reach=2.6)
    down = put(pull_down, -3.0, y0 + 9.0)
    up = put(pull_up, 2.81, y0 + 9.0, pya.DTrans.M90)
    rect(top, "m3", gate_line[0], terminals["g"].bottom, gate_line[1], up["g"].top)
    for box in (terminals["g"], down["g"], up["g"]):
        via_array(top, "via2", gate_line[0], box.bottom, gate_line[1], box.top)
    label("m3", "bank%d" % bit, gate_line[0], y0 + 7.0, gate_line[1], y0 + 8.0)

    bias_reach = CAP_START + 3.7 + sizes["plate_res_length"] + 1.1
    bias_bus = bus(y0 + 12.0, y0 + 13.0, -bias_reach, bias_reach)
    link(down["d"], down["d"].center().x, 0.29, bias_bus)
    link(up["d"], up["d"].center().x, 0.29, bias_bus)
    rect(top, "m2", up["s"].left, y0 + 9.0, 4.95, y0 + 9.5)
    rect(top, "m2", 4.05, y0 + 9.0, 4.95, y0 + 10.9)

    well_tie = pcell("ntap1", w="1u", l="2u")
    place(well_tie, 4.0, y0 + 9.0)
    stack(4.05, y0 + 10.0, 4.95, y0 + 10.9, "m1", "m4")
    rect(top, "m4", 4.05, y0 + 10.0, VDD_LINE[1], y0 + 10.9)
    via_array(top, "via4", VDD_LINE[0], y0 + 10.0, VDD_LINE[1], y0 + 10.9)
    rect(top, "nwell", 1.69, y0 + 8.69, 5.3, y0 + 13.35)

    for sign, plate_side in ((-1, "a"), (1, "b")):
        near, far = resistor(sizes["plate_res_length"], sign * (CAP_START + 3.7), y0 + 10.0, sign > 0,
                             sizes["plate_res_width"])
        plate_pin = pin_stack(near, "m5")
        rect(top, "m5", plate_pin.left, y0 + side_cap + 0.6, plate_pin.right, plate_pin.top)
        bias_pin = pin_stack(far, "m3")
        rect(top, "m3", bias_pin.left, bias_pin.bottom, bias_pin.right, bias_bus[1])
        via_array(top, "via3", bias_pin.left, bias_bus[0], bias_pin.right, bias_bus[1])

        # ground leg: the same resistor one track up, from the plate pin to a
        # vss rail; Metal1 joins the two near pins clear of the bias body
        ground_near, ground_far = resistor(sizes["plate_ground_res_length"], sign * (CAP_START + 3.7),
                                           y0 + 14.0, sign > 0, sizes["plate_res_width"])
        ground_pin = pin_stack(ground_near, "m1")
        centre = plate_pin.center().x
        inner = (plate_pin.left, centre + 0.15) if sign > 0 else (centre - 0.15, plate_pin.right)
        rect(top, "m1", inner[0], plate_pin.bottom, inner[1], ground_pin.top)
        tie_pin = pin_stack(ground_far, "m1")
        if bit > 0:
            # up to the vss rail at the next row's foot
            rect(top, "m1", tie_pin.left, tie_pin.bottom, tie_pin.right, y0 + 17.8)
        else:
            # the top row has no rail above it: out past the bias pin and down to its own rail
            drop = (tie_pin.right + 0.5, tie_pin.right + 1.5) if sign > 0 else (tie_pin.left - 1.5, tie_pin.left - 0.5)
            rect(top, "m1", min(tie_pin.left, drop[0]), tie_pin.bottom, max(tie_pin.right, drop[1]), tie_pin.top)
            rect(top, "m1", drop[0], y0 - 0.6, drop[1], tie_pin.top)

# fixed centring cap: top plate on tank_p, bottom plate carried over to tank_n
fixed_side = sizes["fixed_cap_side"]
fixed_cap = pcell("cmim", w="%gu" % fixed_side, l="%gu" % fixed_side)
y0 = row_y[0]
fixed_inner = CAP_START + sizes["units"][0] * CAP_PITCH
place(fixed_cap, -(fixed_inner + fixed_side), y0 + 0.6)
rect(top, "tm1", -(fixed_inner + fixed_side - 0.53), y0 + 1.13, -(CAP_START + 0.53), y0 + fixed_side + 0.07)
rect(top, "m5", -(fixed_inner + fixed_side + 0.6), y0, -(fixed_inner + fixed_side - 1.4), y0 + 9.0)
stack(-(fixed_inner + fixed_side + 0.6), y0 + 5.6, -(fixed_inner + fixed_side - 1.4), y0 + 9.0, "m4", "m5")
rect(top, "m4", -(fixed_inner + fixed_side + 0.6), y0 + 5.6, CAP_START + 2.95, y0 + 9.0)
stack(CAP_START + 1.05, y0 + 7.55, CAP_START + 2.95, y0 + 9.2, "m5", "tm1")
via_array(top, "via4", CAP_START + 1.05, y0 + 7.6, CAP_START + 2.95, y0 + 9.0)
rect(top, "tm1", CAP_START + 1.05, y0 + side_cap + 0.07, CAP_START + 2.95, y0 + 9.2)

# ====================================================================
# CROSS-COUPLED PAIRS
# ====================================================================
# Feedback pair: W and L in um, fingers per device, rfpmos units per device.
# Its units split evenly about the axis, so their number must be even. The
# direct pair's sizes come from its table, one device each side of the axis.
PAIRS = {"feedback": (140.0, 0.26, 28, 2)}  # as drawn in gm_feedback.sch
DIRECT_UNIT_FINGERS = 10  # most fingers in one direct unit
SHARED = 0.94  # neighbouring units overlap so that they share one guard ring
WELL_GAP = 1.8  # NW.b1: the two pairs' wells are on different nets
RING = 0.3  # width of the PCell's gate ring
# Mn.e asks 0.24 um between the straps and the gate ring on Metal2; 0.6 um cuts
# the drain-to-gate coupling of a feedback unit from 4.6 to 3.6 fF.
CLEAR = 0.6
RF_UNITS = {}


def rf_unit(width, length, fingers):
    """An rfpmos turned so that its fingers run along y, with Metal2 straps on its
    terminals. Boxes are in the cell's own coordinates."""
    key = (width, length, fingers)
    if key in RF_UNITS:
        return RF_UNITS[key]
    cell = layout.create_cell("rfpmos_%g_%g_%d" % key)
    prim = pcell("rfpmos", w="%gu" % width, l="%gu" % length, ng="%d" % fingers,
                 Met2Cont="No", gat_ring="Yes", guard_ring="Yes")
    turn = pya.DTrans(pya.DTrans.M45)
    cell.insert(pya.DCellInstArray(prim.cell_index(), turn))

    # the PCell's own channel, strips, gate ring and guard ring, read back
    def boxes(name):
        return [turn * shape.dbbox() for shape in prim.each_shape(layer(name)) if not shape.is_text()]
    actives = sorted(boxes("activ"), key=lambda box: box.area())
    active, guard = actives[0], actives[-1]
    strips = sorted((box for box in boxes("m1") if box.inside(active)), key=lambda box: box.left)
    ring = min((box for box in boxes("m1") if active.inside(box)), key=lambda box: box.area())
    if len(strips) != fingers + 1:
        raise RuntimeError("rfpmos %s: %d strips for %d fingers" % (key, len(strips), fingers))

    # sources in the lower half, drains in the upper half
    middle = active.center().y
    source = [strips[0].left, ring.bottom + RING + CLEAR, strips[-1].right, middle - 0.3]
    drain = [strips[0].left, middle + 0.3, strips[-1].right, ring.top - RING - CLEAR]
    for index, strip in enumerate(strips):
        span = source if index % 2 == 0 else drain
        x = strip.center().x
        via_array(cell, "via1", x - 0.145, span[1] - 0.02, x + 0.145, span[3] + 0.02)
    rect(cell, "m2", *source)
    rect(cell, "m2", *drain)

    # gate ring on Metal2 as well, and a strap above it for the climbs
    gate = [ring.left, ring.top - RING, ring.right, ring.top + 1.2]
    rect(cell, "m2", *gate)
    rect(cell, "m2", ring.left, ring.bottom, ring.right, ring.bottom + RING)
    rect(cell, "m2", ring.left, ring.bottom, ring.left + RING, ring.top)
    rect(cell, "m2", ring.right - RING, ring.bottom, ring.right, ring.top)
    via_array(cell, "via1", ring.left, ring.bottom, ring.right, ring.bottom + RING)
    via_array(cell, "via1", ring.left, ring.top - RING, ring.right, ring.top)
    for x in (ring.left, ring.right - RING):
        via_array(cell, "via1", x, ring.bottom + RING + 0.25, x + RING, ring.top - RING - 0.25)

    outline = turn * prim.dbbox()
    entry = {"cell": cell, "s": source, "d": drain, "g": gate, "width": outline.width(),
             "strips": (strips[0].left, strips[-1].right), "gates": (ring.left, ring.right), "guard": guard}
    RF_UNITS[key] = entry
    return entry


def pair_unit(name):
    width, length, fingers, units = PAIRS[name]
    if units % 2 or fingers % units:
        raise ValueError("%s pair: %d fingers do not split into %d units, half on each side" % (name, fingers, units))
    return rf_unit(width / units, length, fingers // units), units


def direct_unit():
    width, length, fingers = (direct_sizes[name] for name in ("pair_width", "pair_length", "pair_fingers"))
    units = min(count for count in range(1, fingers + 1)
                if fingers % count == 0 and fingers // count <= DIRECT_UNIT_FINGERS)
    if abs(width / units * 200 - round(width / units * 200)) > 1e-6:
        raise ValueError("direct pair: %g um in %d units is off the 5 nm grid" % (width, units))
    return rf_unit(width / units, length, fingers // units), units


def spread(span, widths, gap=0.4):
    """Lines of the given width ratios across a span, gap apart."""
    scale = (span[1] - span[0] - gap * (len(widths) - 1)) / sum(widths)
    lines, x = [], span[0]
    for width in widths:
        # even hundredths, so that a line drawn about its centre stays on the 5 nm grid
        width = math.floor(width * scale * 50) / 50
        lines.append((x, x + width))
        x += width + gap
    return lines


def put_unit(entry, inner, sign):
    """A unit with its inner edge at inner from the axis, mirrored on the left.
    Returns its terminals and a map from a local span to the global line (centre, width)."""
    terminals = put(entry, sign * inner, PAIR_Y, pya.DTrans.R0 if sign > 0 else pya.DTrans.M90)

    def line(span):
        return sign * (inner + (span[0] + span[1]) / 2), span[1] - span[0]
    return terminals, line


def tie_strip(low, high, entry):
    """Metal1 to Metal4 along the bottom of a row of guard rings; returns its top."""
    guard = entry["guard"]
    bottom, top = PAIR_Y + guard.bottom - 0.21, PAIR_Y + guard.bottom + 0.32
    stack(low + guard.left, bottom, high - guard.left, top, "m1", "m4")
    return top


ROLES = {"A": ("tank_p", "tank_n", "src_p"), "B": ("tank_n", "tank_p", "src_n")}  # drain, gate, feedback source


def side_roles(units):
    return ["B" if index % 2 == 0 else "A" for index in range(units)]


direct, direct_units = direct_unit()
feedback, feedback_units = pair_unit("feedback")

# DEGENERATION CAPACITORS
# The two MIMs sit on the axis between the direct devices' wells, one above the
# other. The upper one's top plate and the lower one's bottom plate join the
# left rail (direct_p), the other two plates the right rail (direct_n), so that
# each split source sees one top and one bottom plate over the same path.
cap_side = direct_sizes["degeneration_cap_side"]
PLATE = cap_side + 1.2  # Metal5 plate, 0.6 um beyond the MIM
CAP_GAP = 1.0
RAIL_CLEAR, RAIL_WIDTH = 1.0, 2.0  # 1 um off the plates keeps TM1.b to the other net's top plate
rail_inner = PLATE / 2 + RAIL_CLEAR
rail_outer = rail_inner + RAIL_WIDTH
column_height = 2 * PLATE + CAP_GAP

# The column runs from under the source buses down to the tail_feedback bus.
# Where it needs more room, the pairs and everything above them are lifted.
TAIL_FEEDBACK_BUS = (149.0, 152.0)
SOURCE_FOOT = 166.6  # foot of the src_p bus before the lift
room = SOURCE_FOOT - 0.7 - (TAIL_FEEDBACK_BUS[1] + 0.8)
lift = max(0.0, math.ceil(round((column_height - room) * 10, 6)) / 10)
PAIR_Y = 157.5 + lift  # foot of the pairs' wells

direct_edge = rail_outer + direct_units * (direct["width"] - SHARED) + SHARED
feedback_start = direct_edge + WELL_GAP
feedback_edge = feedback_start + feedback_units * (feedback["width"] - SHARED) + SHARED
reach = math.ceil(feedback_edge)

# The tank buses are on TopMetal1, well above the pairs, and each drain and
# gate line climbs straight to its own bus, so that a line of one tank net
# crosses the other's bus only on Metal3.
ABOVE = {"src_p": (SOURCE_FOOT, 171.0), "src_n": (171.6, 176.0), "tank_p": (177.2, 179.4), "tank_n": (184.2, 186.4)}
ABOVE = {net: (low + lift, high + lift) for net, (low, high) in ABOVE.items()}
PORT_X = {"tank_p": -(reach + 4.0), "src_p": -(reach + 10.0), "tail_feedback": -(reach + 16.0)}
# The source buses carry the secondary's current, so each is 4.4 um of Metal5;
# Metal4 would couple more to the tank climbs passing under it.
rect(top, "m5", PORT_X["src_p"] - 3.0, ABOVE["src_p"][0], reach, ABOVE["src_p"][1])
rect(top, "m5", -reach, ABOVE["src_n"][0], -PORT_X["src_p"] + 3.0, ABOVE["src_n"][1])
rect(top, "tm1", PORT_X["tank_p"] - 3.0, ABOVE["tank_p"][0], reach + 2.0, ABOVE["tank_p"][1])
rect(top, "tm1", -(reach + 2.0), ABOVE["tank_n"][0], -PORT_X["tank_p"] + 3.0, ABOVE["tank_n"][1])


def climb(box, x, width, net):
    """Metal3 from a terminal to a tank bus, then straight up to TopMetal1."""
    if width < 1.26:
        raise ValueError("a %.2f um climb is too narrow for TopVia1 and its enclosure; use fewer units" % width)
    low, high = x - width / 2, x + width / 2
    span = ABOVE[net]
    rect(top, "m3", low, box.bottom, high, span[1])
    via_array(top, "via2", max(low, box.left), box.bottom, min(high, box.right), box.top)
    stack(low, span[0], high, span[1], "m3", "tm1")


def collect(box, x, width, net):
    """Metal3 from a terminal to the Metal4 collector under a tank bus."""
    low, high = x - width / 2, x + width / 2
    span = COLLECTOR[net]
    rect(top, "m3", low, box.bottom, high, span[1])
    via_array(top, "via2", max(low, box.left), box.bottom, min(high, box.right), box.top)
    via_array(top, "via3", low, span[0], high, span[1])


COLLECTOR = {net: ABOVE[net] for net in ("tank_p", "tank_n")}

column_top = ABOVE["src_p"][0] - 0.7
upper = column_top - PLATE
lower = upper - CAP_GAP - PLATE
degeneration_cap = pcell("cmim", w="%gu" % cap_side, l="%gu" % cap_side)
for foot, side in ((upper, -1), (lower, 1)):
    place(degeneration_cap, -cap_side / 2, foot + 0.6)
    # top plate to its own rail on TopMetal1, bottom plate to the other one on Metal5
    rect(top, "tm1", side * rail_inner, foot + 1.13, 0.0, foot + PLATE - 1.13)
    rect(top, "m5", -side * PLATE / 2, foot, -side * rail_inner, foot + PLATE)
for side in (-1, 1):
    stack(side * rail_inner, lower, side * rail_outer, column_top, "m5", "tm1")

# direct pair: device A (drain tank_p, source direct_p) left of the axis and B
# right of it, each in its own well on its own source. A source bar on Metal3
# to TopMetal1 joins the source straps, the well tie and the tail riser to the
# rail; the drain and gate lines climb to collectors under the tank buses, a
# micron apart, since their coupling loads the tank twice.
drain_line, gate_line = spread((direct["strips"][0], direct["gates"][1]), (1.8, 1.2), gap=1.0)
guard = direct["guard"]
for sign, role, source_net in ((-1, "A", "direct_p"), (1, "B", "direct_n")):
    drain_net, gate_net = ROLES[role][:2]
    units = []
    for index in range(direct_units):
        terminals, line = put_unit(direct, rail_outer + index * (direct["width"] - SHARED), sign)
        collect(terminals["d"], *line(drain_line), drain_net)
        collect(terminals["g"], *line(gate_line), gate_net)
        box = terminals["s"]
        via_array(top, "via2", box.left, box.bottom, box.right, box.top)
        units.append(terminals)
    # neighbouring units' gate straps meet over their shared guard ring
    for near, far in zip(units, units[1:]):
        low, high = sorted((near["g"], far["g"]), key=lambda box: box.left)
        rect(top, "m2", low.right, low.bottom, high.left, low.top)
    # The bar starts above the tie strip and beside the rail, so that no two
    # via arrays overlap; Metal3 and Metal4 bridge the gap to the strip.
    outer_strip = max(abs(terminals["s"].left), abs(terminals["s"].right))
    tie_top = tie_strip(*sorted((sign * rail_outer, sign * direct_edge)), direct)
    bar = (tie_top + 0.3, units[0]["s"].top)
    low, high = sorted((sign * rail_outer, sign * outer_strip))
    stack(low, bar[0], high, bar[1], "m3", "tm1")
    for name in ("m3", "m4"):
        rect(top, name, low, tie_top - 0.2, high, bar[0])
    # A wide degeneration cap pushes the rails out, and the riser with them.
    riser_start = max(DIRECT_RISER[0], rail_outer)
    riser_end = riser_start + DIRECT_RISER[1] - DIRECT_RISER[0]
    if riser_end > min(outer_strip, CAP_START - 1.0):
        raise ValueError("the direct tail riser misses the source bar")
    riser = sorted((sign * riser_start, sign * riser_end))
    rect(top, "m5", riser[0], R4[source_net][0], riser[1], bar[1])
    via_array(top, "via4", riser[0], R4[source_net][0], riser[1], R4[source_net][1])
for net, span in COLLECTOR.items():
    stack(-direct_edge, span[0], direct_edge, span[1], "m4", "tm1")

# feedback pair on both sides of it, B A outwards, wells on tail_feedback; the
# source line runs between the gate and drain lines to keep the tank nets apart
gate_line, source_line, drain_line = spread((feedback["gates"][0], feedback["strips"][1]), (2.2, 1.6, 2.6), gap=0.6)
for sign in (-1, 1):
    for index, role in enumerate(side_roles(feedback_units)):
        terminals, line = put_unit(feedback, feedback_start + index * (feedback["width"] - SHARED), sign)
        drain_net, gate_net, source_net = ROLES[role]
        source_x, source_width = line(source_line)
        link(terminals["s"], source_x, source_width, ABOVE[source_net])
        stack(source_x - source_width / 2, ABOVE[source_net][0], source_x + source_width / 2, ABOVE[source_net][1],
              "m4", "m5")
        climb(terminals["g"], *line(gate_line), gate_net)
        climb(terminals["d"], *line(drain_line), drain_net)
    low, high = sorted((sign * feedback_start, sign * feedback_edge))
    feedback_tie = tie_strip(low, high, feedback)
    rect(top, "m4", low + 0.6, TAIL_FEEDBACK_BUS[0], high - 0.6, feedback_tie)
rect(top, "m4", -(feedback_edge - 0.6), TAIL_FEEDBACK_BUS[0], feedback_edge - 0.6, TAIL_FEEDBACK_BUS[1])

# tail_feedback riser on Metal5 beside the axis, ending below the capacitor column
for low, high in TAIL_FEEDBACK_LINES:
    rect(top, "m5", low, R4["tail_feedback"][0], high, TAIL_FEEDBACK_BUS[1])
    via_array(top, "via4", low, R4["tail_feedback"][0], high, R4["tail_feedback"][1])
    via_array(top, "via4", low, TAIL_FEEDBACK_BUS[0], high, TAIL_FEEDBACK_BUS[1])
rect(top, "m5", VDD_LINE[0], VDD_BUS[0], VDD_LINE[1], row_y[0] + 10.9)
via_array(top, "via4", VDD_LINE[0], VDD_BUS[0], VDD_LINE[1], VDD_BUS[1])

# ====================================================================
# TANK TRUNKS AND PORTS
# ====================================================================
# The trunks leave the bank, step out past the pairs below them and rise to
# the edge outside the far end of the other net's bus.
EDGE = 192.0 + lift
TRUNK = (CAP_START + side_cap / 2 - 1.2, CAP_START + side_cap / 2 + 1.2)
JOG = (146.0, 150.0)
for sign, tank in ((-1, "tank_p"), (1, "tank_n")):
    low, high = sorted((sign * TRUNK[0], sign * TRUNK[1]))
    port = sorted((sign * -PORT_X["tank_p"], sign * (-PORT_X["tank_p"] + 3.0)))
    rect(top, "tm1", low, row_y[3] + 1.13, high, JOG[1])
    rect(top, "tm1", min(low, port[0]), JOG[0], max(high, port[1]), JOG[1])
    rect(top, "tm1", port[0], JOG[0], port[1], EDGE)
    label("tm1", tank, port[0], EDGE - 2.0, port[1], EDGE)
for sign, source in ((-1, "src_p"), (1, "src_n")):
    low, high = sorted((sign * -PORT_X["src_p"], sign * (-PORT_X["src_p"] + 3.0)))
    stack(low, ABOVE[source][0], high, ABOVE[source][1], "m5", "tm1")
    rect(top, "tm1", low, ABOVE[source][0], high, EDGE)
    label("tm1", source, low, EDGE - 2.0, high, EDGE)
feedback_port = (PORT_X["tail_feedback"] - 3.0, PORT_X["tail_feedback"])
rect(top, "m4", feedback_port[0], TAIL_FEEDBACK_BUS[0], -(feedback_edge - 0.6), TAIL_FEEDBACK_BUS[1])
stack(*feedback_port[:1], TAIL_FEEDBACK_BUS[0], feedback_port[1], TAIL_FEEDBACK_BUS[1], "m4", "tm1")
rect(top, "tm1", feedback_port[0], TAIL_FEEDBACK_BUS[0], feedback_port[1], EDGE)
label("tm1", "tail_feedback", feedback_port[0], EDGE - 2.0, feedback_port[1], EDGE)

label("m4", "i_feedback", TAIL_LEFT, R2["in_a"][0], TAIL_LEFT + 2.0, R2["in_a"][1])
label("m4", "i_direct", TAIL_LEFT, R2["in_b"][0], TAIL_LEFT + 2.0, R2["in_b"][1])
for name in ("trim0", "trim1", "trim2", "en"):
    label("m4", name, CONTROL_RIGHT - 2.0, R5[name][0], CONTROL_RIGHT, R5[name][1])
label("m4", "vdd", TAIL_LEFT, VDD_BUS[0], TAIL_LEFT + 4.0, VDD_BUS[1])
label("m4", "vss", CONTROL_RIGHT - 4.0, VSS_BUS[0], CONTROL_RIGHT, VSS_BUS[1])

# ====================================================================
# SUBSTRATE TIES
# ====================================================================
# Every N+ active outside a well must lie within 20 um of one of these (LU.b).
control_tie = pcell("ptap1", w="%gu" % round(CONTROL_RIGHT - VSS_START - 1.0, 2), l="1u")
place(control_tie, VSS_START + 0.5, 6.0)
stack(VSS_START + 0.6, 6.1, CONTROL_RIGHT - 0.6, 6.9, "m1", "m2")
for x in TIE_STACKS:
    stack(x - 0.3, 4.0, x + 0.3, 6.9, "m2", "m4")

bank_tie = pcell("ptap1", w="170u", l="1u")
for bit in range(4):
    place(bank_tie, -85.0, row_y[bit] - 0.8)
place(bank_tie, -85.0, BANK_BOTTOM - 9.0)

local_tie = pcell("ptap1", w="1u", l="2u")
for bit in range(4):
    place(local_tie, -5.0, row_y[bit] + 9.0)
    rect(top, "m1", -4.1, row_y[bit] + 9.0, -2.8, row_y[bit] + 11.0)

# The bank's ties and pull-downs reach the vss port through this line, since
# LVS will not count the substrate as a connection.
VSS_LINE = (-9.5, -8.5)
VSS_RETURN = bus(-6.0, -1.0, VSS_LINE[0], CONTROL_RIGHT)
rect(top, "m4", VSS_START, VSS_RETURN[0], CONTROL_RIGHT, VSS_BUS[1])
rect(top, "m5", VSS_LINE[0], VSS_RETURN[0], VSS_LINE[1], row_y[0] + 10.9)
via_array(top, "via4", VSS_LINE[0], VSS_RETURN[0], VSS_LINE[1], VSS_RETURN[1])
for bit in range(4):
    y0 = row_y[bit]
    stack(-4.9, y0 + 9.4, -4.1, y0 + 10.9, "m1", "m5")
    rect(top, "m5", VSS_LINE[0], y0 + 9.4, -4.1, y0 + 10.9)
    stack(VSS_LINE[0], y0 - 0.7, VSS_LINE[1], y0 + 0.1, "m1", "m5")

layout.write(OUTPUT)
