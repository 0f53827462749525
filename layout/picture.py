# ==============================================================================
# picture.py    PNG view of a drawn cell for the documents
# ==============================================================================
# Python with the klayout module, which renders with the PDK's layer colours.

# Usage: $PYTHON_EXE layout/picture.py LAYOUT.gds PICTURE.png ?WIDTH HEIGHT?

import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(arguments):
    if len(arguments) not in (2, 4):
        print("usage: picture.py LAYOUT.gds PICTURE.png ?WIDTH HEIGHT?", file=sys.stderr)
        return 2
    layout_path, picture_path = arguments[:2]
    width, height = (int(value) for value in arguments[2:4]) if len(arguments) == 4 else (800, 560)
    if not os.path.isfile(layout_path):
        print(f"picture: no layout {layout_path}")
        return 2

    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture_path, width, height)
    cell = view.cellview(0).layout().top_cell()
    box = cell.dbbox()
    print(f"picture: {cell.name} {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height() * 1e-6:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
