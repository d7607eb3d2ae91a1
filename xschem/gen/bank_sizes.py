"""Reads the coarse bank's size table, shared by the schematic and layout scripts."""
import os

import size_table

TABLE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "coarse_bank_sizes.tsv")


def read(path=TABLE):
    needed = ["unit_cap_side", "fixed_cap_side", "switch_width_per_unit", "switch_fingers_per_unit",
              "plate_res_width", "plate_res_length", "plate_ground_res_length"] + ["units_bit%d" % bit for bit in range(4)]
    sizes = size_table.read(path, needed)
    sizes["units"] = [int(sizes["units_bit%d" % bit]) for bit in range(4)]
    return sizes
