import sys
from sheet import Sheet

s = Sheet()
s.ports(["in_a", "in_b", "tail_feedback", "tail_direct", "trim0", "trim1", "trim2", "en", "vdd", "vss"])

UNIT_W, UNIT_NG, L = 64, 16, 0.2


def mirror(x, side, gate, out, note):
    n = 1 if side == "a" else 11
    def name(k):
        return "M%d" % (n + k)
    sa = "s%s" % side
    notes = {
        0: note,
        1: "cascode, same unit: both source nodes match",
        2: "16 fixed units",
        4: "trim0 unit",
        6: "trim1, 2 units",
        8: "trim2, 4 units",
    } if side == "a" else {}
    groups = [(1, gate, "vc", "1"), (16, out, "vc", "16"), (1, out, "vc1", "t0"),
              (2, out, "vc2", "t1"), (4, out, "vc4", "t2")]
    for i, (units, drain, cgate, tag) in enumerate(groups):
        y = 400 * i
        node = "%s_%s" % (sa, tag)
        s.mos("pmos", name(2 * i), x, y, UNIT_W * units, L, UNIT_NG * units, node, gate, "vdd", "vdd",
              notes.get(2 * i))
        s.mos("pmos", name(2 * i + 1), x, y + 200, UNIT_W * units, L, UNIT_NG * units, drain, cgate, node, "vdd",
              notes.get(2 * i + 1))


mirror(0, "a", "in_a", "tail_feedback",
       "unit 64/0.2: Vsg 0.56 V at 100 uA at ss -40 C, gate area kept small for the 10 uA step")
mirror(1000, "b", "in_b", "tail_direct", None)

# off state
s.mos("pmos", "M21", 2000, 0, 2, 0.13, 1, "in_a", "en", "vdd", "vdd", "mirror gates to vdd when off")
s.mos("pmos", "M22", 2000, 200, 2, 0.13, 1, "in_b", "en", "vdd", "vdd")

# cascode bias
s.mos("pmos", "M23", 2000, 400, 32, 1, 16, "vc", "vc", "vx", "vdd",
      "32/1 at about 130 uA: vc sits 0.68 V below vdd, 0.1 V Vsd for the mirror units")
s.res("R1", 2000, 650, 0.5, 6, "vc", "vss", "vss", "about 3 kOhm: with the diode, under 1 kOhm on the 6 pF of 48 cascode gates, so vc settles in a few ns")
s.mos("pmos", "M24", 2000, 900, 2, 0.13, 1, "vx", "en_b", "vdd", "vdd", "bias current off")
s.mos("nmos", "M25", 2000, 1100, 1, 0.13, 1, "vc", "en_b", "vss", "vss",
      "vc parked at vss when off, so M23 recharges it fast at turn-on")
s.mos("pmos", "M32", 2400, 400, 1, 0.13, 1, "en_b", "en", "vdd", "vdd", "enable inverter")
s.mos("nmos", "M33", 2400, 600, 0.5, 0.13, 1, "en_b", "en", "vss", "vss")

# trim: a set bit passes vc, a clear bit holds the cascode gates at vdd
for k, net in enumerate(["vc1", "vc2", "vc4"]):
    y = 1400 + 400 * k
    s.mos("nmos", "M%d" % (26 + 2 * k), 2000, y, 1, 0.13, 1, net, "trim%d" % k, "vc", "vss",
          "pass gate, vc is below vdd minus Vt" if k == 0 else None)
    s.mos("pmos", "M%d" % (27 + 2 * k), 2000, y + 200, 1, 0.13, 1, net, "trim%d" % k, "vdd", "vdd",
          "pull-up" if k == 0 else None)

s.write(sys.argv[1])
