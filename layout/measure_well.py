# ----------------------------------------------------------------------------
# measure_well.py  area and perimeter of a device's n-well
# ----------------------------------------------------------------------------
# $PYTHON_EXE layout/measure_well.py GDS CELL DEVICE... [--json FILE]
# Exits 2 when the inputs cannot be measured.

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from check_layout import InputError, read_layout

LAYER_NAME    = "NWell.drawing"
INSTANCE_NAME = 61


# ---- kit layer map ---------------------------------------------------------
def default_layer_map():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer(path, name=LAYER_NAME):
    """Layer and datatype of a named layer in KLayout's layer properties."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing layer map {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise InputError(f"cannot parse {path}: {error}")
    for entry in tree.getroot().iter("properties"):
        if entry.findtext("name") != name:
            continue
        source = (entry.findtext("source") or "").split("@")[0].strip()
        try:
            layer, datatype = (int(part) for part in source.split("/"))
        except ValueError:
            raise InputError(f"{path}: {name} has source {source!r}, not LAYER/DATATYPE")
        return layer, datatype
    raise InputError(f"{path} names no layer {name}")


# ---- well ------------------------------------------------------------------
def device_boxes(cell, devices):
    boxes = {}
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name is not None and str(name) in devices:
            boxes.setdefault(str(name), []).append(instance.bbox())
    missing = [device for device in devices if device not in boxes]
    if missing:
        raise InputError(f"cell {cell.name} has no instance {', '.join(missing)}")
    return [box for name in devices for box in boxes[name]]


def measure(layout, cell, layer, devices):
    """The one merged well polygon that overlaps every named device."""
    index = layout.find_layer(*layer)
    if index is None:
        raise InputError(f"the layout has no layer {layer[0]}/{layer[1]}")
    wells = db.Region(cell.begin_shapes_rec(index))
    wells.merge()
    if wells.is_empty():
        raise InputError(f"cell {cell.name} has no shapes on layer {layer[0]}/{layer[1]}")

    boxes = device_boxes(cell, devices)
    holding = [polygon for polygon in wells.each()
               if all(not (db.Region(box) & db.Region(polygon)).is_empty() for box in boxes)]
    if len(holding) != 1:
        raise InputError(f"{len(holding)} wells of cell {cell.name} overlap all of {', '.join(devices)}, "
                         "expected exactly 1")

    polygon = holding[0]
    dbu = layout.dbu
    box = polygon.bbox().to_dtype(dbu)
    return {"area_um2":     round(polygon.area() * dbu * dbu, 6),
            "perimeter_um": round(polygon.perimeter() * dbu, 6),
            "bbox_um":      [round(side, 6) for side in (box.left, box.bottom, box.right, box.top)]}


def rectangle(area, perimeter):
    """Sides of the rectangle with the same area and perimeter."""
    half = perimeter / 2
    root = half * half - 4 * area
    if root < -1e-9 * half * half:
        raise InputError(f"no rectangle has area {area} and perimeter {perimeter}")
    root = math.sqrt(max(root, 0.0))
    return (half + root) / 2, (half - root) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description="n-well area and perimeter of a device")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("devices", nargs="+", help="layout instance names inside the well")
    parser.add_argument("--layers", default=None, help="KLayout layer properties of the kit")
    parser.add_argument("--json", default=None, help="write the figures here")
    arguments = parser.parse_args(argv)

    try:
        layer = read_layer(arguments.layers or default_layer_map())
        layout, cell = read_layout(Path(arguments.gds), arguments.cell)
        well = measure(layout, cell, layer, arguments.devices)
        sides = rectangle(well["area_um2"], well["perimeter_um"])
        well["length_um"], well["width_um"] = (round(side, 6) for side in sides)
    except InputError as error:
        print(f"measure_well: {error}", file=sys.stderr)
        return 2

    well.update(cell=arguments.cell, devices=arguments.devices, layer=f"{layer[0]}/{layer[1]}")
    print(f"well of {', '.join(arguments.devices)}: area {well['area_um2']:.3f} um2, "
          f"perimeter {well['perimeter_um']:.3f} um")
    if arguments.json:
        path = Path(arguments.json)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(well, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
