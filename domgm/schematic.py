# ----------------------------------------------------------------------------
# schematic.py  xschem views of a sized cell
# ----------------------------------------------------------------------------
from domgm import render


def write_views(sizing_path, out_dir):
    """Write CELL.sch and CELL.sym of a sizing; returns their paths.

    The benches are left out, because domgm size writes its views beside a
    sizing that is not yet committed. A bad sizing raises render.SizingError.
    """
    schematic, symbol = render.render(sizing_path, out_dir, benches=False)
    return schematic, symbol
