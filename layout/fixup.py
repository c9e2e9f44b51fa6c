# ----------------------------------------------------------------------------
# fixup.py  completes Magic's GDS for IHP and drops timestamps
# ----------------------------------------------------------------------------
# $PYTHON_EXE layout/fixup.py IN.gds OUT.gds

import sys

import klayout.db as db

PSD, NSD, EXTBLOCK, POLYRES = (14, 0), (7, 0), (111, 0), (128, 0)


# Magic draws rppd and rhigh without EXTBlock, and rhigh without nSD. Both are
# added over the resistor's implant, as the kit's PCells draw them.
def fix(layout):
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    ext = layout.layer(*EXTBLOCK)
    res = layout.layer(*POLYRES)
    for cell in layout.each_cell():
        name = cell.name
        if not (name.startswith("rppd_") or name.startswith("rhigh_")):
            continue
        body = db.Region(cell.shapes(res))
        if body.is_empty() or not cell.shapes(ext).is_empty():
            continue
        implant = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(nsd))
        extent = implant.merged() if not implant.is_empty() else body.sized(200)
        cell.shapes(ext).insert(extent.merged())
        if name.startswith("rhigh_") and cell.shapes(nsd).is_empty():
            cell.shapes(nsd).insert(extent.merged())


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    fix(layout)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.gds2_libname = "LIB"
    layout.write(target, options)


if __name__ == "__main__":
    main(*sys.argv[1:3])
