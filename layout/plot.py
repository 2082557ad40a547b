# ----------------------------------------------------------------------------
# plot.py : picture of a drawn cell in the kit's colours
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 1200


def fail(message):
    print(f"plot: {message}", file=sys.stderr)
    return 2


def main(argv):
    if len(argv) != 2:
        return fail("usage: python3 layout/plot.py CELL.gds CELL.png")
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        return fail(f"{gds}: no such file")
    colours = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        return fail(f"no layer properties at {colours}, PDK_ROOT must name the kit's root")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        return fail(f"{gds}: not a readable layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        return fail(f"{gds}: needs exactly one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        return fail(f"{gds}: cell {tops[0].name} is empty")

    # view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    # image
    height = min(MAX_HEIGHT, max(100, round(WIDTH * box.height() / box.width())))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, db.DBox(), False)

    print(f"{tops[0].name}: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um, "
          f"{box.width():.3f} um x {box.height():.3f} um, area {box.area():.2f} um^2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
