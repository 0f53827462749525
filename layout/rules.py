# ==============================================================================
# rules.py    latch-up tie distance and wide-metal spacing
# ==============================================================================
# Python with the klayout module, because Tcl here has no polygon sizing or booleans.

# Usage: $PYTHON_EXE layout/rules.py LAYOUT.gds ?CELL?
# Exit status: 0 clean, 1 violations, 2 input that cannot be checked.

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS number, datatype), from the PDK's KLayout layer properties
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rule values, um
# ------------------------------------------------------------------------------
TIE_REACH = 20.0

# (rule, layer, line wider than, parallel run above, space)
WIDE_SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,  10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,  10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,  10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00),
]

# The reach polygon is inscribed in the 20 um circle, so a point it covers is
# never farther than the rule allows. It errs by 0.01 um on the safe side.
CIRCLE_POINTS = 128


class InputError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        raise InputError(f"{path}: no such readable file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"{path}: not a readable layout ({error})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise InputError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def regions(layout, cell):
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    return found


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def tie_distance(layers, dbu):
    substrate_active = layers["Activ"] - layers["NWell"]
    ties = (substrate_active & layers["pSD"]).interacting(layers["Cont"])
    n_plus = substrate_active - layers["pSD"]

    reach = int(round(TIE_REACH / dbu))
    circle = db.Polygon([
        db.Point(int(math.floor(reach * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                 int(math.floor(reach * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
        for k in range(CIRCLE_POINTS)
    ])
    covered = db.Region()
    for tie in ties.each():
        covered.insert(tie.minkowski_sum(circle, False))
    far = n_plus - covered.merged()

    messages = []
    for polygon in far.each():
        box = polygon.bbox()
        messages.append(f"LU.b violated at {place(box, dbu)}: N+ area "
                        f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um "
                        f"farther than {TIE_REACH:g} um from a substrate tie")
    return messages


# ------------------------------------------------------------------------------
# Spacing beside wide lines
# ------------------------------------------------------------------------------
def wide_spacing(layers, dbu):
    messages = []
    for rule, layer, width, run, space in WIDE_SPACING:
        metal = layers[layer]
        if metal.is_empty():
            continue

        # An opening by half the width keeps only what is strictly wider. Only
        # its edges on the outline face a neighbour.
        half = int(round(width / dbu)) // 2
        wide = metal.sized(-half).sized(half) & metal
        edges = wide.edges() & metal.edges()

        pairs = edges.separation_check(
            metal.edges(), int(round(space / dbu)), False, db.Edges.Euclidian,
            None, int(round(run / dbu)) + 1, None)
        for pair in pairs.each():
            box = pair.bbox()
            messages.append(f"{rule} violated at {place(box, dbu)}: {layer} "
                            f"space {pair.distance() * dbu:.3f} um beside a line "
                            f"wider than {width:g} um, run above {run:g} um, "
                            f"needs {space:g} um")
    return messages


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py LAYOUT.gds ?CELL?", file=sys.stderr)
        return 2
    path = arguments[0]
    cell_name = arguments[1] if len(arguments) == 2 else None
    try:
        layout, cell = load(path, cell_name)
    except InputError as error:
        print(f"rules: {error}")
        return 2

    layers = regions(layout, cell)
    if layers["Activ"].is_empty() and all(
            layers[name].is_empty() for _, name, *_ in WIDE_SPACING):
        print(f"rules: {cell.name} has none of the checked layers")
        return 2

    messages = tie_distance(layers, layout.dbu) + wide_spacing(layers, layout.dbu)
    for message in messages:
        print(f"{cell.name}: {message}")
    if messages:
        count = len(messages)
        print(f"rules: {cell.name} FAIL, {count} violation{'s' if count > 1 else ''}")
        return 1
    print(f"rules: {cell.name} clean (LU.b, wide-metal spacing)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
