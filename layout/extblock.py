# ==============================================================================
# extblock.py    EXTBlock over the rppd resistors of a Magic GDS
# ==============================================================================
# Python with the klayout module, because Magic leaves EXTBlock (111/0) out of
# its GDS and Tcl here has no stream writer. The layer copies the pSD shapes
# that hold a PolyRes body, as the PDK's own rppd cell draws it.

# Usage: $PYTHON_EXE layout/extblock.py LAYOUT.gds

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"extblock: {path} has {len(tops)} top cells")
        return 2
    top = tops[0]

    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        print(f"extblock: {path} has no rppd body")
        return 2
    block = psd.interacting(bodies)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {block.count()} shapes on 111/0 in {top.name}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py LAYOUT.gds", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
