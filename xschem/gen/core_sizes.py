"""Reads the direct pair's and the tail source's size tables, shared by their schematic scripts and the layout script."""
import os

import size_table

HERE = os.path.dirname(os.path.abspath(__file__))
DIRECT_TABLE = os.path.join(HERE, "gm_direct_sizes.tsv")
TAIL_TABLE = os.path.join(HERE, "tail_source_sizes.tsv")


def direct(path=DIRECT_TABLE):
    sizes = size_table.read(path, ["pair_width", "pair_length", "pair_fingers", "degeneration_cap_side"])
    sizes["pair_fingers"] = int(sizes["pair_fingers"])
    return sizes


def tail(path=TAIL_TABLE):
    needed = ["unit_width", "unit_length", "unit_fingers", "half_unit_width", "half_unit_fingers",
              "half_cascode_width", "half_cascode_length", "half_cascode_fingers",
              "bias_copy_width", "bias_copy_fingers", "bias_sink_width", "bias_sink_length", "bias_sink_fingers",
              "bias_cross_width", "bias_cross_fingers"]
    for side in ("feedback", "direct"):
        needed += ["%s_bias_diode_%s" % (side, item) for item in ("width", "length", "fingers")]
    sizes = size_table.read(path, needed)
    for name in needed:
        if name.endswith("fingers"):
            sizes[name] = int(sizes[name])
    return sizes
