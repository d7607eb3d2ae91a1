"""Reads the coarse bank's size table, shared by the schematic and layout scripts."""
import os

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "coarse_bank_sizes.tsv")


def read(path=TABLE):
    sizes = {}
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows or rows[0][:2] != ["name", "value"]:
        raise ValueError("%s: no header row 'name value'" % path)
    for row in rows[1:]:
        if len(row) < 2:
            raise ValueError("%s: row '%s' has no value" % (path, " ".join(row)))
        sizes[row[0]] = float(row[1])
    needed = ["unit_cap_side", "fixed_cap_side", "switch_width_per_unit", "switch_fingers_per_unit",
              "plate_res_width", "plate_res_length", "plate_ground_res_length"] + ["units_bit%d" % bit for bit in range(4)]
    missing = [name for name in needed if name not in sizes]
    if missing:
        raise ValueError("%s: missing %s" % (path, ", ".join(missing)))
    sizes["units"] = [int(sizes["units_bit%d" % bit]) for bit in range(4)]
    return sizes
