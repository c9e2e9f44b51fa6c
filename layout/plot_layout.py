# ----------------------------------------------------------------------------
# plot_layout.py  floorplan picture of a cell from its GDS
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH  = 1600


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_layout")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)

    gds = Path(arguments.gds)
    if not gds.is_file():
        fail(f"missing GDS {gds}")
    if not LAYERS.is_file():
        fail(f"missing layer properties {LAYERS}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cell = layout.cell(arguments.cell)
    if cell is None:
        fail(f"{gds} holds no cell {arguments.cell}")
    box = cell.dbbox()
    if box.empty():
        fail(f"cell {arguments.cell} of {gds} is empty")

    # view of the one cell with the kit's colours
    view = lay.LayoutView()
    index = view.load_layout(str(gds), False)
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    height = int(WIDTH * box.height() / box.width()) + 1
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), WIDTH, height)
    print(f"wrote {arguments.png} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
