import sys
from sheet import Sheet

s = Sheet()
s.ports(["vtune", "vref", "in_a", "in_b", "ibias", "en", "vdd", "vss"])

# bias input and enable
s.mos("nmos", "M1", 0, 0, 5, 1, 1, "ibias", "ibias", "vss", "vss",
      "5/1 diode for 50 uA, shared gate line")
s.mos("nmos", "M2", 0, 200, 1, 0.13, 1, "ibias", "en_b", "vss", "vss",
      "grounds the gate line when off")
s.mos("pmos", "M3", 0, 400, 1, 0.13, 1, "en_b", "en", "vdd", "vdd", "enable inverter")
s.mos("nmos", "M4", 0, 600, 0.5, 0.13, 1, "en_b", "en", "vss", "vss")

# 50 uA turned up through a pmos mirror, 20 uA out
s.mos("nmos", "M5", 700, 200, 5, 1, 1, "pb", "ibias", "vss", "vss", "same 5/1 as the diode: 50 uA")
s.mos("pmos", "M6", 700, 0, 40, 1, 10, "pb", "pb", "vdd", "vdd",
      "wide, so pb sits near the diode voltage at 1.08 V")
s.mos("pmos", "M7", 700, 400, 1, 0.13, 1, "pb", "en", "vdd", "vdd", "off: pmos gates to vdd")
s.mos("pmos", "M8", 700, 600, 16, 1, 4, "top", "pb", "vdd", "vdd", "4 of 10 fingers: 20 uA")

# weak-inversion reference; M9 copies the pair's source voltage onto M10's drain
s.mos("nmos", "M9", 1400, 0, 20, 0.5, 2, "top", "vref", "rt", "vss",
      "replica of M21 at its current density")
s.mos("nmos", "M10", 1400, 200, 80, 1, 8, "rt", "wb", "ns", "vss",
      "8 units of 10/1, 2.5 uA each, weak inversion; L of 1 um, so the sink gate line charges within the start-up time")
s.mos("nmos", "M11", 1400, 400, 4, 2, 1, "vdd", "top", "wb", "vss",
      "long follower: lifts top so M9 stays saturated at ff 85 C")
s.mos("nmos", "M12", 1400, 600, 4, 1, 1, "wb", "ibias", "vss", "vss", "about 40 uA follower bias: slews the sink gate line quickly")
s.mos("nmos", "M13", 1400, 800, 1, 0.13, 1, "wb", "en_b", "vss", "vss")
s.mos("nmos", "M14", 1400, 1000, 40, 0.13, 4, "ns", "en", "vss", "vss",
      "cuts sink leakage when off, 4 mV drop shared by every unit")

# floors, 10 uA each, cascoded so the units see the reference's drain voltage
s.mos("nmos", "M15", 2100, 0, 10, 0.5, 1, "in_a", "vref", "fa", "vss", "floor cascode, same density as M21")
s.mos("nmos", "M16", 2100, 200, 40, 1, 4, "fa", "wb", "ns", "vss", "4 units: 10 uA")
s.mos("nmos", "M17", 2100, 400, 10, 0.5, 1, "in_b", "vref", "fb", "vss")
s.mos("nmos", "M18", 2100, 600, 40, 1, 4, "fb", "wb", "ns", "vss")

# tail sink and pair
s.mos("nmos", "M19", 2800, 600, 720, 1, 72, "tail", "wb", "ns", "vss",
      "72 units: 180 uA, gm/Id near 30 so Vdsat under 80 mV at ss -40 C")
s.mos("nmos", "M20", 2800, 0, 200, 0.5, 20, "in_a", "vtune", "sa", "vss",
      "matched to M21; with R1 and R2 the split is near linear over +-0.25 V and flattens at the ends")
s.res("R1", 2800, 250, 1, 3, "sa", "tail", "vss", "about 0.8 kOhm a side: full steering at about 0.25 V")
s.mos("nmos", "M21", 3500, 0, 200, 0.5, 20, "in_b", "vref", "sb", "vss",
      "wide, so the tail stays above 0.1 V at vtune 0.4 V")
s.res("R2", 3500, 250, 1, 3, "sb", "tail", "vss")

s.write(sys.argv[1])
