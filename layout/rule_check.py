import math
import os
import sys

import klayout.db as db


class CheckError(Exception):
    pass


# GDS LAYERS
# The mask purpose (datatype 20) is added to the drawing at mask generation, so
# it is read with it. Filler and slit shapes have rules of their own.
ACTIV = [(1, 0), (1, 20)]
NSD = [(7, 0)]
NSD_BLOCK = [(7, 21)]
PSD = [(14, 0)]
NWELL = [(31, 0)]
PWELL = [(46, 0)]
PWELL_BLOCK = [(46, 21)]
INDUCTOR = [(27, 0)]
METALS = {
    "metal1": [(8, 0), (8, 20)],
    "metal2": [(10, 0), (10, 20)],
    "metal3": [(30, 0), (30, 20)],
    "metal4": [(50, 0), (50, 20)],
    "metal5": [(67, 0), (67, 20)],
    "topmetal2": [(134, 0), (134, 20)],
}

# RULE VALUES (um)
TIE_REACH = 20.0  # LU.b

# name, metal, width above, parallel run above, least space
WIDE_RULES = [("wide_space_metal1", "metal1", 0.30, 1.0, 0.22)]  # M1.e
WIDE_RULES += [(f"wide_space_metal{n}", f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]  # Mn.e
WIDE_RULES += [(f"wide10_space_metal{n}", f"metal{n}", 10.0, 10.0, 0.60) for n in range(1, 6)]  # M1.f, Mn.f
WIDE_RULES += [("wide_space_topmetal2", "topmetal2", 5.0, 50.0, 5.00)]  # TM2.bR

CIRCLE_POINTS = 128


def load_top(path, name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if name:
        top = layout.cell(name)
        if top is None:
            raise CheckError(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]

    top.flatten(True)
    if all(top.shapes(index).is_empty() for index in layout.layer_indexes()):
        raise CheckError(f"cell {top.name} in {path} holds no shapes")
    return layout, top


def read_region(layout, top, layers):
    region = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region.insert(top.begin_shapes_rec(index))
    return region


def to_dbu(value, dbu):
    units = value / dbu
    if abs(units - round(units)) > 1e-6:
        raise CheckError(f"{value} um is off the database grid of {dbu} um")
    return round(units)


# LU.B
def substrate_tie_reach(layout, top):
    dbu = layout.dbu
    activ = read_region(layout, top, ACTIV)
    psd = read_region(layout, top, PSD)
    nwell = read_region(layout, top, NWELL)

    # Derived layers as the layout rules define them. The complement of a layer
    # is taken within the cell's box, which holds every Activ shape.
    chip = db.Region(top.bbox())
    pwell = (chip - (nwell + read_region(layout, top, PWELL_BLOCK))) + read_region(layout, top, PWELL)
    nsd = (chip - (psd + read_region(layout, top, NSD_BLOCK))) + read_region(layout, top, NSD)
    nplus_pwell = (activ & nsd) & pwell
    ties = (activ & psd).inside(pwell)

    # The reach is a Minkowski sum with a polygon inscribed in the 20 um circle.
    # Its vertices on the axes keep the reach exact along x and y, and elsewhere
    # it falls short by under 10 nm, which errs towards a violation.
    radius = to_dbu(TIE_REACH, dbu)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle).merged()
    return nplus_pwell.not_inside(reach).count()


# WIDE-LINE SPACING
def wide_spacing(layout, top, metal, width, run, space, excluded):
    dbu = layout.dbu
    lines = read_region(layout, top, METALS[metal])
    half_width = to_dbu(width / 2, dbu)
    wide = lines.sized(-half_width).sized(half_width)
    narrow = lines - wide

    # The run must exceed the bound, and min_projection is inclusive. Wide and
    # narrow parts of one line abut, and that contact is no space.
    options = (False, db.Region.Projection, None, to_dbu(run, dbu) + 1, None,
               True, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
               db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
    least = to_dbu(space, dbu)
    pairs = wide.space_check(least, *options)
    pairs += wide.separation_check(narrow, least, *options)
    if excluded is not None:
        pairs = pairs.not_inside(excluded)
    return pairs.count()


def main(arguments):
    if len(arguments) not in (1, 2):
        raise CheckError("usage: rule_check.py GDS [TOPCELL]")
    layout, top = load_top(arguments[0], arguments[1] if len(arguments) == 2 else None)

    checked = ACTIV + NSD + NSD_BLOCK + PSD + NWELL + PWELL + PWELL_BLOCK
    checked += [layer for layers in METALS.values() for layer in layers]
    if read_region(layout, top, checked).is_empty():
        raise CheckError(f"cell {top.name} has no shapes on Activ, the wells, the implants or the metals")

    counts = {"lu_b_violations": substrate_tie_reach(layout, top)}
    inductor = read_region(layout, top, INDUCTOR)
    for name, metal, width, run, space in WIDE_RULES:
        # TM2.bR is not checked within IND
        excluded = inductor if metal == "topmetal2" else None
        counts[name] = wide_spacing(layout, top, metal, width, run, space, excluded)

    for name, count in counts.items():
        print(f"{name} = {count}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        sys.exit(2)
