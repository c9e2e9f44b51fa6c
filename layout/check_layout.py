# ----------------------------------------------------------------------------
# check_layout.py  guard ring and shield check of a cell
# ----------------------------------------------------------------------------
# $PYTHON_EXE layout/check_layout.py GDS CELL RULES
# Exits 1 on a violation and 2 when the inputs cannot be checked.

import sys
import tomllib
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
    "NWell":     (31, 0),
    "MIM":       (36, 0),
    "Vmim":      (129, 0),
}

# GatPoly and Activ stay out of the connectivity. rppd's poly body would join
# CC_A to CC_B, and a MOS's Activ would join its sources to its drains.
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = STACK[0::2]
MIM_STACK = ["MIM", "Vmim", "TopMetal1"]

# Magic writes labels on the text (25) or pin (2) datatype of their metal.
LABEL_DATATYPES = (25, 2)
INSTANCE_NAME   = 61
GROWTH_STEP     = 0.05


class InputError(Exception):
    pass


# ---- rules -----------------------------------------------------------------
RING_KEYS   = {"net": "name", "enclose": "names", "contact_gap_um": "length"}
SHIELD_KEYS = {"net": "name", "route": "metal", "below": "metal", "above": "metal",
               "by": "name", "via_zone_um": "length", "terminals": "names", "reach_um": "distance"}


def value(where, key, kind, item):
    if kind == "length":
        if isinstance(item, bool) or not isinstance(item, (int, float)) or item <= 0:
            raise InputError(f"{where}.{key} must be a positive length in um, not {item!r}")
        return float(item)
    if kind == "distance":
        if isinstance(item, bool) or not isinstance(item, (int, float)) or item < 0:
            raise InputError(f"{where}.{key} must be a length in um, zero or more, not {item!r}")
        return float(item)
    if kind == "names":
        if not isinstance(item, list) or not all(isinstance(name, str) and name for name in item):
            raise InputError(f"{where}.{key} must be a list of names, not {item!r}")
        return list(item)
    if not isinstance(item, str) or not item:
        raise InputError(f"{where}.{key} must be a name, not {item!r}")
    if kind == "metal" and item not in METALS:
        if item in LAYERS:
            raise InputError(f"{where}.{key}: {item} is not a metal layer")
        raise InputError(f"{where}.{key}: unknown layer {item}")
    return item


def table(where, data, keys):
    if not isinstance(data, dict):
        raise InputError(f"{where} must be a table")
    for key in data:
        if key not in keys:
            raise InputError(f"{where}: unknown key {key}")
    for key in keys:
        if key not in data:
            raise InputError(f"{where} lacks key {key}")
    return {key: value(where, key, kind, data[key]) for key, kind in keys.items()}


def read_rules(path):
    if not path.is_file():
        raise InputError(f"missing rules file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"cannot parse {path}: {error}")
    for key in data:
        if key not in ("cell", "ring", "shield"):
            raise InputError(f"{path}: unknown key {key}")
    for key in ("cell", "ring", "shield"):
        if key not in data:
            raise InputError(f"{path} lacks key {key}")
    if not isinstance(data["cell"], str):
        raise InputError(f"{path}: cell must be a name")
    if not isinstance(data["shield"], list):
        raise InputError(f"{path}: shield must be an array of tables ([[shield]])")
    return {
        "cell":   data["cell"],
        "ring":   table("ring", data["ring"], RING_KEYS),
        "shield": [table(f"shield[{index}]", entry, SHIELD_KEYS)
                   for index, entry in enumerate(data["shield"])],
    }


# ---- layout ----------------------------------------------------------------
def read_layout(path, name):
    if not path.is_file():
        raise InputError(f"missing GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise InputError(f"{path} holds no cell {name}")
    return layout, cell


def instances(cell):
    found = {}
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name is not None:
            found.setdefault(str(name), []).append(instance)
    return found


class Nets:
    def __init__(self, layout, cell):
        self.cell = cell.name
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        # metal and via stack
        self.region = {}
        for name in STACK + MIM_STACK[:2]:
            self.region[name] = self.l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
            self.l2n.connect(self.region[name])
        for stack in (STACK, MIM_STACK):
            for lower, upper in zip(stack, stack[1:]):
                self.l2n.connect(self.region[lower], self.region[upper])

        # labels
        self.labels = {}
        for metal in METALS:
            layer, _ = LAYERS[metal]
            for datatype in LABEL_DATATYPES:
                index = layout.layer(layer, datatype)
                texts = self.l2n.make_text_layer(index, f"{metal}.{datatype}")
                self.l2n.connect(self.region[metal], texts)
                for shape in cell.shapes(index).each(db.Shapes.STexts):
                    self.labels.setdefault(shape.text_string, shape.text_dpos)

        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.nets = list(circuit.each_net()) if circuit else []

    def labelled(self, label):
        found = [net for net in self.nets if label in net.name.split(",")]
        if not found:
            raise InputError(f"cell {self.cell} has no label {label}")
        return found

    def shorts(self, label):
        names = set()
        for net in self.labelled(label):
            names.update(net.name.split(","))
        return sorted(names - {label})

    def shapes(self, label, layer):
        region = db.Region()
        for net in self.labelled(label):
            region += self.l2n.shapes_of_net(net, self.region[layer], True)
        return region.merged()


# ---- reporting -------------------------------------------------------------
def um(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def centre(box, dbu):
    point = box.center().to_dtype(dbu)
    return f"({point.x:.3f}, {point.y:.3f}) um"


# Length of a piece as the long side of the rectangle of equal area and
# perimeter, so an L-shaped piece counts both legs.
def run_length(polygon):
    perimeter = polygon.perimeter()
    area = polygon.area()
    return (perimeter + max(0, perimeter * perimeter - 16 * area) ** 0.5) / 4


# The seed is grown in small steps clipped to the region, so distance is
# counted along the ring round its corners, not across them.
def grow_inside(seed, region, distance, step):
    count = max(1, -(-distance // step))
    grown = seed
    for index in range(count):
        size = distance * (index + 1) // count - distance * index // count
        grown = grown.sized(size) & region
    return grown


# ---- guard ring ------------------------------------------------------------
# An open ring is closed by sizing up and down, doubling the size until the
# holes take in every device (or, failing that, until the first hole). Filled
# pieces that the loop needs are its gaps, and the others only fill notches.
def inside(box, holes):
    return (db.Region(box) - holes).is_empty()


def close_gaps(ring, boxes, dbu):
    limit = min(ring.bbox().width(), ring.bbox().height()) // 2
    step = round(0.1 / dbu)
    chosen = None
    while step < limit:
        closed = ring.sized(step).sized(-step)
        holes = closed.holes()
        if not holes.is_empty():
            if chosen is None:
                chosen = closed
            if all(inside(box, holes) for box in boxes):
                chosen = closed
                break
        step *= 2
    if chosen is None:
        return None, []

    pieces = list((chosen - ring).merged().each())
    gaps = []
    for index, piece in enumerate(pieces):
        others = db.Region([other for number, other in enumerate(pieces) if number != index])
        if (ring + others).merged().holes().is_empty():
            gaps.append(piece.bbox())
    return chosen, gaps


def check_ring(layout, cell, rules, named, nets, report):
    dbu = layout.dbu
    net = rules["net"]
    gap = rules["contact_gap_um"]

    def own(name):
        return db.Region(cell.shapes(layout.layer(*LAYERS[name])))

    ring = (own("Activ") & own("pSD") & own("Metal1")).merged()
    if ring.is_empty():
        report(f"ring: cell {cell.name} draws no p+ tap (Activ, pSD, Metal1) of its own")
        return

    # closed loop
    boxes = {name: named[name][0].bbox() for name in rules["enclose"]}
    loop = ring
    if ring.holes().is_empty():
        closed, gaps = close_gaps(ring, boxes.values(), dbu)
        if closed is None:
            report(f"ring: open, no closed loop in {um(ring.bbox(), dbu)}")
        else:
            for box in gaps:
                report(f"ring: open, gap at {centre(box, dbu)}, {um(box, dbu)}")
            loop = closed
    holes = loop.holes()

    # enclosed devices
    for name, box in boxes.items():
        if not inside(box, holes):
            report(f"ring: device {name} at {um(box, dbu)} lies outside the ring")

    # contacts all round
    contacts = own("Cont") & ring
    reach = grow_inside(contacts, ring, round(gap / 2 / dbu), round(GROWTH_STEP / dbu))
    width = 2 * ring.area() / ring.perimeter()
    for piece in (ring - reach).merged().each():
        box = piece.bbox()
        stretch = piece.area() / width * dbu + gap
        report(f"ring: {stretch:.3f} um without contacts (limit {gap:g} um) at {centre(box, dbu)}, {um(box, dbu)}")

    # tie
    untied = (ring - nets.shapes(net, "Metal1")).merged()
    for piece in untied.each():
        report(f"ring: Metal1 at {um(piece.bbox(), dbu)} is not tied to {net}")


# ---- shields ---------------------------------------------------------------
def check_shield(layout, rules, named, nets, report):
    dbu = layout.dbu
    net, by, layer = rules["net"], rules["by"], rules["route"]
    title = f"shield {net} on {layer}"
    zone = round(rules["via_zone_um"] / dbu)

    route = nets.shapes(net, layer)
    if route.is_empty():
        report(f"{title}: {net} has no shapes on {layer}")
        return
    # A terminal's own straps lie within reach of its outline.
    reach = round(rules["reach_um"] / dbu)
    exempt = db.Region()
    for name in rules["terminals"]:
        exempt.insert(named[name][0].bbox().enlarged(reach, reach))

    for side in ("below", "above"):
        cover = nets.shapes(by, rules[side])
        bare = (route - cover - exempt).merged()
        for piece in bare.each():
            box = piece.bbox()
            stretch = run_length(piece)
            if stretch > zone:
                report(f"{title}: {stretch * dbu:.3f} um without {by} on {rules[side]} "
                       f"(via zone {rules['via_zone_um']:g} um) at {centre(box, dbu)}, {um(box, dbu)}")


# ---- main ------------------------------------------------------------------
def check(gds, name, rules_path):
    layout, cell = read_layout(gds, name)
    rules = read_rules(rules_path)
    if rules["cell"] != name:
        raise InputError(f"{rules_path} holds the rules of cell {rules['cell']}, not {name}")

    named = instances(cell)
    wanted = list(rules["ring"]["enclose"])
    for shield in rules["shield"]:
        wanted += shield["terminals"]
    for instance in wanted:
        if instance not in named:
            raise InputError(f"cell {name} has no instance {instance}")
        if len(named[instance]) > 1:
            raise InputError(f"cell {name} has {len(named[instance])} instances named {instance}")

    nets = Nets(layout, cell)
    labels = [rules["ring"]["net"]]
    for shield in rules["shield"]:
        labels += [shield["net"], shield["by"]]
    for label in labels:
        nets.labelled(label)

    violations = []
    for label in dict.fromkeys(labels):
        for other in nets.shorts(label):
            where = nets.labels.get(other)
            place = f" (label {other} at ({where.x:.3f}, {where.y:.3f}) um)" if where else ""
            violations.append(f"net {label} is shorted to {other}{place}")
    check_ring(layout, cell, rules["ring"], named, nets, violations.append)
    for shield in rules["shield"]:
        check_shield(layout, shield, named, nets, violations.append)
    return violations, rules


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: check_layout.py GDS CELL RULES", file=sys.stderr)
        return 2
    gds, name, rules_path = Path(argv[0]), argv[1], Path(argv[2])
    try:
        violations, rules = check(gds, name, rules_path)
    except InputError as error:
        print(f"check_layout: {error}", file=sys.stderr)
        return 2

    for line in violations:
        print(f"{name}: {line}", file=sys.stderr)
    if violations:
        print(f"check_layout: {name} fails with {len(violations)} violations")
        return 1
    print(f"check_layout: {name} clean, ring round {len(rules['ring']['enclose'])} devices "
          f"tied to {rules['ring']['net']}, {len(rules['shield'])} shielded routes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
