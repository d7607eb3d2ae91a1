import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
INDUCTOR = (27, 0)
TEXT = (63, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TOP = "rule_case"


def write_case(folder, name, boxes, child=(), placements=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    if child:
        line = layout.create_cell("line")
        for layer, box in child:
            line.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y in placements:
            top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, y)))

    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


# Two parallel lines along y, the second shifted up by offset.
def line_pair(layer, width, space, length, offset=0.0, second_width=None):
    second_width = width if second_width is None else second_width
    left = width + space
    return [(layer, (0, 0, width, length)),
            (layer, (left, offset, left + second_width, offset + length))]


TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


# A 1 um substrate tie at the origin and an N+ area from x = 2 um to its far
# end, reach um beyond the tie's right edge.
def tie_and_nplus(reach):
    return TIE + [(ACTIV, (2, 0, 1 + reach, 1))]


def main(folder):
    os.makedirs(folder, exist_ok=True)
    cases = {}

    # LU.B
    cases["lu_b_tie_19um"] = tie_and_nplus(19)
    cases["lu_b_tie_20um"] = tie_and_nplus(20)
    cases["lu_b_tie_21um"] = tie_and_nplus(21)
    cases["lu_b_diagonal_18p4um"] = TIE + [(ACTIV, (13, 13, 14, 14))]
    cases["lu_b_diagonal_21p2um"] = TIE + [(ACTIV, (15, 15, 16, 16))]
    cases["lu_b_no_tie"] = [(ACTIV, (0, 0, 5, 1)), (ACTIV, (0, 3, 5, 4))]
    cases["lu_b_tie_in_nwell"] = TIE + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (4, 0, 8, 1))]
    cases["lu_b_nplus_in_nwell"] = tie_and_nplus(21) + [(NWELL, (1.5, -1, 23, 2))]

    # METAL1 AND METAL2 TO 5
    cases["metal1_wide_0p21"] = line_pair(METAL1, 0.35, 0.21, 2)
    cases["metal1_wide_0p23"] = line_pair(METAL1, 0.35, 0.23, 2)
    cases["metal1_narrow_0p21"] = line_pair(METAL1, 0.3, 0.21, 2)
    cases["metal1_wide_narrow_0p21"] = line_pair(METAL1, 0.35, 0.21, 2, second_width=0.2)
    cases["metal2_wide_0p25"] = line_pair(METAL2, 0.5, 0.25, 2)
    cases["metal2_run_0p9"] = line_pair(METAL2, 0.5, 0.23, 2, offset=1.1)
    cases["metal2_run_1p0"] = line_pair(METAL2, 0.5, 0.23, 2, offset=1.0)
    cases["metal2_narrow_0p21"] = line_pair(METAL2, 0.39, 0.21, 2)
    cases["metal345_wide_0p23"] = (line_pair(METAL3, 0.5, 0.23, 2) + line_pair(METAL4, 0.5, 0.23, 2)
                                   + line_pair(METAL5, 0.5, 0.23, 2))

    # LINES WIDER THAN 10 UM
    cases["metal1_wide10_0p59"] = line_pair(METAL1, 12, 0.59, 20)
    cases["metal1_wide10_0p61"] = line_pair(METAL1, 12, 0.61, 20)
    cases["metal1_wide10_run_5um"] = line_pair(METAL1, 12, 0.59, 20, offset=15)
    cases["metal1_width_8um_0p59"] = line_pair(METAL1, 8, 0.59, 20)
    cases["metal3_wide10_0p59"] = line_pair(METAL3, 12, 0.59, 20)

    # TOPMETAL2
    cases["topmetal2_4p9"] = line_pair(TOPMETAL2, 6, 4.9, 60)
    cases["topmetal2_5p1"] = line_pair(TOPMETAL2, 6, 5.1, 60)
    cases["topmetal2_4p9_in_ind"] = line_pair(TOPMETAL2, 6, 4.9, 60) + [(INDUCTOR, (-5, -5, 22, 65))]

    # FILES THE CHECK MUST REFUSE
    cases["empty_cell"] = []
    cases["no_checked_layers"] = [(TEXT, (0, 0, 1, 1))]

    for name, boxes in cases.items():
        write_case(folder, name, boxes)

    # Both lines are placements of one child cell, so the check must flatten.
    path = write_case(folder, "metal2_wide_0p23", [], child=[(METAL2, (0, 0, 0.5, 2))],
                      placements=[(0, 0), (0.73, 0)])

    # A GDS header followed by bytes that are no GDS records.
    with open(path, "rb") as source:
        header = source.read(40)
    with open(os.path.join(folder, "garbled.gds"), "wb") as garbled:
        garbled.write(header + bytes(range(256)) * 4)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    main(sys.argv[1])
