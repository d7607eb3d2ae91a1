import sys
from sheet import Sheet
import bank_sizes

sizes = bank_sizes.read()
s = Sheet()
s.ports(["tank_p", "tank_n", "bank0", "bank1", "bank2", "bank3", "vdd", "vss"])

s.cap("CFIX", -400, 200, sizes["fixed_cap_side"], "tank_p", "tank_n",
      "fixed centring cap across the tank: puts code 8 at 4.9 GHz at tt")

width = sizes["switch_width_per_unit"]
fingers = int(sizes["switch_fingers_per_unit"])
for bit, units in enumerate(sizes["units"]):
    left = bit * 1400
    s.text(left, -120, "BIT %d" % bit)
    for unit in range(units):
        row = unit * 120
        note = "unit: about 43 fF step once the off-state share is taken" if bit == 0 and unit == 0 else None
        s.cap("CP%d_%d" % (bit, unit), left, row, sizes["unit_cap_side"], "tank_p", "plate_a%d" % bit, note)
        s.cap("CN%d_%d" % (bit, unit), left + 400, row, sizes["unit_cap_side"], "tank_n", "plate_b%d" % bit)

    base = units * 120 + 200
    s.mos("nmos", "MS%d" % bit, left, base, width * units, 0.13, fingers * units,
          "plate_a%d" % bit, "bank%d" % bit, "plate_b%d" % bit, "vss",
          "32 um a unit: Q above 45 on, off share under 200 fF" if bit == 0 else None)
    s.mos("pmos", "MP%d" % bit, left, base + 200, 4, 0.13, 1, "bias%d" % bit, "bank%d" % bit, "vdd", "vdd",
          "off bit: bias node to vdd, plates to vdd/2 through the divider" if bit == 0 else None)
    s.mos("nmos", "MN%d" % bit, left, base + 400, 2, 0.13, 1, "bias%d" % bit, "bank%d" % bit, "vss", "vss",
          "on bit: plates to ground" if bit == 0 else None)
    s.res("RA%d" % bit, left + 400, base + 200, sizes["plate_res_width"], sizes["plate_res_length"],
          "bias%d" % bit, "plate_a%d" % bit, "vss",
          "24 kOhm, 12 kOhm with the ground leg: MSB plate tau about 12 ns, light tank loading" if bit == 0 else None)
    s.res("RB%d" % bit, left + 400, base + 400, sizes["plate_res_width"], sizes["plate_res_length"],
          "bias%d" % bit, "plate_b%d" % bit, "vss")
    s.res("RGA%d" % bit, left + 800, base + 200, sizes["plate_res_width"], sizes["plate_ground_res_length"],
          "plate_a%d" % bit, "vss", "vss",
          "ground leg equal to the bias leg: off plate at vdd/2, off switch under 1.32 V" if bit == 0 else None)
    s.res("RGB%d" % bit, left + 800, base + 400, sizes["plate_res_width"], sizes["plate_ground_res_length"],
          "plate_b%d" % bit, "vss", "vss")

s.write(sys.argv[1])
