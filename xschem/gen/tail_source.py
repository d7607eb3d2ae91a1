import sys
from sheet import Sheet
import core_sizes

sizes = core_sizes.tail()
s = Sheet()
s.ports(["in_a", "in_b", "tail_feedback", "direct_p", "direct_n", "trim0", "trim1", "trim2", "en", "vdd", "vss"])

UNIT_W, UNIT_NG, L = sizes["unit_width"], sizes["unit_fingers"], sizes["unit_length"]
HALF_W, HALF_NG = sizes["half_unit_width"], sizes["half_unit_fingers"]
CASCODE_W, CASCODE_L, CASCODE_NG = sizes["half_cascode_width"], sizes["half_cascode_length"], sizes["half_cascode_fingers"]
GROUPS = [(16, "vc", "16"), (1, "vc1", "t0"), (2, "vc2", "t1"), (4, "vc4", "t2")]


def cell(first, x, y, mirror, cascode, node, gate, cascode_gate, drain, notes=(None, None)):
    """A mirror device and its cascode, one above the other."""
    s.mos("pmos", "M%d" % first, x, y, *mirror, node, gate, "vdd", "vdd", notes[0])
    s.mos("pmos", "M%d" % (first + 1), x, y + 200, *cascode, drain, cascode_gate, node, "vdd", notes[1])


def reference(first, x, side, gate, note):
    unit = (UNIT_W, L, UNIT_NG)
    cell(first, x, 0, unit, unit, "s%s_1" % side, gate, "vc", gate,
         (note, "cascode, same unit: both source nodes match"))


# FEEDBACK MIRROR
reference(1, 0, "a", "in_a", "unit 64/0.2: Vsg 0.56 V at 100 uA at ss -40 C, gate area kept small for the 10 uA step")
notes = {"16": ("16 fixed units", None), "t0": ("trim0 unit", None), "t1": ("trim1, 2 units", None),
         "t2": ("trim2, 4 units", None)}
for index, (units, cascode_gate, tag) in enumerate(GROUPS):
    unit = (UNIT_W * units, L, UNIT_NG * units)
    cell(3 + 2 * index, 0, 400 * (index + 1), unit, unit, "sa_%s" % tag, "in_a", cascode_gate, "tail_feedback",
         notes[tag])

# DIRECT MIRROR IN TWO MATCHED HALVES
# One reference unit sets the gate; each half repeats half of every unit into
# its own split source, so the pair sees (16 + trim) / 2 times in_b a side.
# The halves' cascodes are short and narrow because their output capacitance
# sits on the split sources and takes away from the lead.
reference(11, 1000, "b", "in_b", None)
for half, first, x in (("p", 13, 1000), ("n", 34, 1600)):
    for index, (units, cascode_gate, tag) in enumerate(GROUPS):
        mirror = (HALF_W * units, L, HALF_NG * units)
        cascode = (CASCODE_W * units, CASCODE_L, CASCODE_NG * units)
        note = ("half unit %g/%g: 16 of them carry half of the direct tail" % (HALF_W, L),
                "%g/%g cascode: low output capacitance, Vdsat under 0.2 V at 2 mA, ss" % (CASCODE_W, CASCODE_L)) \
            if half == "p" and tag == "16" else (None, None)
        cell(first + 2 * index, x, 400 * (index + 1), mirror, cascode, "s%s_%s" % (half, tag), "in_b",
             cascode_gate, "direct_%s" % half, note)

# off state
s.mos("pmos", "M21", 2400, 0, 2, 0.13, 1, "in_a", "en", "vdd", "vdd", "mirror gates to vdd when off")
s.mos("pmos", "M22", 2400, 200, 2, 0.13, 1, "in_b", "en", "vdd", "vdd")

# cascode bias
s.mos("pmos", "M23", 2400, 400, 32, 1, 16, "vc", "vc", "vx", "vdd",
      "32/1 at about 130 uA: vc sits 0.68 V below vdd, 0.1 V Vsd for the mirror units")
s.res("R1", 2400, 650, 0.5, 6, "vc", "vss", "vss", "about 3 kOhm: with the diode, under 1 kOhm on the 6 pF of 48 cascode gates, so vc settles in a few ns")
s.mos("pmos", "M24", 2400, 900, 2, 0.13, 1, "vx", "en_b", "vdd", "vdd", "bias current off")
s.mos("nmos", "M25", 2400, 1100, 1, 0.13, 1, "vc", "en_b", "vss", "vss",
      "vc parked at vss when off, so M23 recharges it fast at turn-on")
s.mos("pmos", "M32", 2800, 400, 1, 0.13, 1, "en_b", "en", "vdd", "vdd", "enable inverter")
s.mos("nmos", "M33", 2800, 600, 0.5, 0.13, 1, "en_b", "en", "vss", "vss")

# trim: a set bit passes vc, a clear bit holds the cascode gates at vdd
for k, net in enumerate(["vc1", "vc2", "vc4"]):
    y = 1400 + 400 * k
    s.mos("nmos", "M%d" % (26 + 2 * k), 2400, y, 1, 0.13, 1, net, "trim%d" % k, "vc", "vss",
          "pass gate, vc is below vdd minus Vt" if k == 0 else None)
    s.mos("pmos", "M%d" % (27 + 2 * k), 2400, y + 200, 1, 0.13, 1, net, "trim%d" % k, "vdd", "vdd",
          "pull-up" if k == 0 else None)

s.write(sys.argv[1])
