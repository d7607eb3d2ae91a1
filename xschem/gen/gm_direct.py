import sys
from sheet import Sheet
import core_sizes

sizes = core_sizes.direct()
width, length, fingers = sizes["pair_width"], sizes["pair_length"], sizes["pair_fingers"]
side = sizes["degeneration_cap_side"]

s = Sheet()
s.ports(["tank_p", "tank_n", "direct_p", "direct_n"], x=-200)
s.title(-200, -260, "DIRECT PAIR")
s.mos("rfpmos", "M1", 0, -100, width, length, fingers, "tank_p", "tank_n", "direct_p", "direct_p",
      "RF device, fast (omega tau about 0.15 at 4.9 GHz); its own well on its own source")
s.mos("rfpmos", "M2", 0, 100, width, length, fingers, "tank_n", "tank_p", "direct_n", "direct_n")

# Capacitive degeneration: the sources are split, so each device's current
# leads by arctan(gm / (omega Cs)) and the lead grows with the current the
# V-to-I steers in. Two caps in antiparallel give each source the same
# bottom-plate load.
s.title(600, -260, "DEGENERATION")
s.cap("C1", 600, -100, side, "direct_p", "direct_n",
      "two equal MIMs in antiparallel between the split sources; size in gm_direct_sizes.tsv")
s.cap("C2", 600, 100, side, "direct_n", "direct_p")

s.write(sys.argv[1])
