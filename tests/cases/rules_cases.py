# ==============================================================================
# rules_cases.py    small layouts of known answer for the rule script
# ==============================================================================

# Usage: $PYTHON_EXE tests/cases/rules_cases.py DIRECTORY

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(directory, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(os.path.join(directory, name + ".gds"))


# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------
def tie(x, y):
    return [(ACTIV, x, y, x + 1.0, y + 1.0),
            (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def main(directory):
    os.makedirs(directory, exist_ok=True)

    # LU.b: the far side of the N+ lies 19.5 um or 20.5 um from the tie
    write(directory, "rules_lu_near", n_plus(0, 0, 2, 2) + tie(19.5, 0.5))
    write(directory, "rules_lu_far", n_plus(0, 0, 2, 2) + tie(20.5, 0.5))

    # LU.b: only the far end of a 40 um N+ strip is out of reach
    write(directory, "rules_lu_strip", n_plus(0, 0, 40, 1) + tie(-2, 0))

    # LU.b: N+ inside an NWell needs no tie, and a tie inside one does not count
    write(directory, "rules_lu_well",
          n_plus(0, 0, 2, 2) + [(NWELL, -1, -1, 3, 3)] + tie(40, 0))
    write(directory, "rules_lu_well_tie",
          n_plus(0, 0, 2, 2) + tie(10, 0) + [(NWELL, 9, -1, 12, 2)])

    # LU.b: pSD active without a contact is no tie
    write(directory, "rules_lu_open_tie",
          n_plus(0, 0, 2, 2) + [(ACTIV, 10, 0, 11, 1), (PSD, 9.9, -0.1, 11.1, 1.1)])

    # M1.e: 0.5 um line and a 0.16 um neighbour over a 5 um run
    wide = (METAL1, 0, 0, 5, 0.5)
    write(directory, "rules_m1_clear", [wide, (METAL1, 0, 0.72, 5, 0.88)])
    write(directory, "rules_m1_close", [wide, (METAL1, 0, 0.70, 5, 0.86)])

    # M1.e: the same gap over a 0.8 um run, and beside a 0.3 um line
    write(directory, "rules_m1_short", [wide, (METAL1, 2, 0.70, 2.8, 0.86)])
    write(directory, "rules_m1_narrow",
          [(METAL1, 0, 0, 5, 0.3), (METAL1, 0, 0.5, 5, 0.66)])

    # M3.e: 0.24 um on Metal2 to Metal5
    wide3 = (METAL3, 0, 0, 5, 0.5)
    write(directory, "rules_m3_clear", [wide3, (METAL3, 0, 0.74, 5, 0.94)])
    write(directory, "rules_m3_close", [wide3, (METAL3, 0, 0.72, 5, 0.92)])

    # M1.f: 12 um plate and a strip over a 12 um run
    plate = (METAL1, 0, 0, 12, 12)
    write(directory, "rules_m1_plate_clear", [plate, (METAL1, 0, 12.6, 12, 12.8)])
    write(directory, "rules_m1_plate_close", [plate, (METAL1, 0, 12.5, 12, 12.7)])

    # TM2.bR: 6 um line and a 2 um neighbour over a 60 um run
    top = (TOPMETAL2, 0, 0, 60, 6)
    write(directory, "rules_tm2_clear", [top, (TOPMETAL2, 0, 11, 60, 13)])
    write(directory, "rules_tm2_close", [top, (TOPMETAL2, 0, 10, 60, 12)])

    # Not a layout
    with open(os.path.join(directory, "rules_garbled.gds"), "w") as handle:
        handle.write("this is no stream file\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: rules_cases.py DIRECTORY", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
