import sys
from sheet import Sheet
import core_sizes

sizes = core_sizes.tail()
s = Sheet()
s.ports(["in_a", "in_b", "tail_feedback", "direct_p", "direct_n", "trim0", "trim1", "trim2", "en", "vdd", "vss"])

UNIT_W, UNIT_NG, L = sizes["unit_width"], sizes["unit_fingers"], sizes["unit_length"]
HALF_W, HALF_NG = sizes["half_unit_width"], sizes["half_unit_fingers"]
CASCODE_W, CASCODE_L, CASCODE_NG = sizes["half_cascode_width"], sizes["half_cascode_length"], sizes["half_cascode_fingers"]
GROUPS = [(16, "", "16"), (1, "1", "t0"), (2, "2", "t1"), (4, "4", "t2")]


def cell(first, x, y, mirror, cascode, node, gate, cascode_gate, drain, notes=(None, None)):
    """A mirror device and its cascode, one above the other."""
    s.mos("pmos", "M%d" % first, x, y, *mirror, node, gate, "vdd", "vdd", notes[0])
    s.mos("pmos", "M%d" % (first + 1), x, y + 200, *cascode, drain, cascode_gate, node, "vdd", notes[1])


def reference(first, x, side, gate, note):
    unit = (UNIT_W, L, UNIT_NG)
    cell(first, x, 0, unit, unit, "s%s_1" % side, gate, "vc" + side, gate,
         (note, "cascode, same unit: both source nodes match"))


# FEEDBACK MIRROR
reference(1, 0, "a", "in_a", "unit 64/0.2: Vsg 0.56 V at 100 uA at ss -40 C, gate area kept small for the 10 uA step")
notes = {"16": ("16 fixed units", None), "t0": ("trim0 unit", None), "t1": ("trim1, 2 units", None),
         "t2": ("trim2, 4 units", None)}
for index, (units, trim, tag) in enumerate(GROUPS):
    unit = (UNIT_W * units, L, UNIT_NG * units)
    cell(3 + 2 * index, 0, 400 * (index + 1), unit, unit, "sa_%s" % tag, "in_a", "vca" + trim, "tail_feedback",
         notes[tag])

# DIRECT MIRROR IN TWO MATCHED HALVES
# One reference unit sets the gate; each half repeats half of every unit into
# its own split source, so the pair sees (16 + trim) / 2 times in_b a side.
# The halves' cascodes are short and narrow because their output capacitance
# sits on the split sources and takes away from the lead.
reference(11, 1000, "b", "in_b", None)
for half, first, x in (("p", 13, 1000), ("n", 34, 1600)):
    for index, (units, trim, tag) in enumerate(GROUPS):
        mirror = (HALF_W * units, L, HALF_NG * units)
        cascode = (CASCODE_W * units, CASCODE_L, CASCODE_NG * units)
        note = ("half unit %g/%g: 16 of them carry half of the direct tail" % (HALF_W, L),
                "%g/%g cascode: low output capacitance, Vdsat under 0.2 V at 2 mA, ss" % (CASCODE_W, CASCODE_L)) \
            if half == "p" and tag == "16" else (None, None)
        cell(first + 2 * index, x, 400 * (index + 1), mirror, cascode, "s%s_%s" % (half, tag), "in_b",
             "vcb" + trim, "direct_%s" % half, note)

# off state
s.mos("pmos", "M21", 2400, 0, 2, 0.13, 1, "in_a", "en", "vdd", "vdd", "mirror gates to vdd when off")
s.mos("pmos", "M22", 2400, 200, 2, 0.13, 1, "in_b", "en", "vdd", "vdd")

# CASCODE BIAS, ONE GATE LINE A SIDE
# A fixed bias cannot hold both the units and the reference cascode in
# saturation over the 2.4 to 1 range of reference current that the split
# spans, so each side's gate follows its own reference current through a
# copy of it, and a quarter of the other side's, into a short diode. The
# reference cascode shares the gate line with its outputs, so the reference
# unit sits at the units' Vsd and the ratio holds.
COPY = (sizes["bias_copy_width"], L, sizes["bias_copy_fingers"])
SINK = (sizes["bias_sink_width"], sizes["bias_sink_length"], sizes["bias_sink_fingers"])
CROSS = (sizes["bias_cross_width"], sizes["bias_sink_length"], sizes["bias_cross_fingers"])
s.mos("pmos", "M45", 2400, 400, *COPY, "nka", "in_a", "vdd", "vdd", "copy of the feedback reference, a quarter unit")
s.mos("nmos", "M46", 2400, 600, *SINK, "nka", "nka", "vss", "vss")
s.mos("pmos", "M47", 2800, 400, *COPY, "nkb", "in_b", "vdd", "vdd", "copy of the direct reference")
s.mos("nmos", "M48", 2800, 600, *SINK, "nkb", "nkb", "vss", "vss")

bias = [("a", "feedback", "nka", "nkb", (23, 24, 25, 49, 50), 3200),
        ("b", "direct", "nkb", "nka", (42, 43, 44, 51, 52), 3600)]
for side, name, own, other, (diode, switch, park, own_sink, cross_sink), x in bias:
    gate = "vc" + side
    diode_size = [sizes["%s_bias_diode_%s" % (name, item)] for item in ("width", "length", "fingers")]
    first = side == "a"
    s.mos("pmos", "M%d" % diode, x, 400, *diode_size, gate, gate, "vx" + side, "vdd",
          "%s cascode gates: short diode, size in tail_source_sizes.tsv" % name)
    s.mos("pmos", "M%d" % switch, x, 200, 4, 0.13, 1, "vx" + side, "en_b", "vdd", "vdd",
          "bias current off" if first else None)
    s.mos("nmos", "M%d" % own_sink, x, 600, *SINK, gate, own, "vss", "vss", "own copy, one to one" if first else None)
    s.mos("nmos", "M%d" % cross_sink, x, 800, *CROSS, gate, other, "vss", "vss",
          "a quarter of the other side's copy" if first else None)
    s.mos("nmos", "M%d" % park, x, 1000, 1, 0.13, 1, gate, "en_b", "vss", "vss",
          "parked at vss when off, so the diode lifts it fast at turn-on" if first else None)

s.mos("pmos", "M32", 2400, 1200, 1, 0.13, 1, "en_b", "en", "vdd", "vdd", "enable inverter")
s.mos("nmos", "M33", 2400, 1400, 0.5, 0.13, 1, "en_b", "en", "vss", "vss")

# trim: a set bit passes its side's gate line, a clear bit holds the cascode gates at vdd
trims = [("a", [(26, 27), (28, 29), (30, 31)], 3200), ("b", [(53, 54), (55, 56), (57, 58)], 3600)]
for side, pairs, x in trims:
    for k, (passing, pull) in enumerate(pairs):
        net = "vc%s%d" % (side, 1 << k)
        y = 1400 + 400 * k
        first = side == "a" and k == 0
        s.mos("nmos", "M%d" % passing, x, y, 1, 0.13, 1, net, "trim%d" % k, "vc" + side, "vss",
              "pass gate, the gate line is below vdd minus Vt" if first else None)
        s.mos("pmos", "M%d" % pull, x, y + 200, 1, 0.13, 1, net, "trim%d" % k, "vdd", "vdd",
              "pull-up" if first else None)

s.write(sys.argv[1])
