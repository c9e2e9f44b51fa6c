# ----------------------------------------------------------------------------
# test_check_layout.py  guard ring and shield check of miller_ota
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECKER = ROOT / "layout" / "check_layout.py"
RULES = ROOT / "layout" / "miller_ota.rules.toml"
CASES = ROOT / "tests" / "cases" / "check_layout"
CELL = "miller_ota"
PLACE = re.compile(r"\((-?\d+\.\d+), (-?\d+\.\d+)\) um")


def check(gds, rules, cell=CELL):
    return subprocess.run([PYTHON_EXE, str(CHECKER), str(gds), cell, str(rules)],
                          capture_output=True, text=True, timeout=120)


def violations(result, text=""):
    return [line for line in result.stderr.splitlines() if text in line]


def place(line):
    match = PLACE.search(line)
    assert match, line
    return float(match.group(1)), float(match.group(2))


def near(line, point, distance):
    x, y = place(line)
    return abs(x - point[0]) <= distance and abs(y - point[1]) <= distance


# ---- generated cell --------------------------------------------------------
@pytest.fixture(scope="session")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "layout", folder / "layout")
    shutil.copytree(ROOT / "design", folder / "design")
    subprocess.run(["make", "--no-print-directory", "layout"], cwd=folder, check=True,
                   capture_output=True, timeout=600)
    return folder / "build" / "gds" / f"{CELL}.gds"


@pytest.fixture(scope="session")
def baseline(generated):
    return check(generated, RULES)


@pytest.fixture(scope="session")
def rules():
    return tomllib.loads(RULES.read_text())


# Edits of a copy of the cell. The body sees the layout, the cell, the rules
# and the checker's module, and prints what it changed as JSON.
EDIT = """
import json
import sys
import tomllib
import klayout.db as db
sys.dont_write_bytecode = True
sys.path.insert(0, sys.argv[3])
import check_layout as checker

layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[4])
rules = tomllib.loads(open(sys.argv[5]).read())
dbu = layout.dbu


def layer(name):
    return layout.layer(*checker.LAYERS[name])


def own(name):
    return db.Region(cell.shapes(layer(name)))


def replace(name, region):
    shapes = cell.shapes(layer(name))
    shapes.clear()
    shapes.insert(region)


def ring():
    return (own("Activ") & own("pSD") & own("Metal1")).merged()


def top_side(region):
    top = region.bbox().top
    edges = [edge for edge in region.edges().each() if edge.y1 == top and edge.y2 == top]
    edge = max(edges, key=lambda edge: edge.length())
    return (edge.x1 + edge.x2) // 2, top, edge
"""


def edit(gds, target, body):
    script = EDIT + body + "\nlayout.write(sys.argv[2])\n"
    result = subprocess.run([PYTHON_EXE, "-c", script, str(gds), str(target), str(ROOT / "layout"),
                             CELL, str(RULES)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_rules_fit_the_generated_cell(baseline):
    assert baseline.returncode in (0, 1), baseline.stderr
    assert all(line.startswith(f"{CELL}: ") for line in baseline.stderr.splitlines()), baseline.stderr


def test_generated_cell_is_clean(baseline):
    assert baseline.returncode == 0, baseline.stderr
    assert "clean" in baseline.stdout


def test_removed_shield_piece_fails(generated, baseline, rules, tmp_path):
    shield = next(entry for entry in rules["shield"] if entry["net"] == "CC_A" and entry["route"] == "Metal4")
    changed = edit(generated, tmp_path / "cut.gds", """
shield = next(entry for entry in rules["shield"] if entry["net"] == "CC_A" and entry["route"] == "Metal4")
nets = checker.Nets(layout, cell)
route = nets.shapes("CC_A", shield["route"])
covered = route & nets.shapes(shield["by"], shield["above"])
piece = max(covered.each(), key=lambda piece: checker.run_length(piece)).bbox()
half = round((shield["via_zone_um"] + 1.0) / 2 / dbu)
centre = piece.center()
if piece.height() > piece.width():
    window = db.Box(piece.left - 100, centre.y - half, piece.right + 100, centre.y + half)
else:
    window = db.Box(centre.x - half, piece.bottom - 100, centre.x + half, piece.top + 100)
replace(shield["above"], own(shield["above"]) - db.Region(window))
hit = (route & db.Region(window)).bbox().center()
print(json.dumps([hit.x * dbu, hit.y * dbu]))
""")
    result = check(tmp_path / "cut.gds", RULES)
    assert result.returncode == 1
    title = f"shield CC_A on {shield['route']}: "
    found = [line for line in violations(result, title) if f"on {shield['above']} " in line]
    assert any(near(line, changed, 1.0) for line in found), result.stderr
    assert not any(near(line, changed, 1.0) for line in violations(baseline, title))


def test_gap_in_ring_fails(generated, tmp_path):
    changed = edit(generated, tmp_path / "gap.gds", """
x, top, edge = top_side(ring())
window = db.Region(db.Box(x - 500, top - 800, x + 500, top + 200))
for name in ("Activ", "pSD", "Metal1", "Cont"):
    replace(name, own(name) - window)
print(json.dumps([x * dbu, top * dbu]))
""")
    result = check(tmp_path / "gap.gds", RULES)
    assert result.returncode == 1
    found = violations(result, "ring: open")
    assert found, result.stderr
    assert all(near(line, changed, 2.0) for line in found), result.stderr


def test_device_outside_ring_fails(generated, baseline, rules, tmp_path):
    name = rules["ring"]["enclose"][0]
    edit(generated, tmp_path / "moved.gds", f"""
box = cell.bbox()
for instance in cell.each_inst():
    if instance.property(checker.INSTANCE_NAME) == {name!r}:
        instance.transform(db.Trans(db.Vector(box.width() + 20000, 0)))
print("[]")
""")
    result = check(tmp_path / "moved.gds", RULES)
    assert result.returncode == 1
    assert violations(result, f"device {name} at"), result.stderr
    assert not violations(baseline, f"device {name} at")


def test_ring_without_contacts_along_one_side_fails(generated, baseline, tmp_path):
    changed = edit(generated, tmp_path / "bare.gds", """
loop = ring()
x, top, edge = top_side(loop)
side = db.Region(db.Box(edge.x1, top - 600, edge.x2, top + 100))
replace("Cont", own("Cont").not_interacting(side))
box = loop.bbox()
print(json.dumps([box.left * dbu, box.right * dbu, top * dbu]))
""")
    left, right, top = changed
    result = check(tmp_path / "bare.gds", RULES)
    assert result.returncode == 1
    found = [line for line in violations(result, "without contacts")
             if left < place(line)[0] < right and abs(place(line)[1] - top) < 1.0]
    assert found, result.stderr
    stretch = float(re.search(r"ring: (\d+\.\d+) um without contacts", found[0]).group(1))
    assert stretch > 0.8 * (right - left)
    assert not violations(baseline, "without contacts")


def test_ring_cut_off_from_its_net_fails(generated, baseline, rules, tmp_path):
    # Metal1 is cleared in a moat round the ring and Via1 over it is dropped.
    edit(generated, tmp_path / "loose.gds", """
loop = ring()
replace("Metal1", own("Metal1") - (loop.sized(600) - loop.sized(50)))
replace("Via1", own("Via1").not_interacting(loop))
print("[]")
""")
    result = check(tmp_path / "loose.gds", RULES)
    assert result.returncode == 1
    net = rules["ring"]["net"]
    assert violations(result, f"is not tied to {net}"), result.stderr
    assert not violations(baseline, "is not tied")


# ---- inputs that cannot be checked -----------------------------------------
def faulty_rules(tmp_path, old, new):
    text = RULES.read_text()
    assert old in text
    path = tmp_path / "faulty.rules.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "absent.gds", RULES)
    assert result.returncode == 2 and "missing GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = check(path, RULES)
    assert result.returncode == 2 and "cannot read" in result.stderr


def test_gds_without_the_cell_fails(generated):
    result = check(generated, RULES, cell="nocell")
    assert result.returncode == 2 and "holds no cell nocell" in result.stderr


def test_rules_of_another_cell_fail(generated):
    result = check(generated, CASES / "block.rules.toml")
    assert result.returncode == 2 and "rules of cell block" in result.stderr


def test_missing_rules_fail(generated, tmp_path):
    result = check(generated, tmp_path / "absent.rules.toml")
    assert result.returncode == 2 and "missing rules" in result.stderr


def test_garbled_rules_fail(generated):
    result = check(generated, CASES / "garbled.rules.toml")
    assert result.returncode == 2 and "cannot parse" in result.stderr


def test_rules_without_a_key_fail(generated, tmp_path):
    rules = faulty_rules(tmp_path, "contact_gap_um", "# contact_gap_um")
    result = check(generated, rules)
    assert result.returncode == 2 and "ring lacks key contact_gap_um" in result.stderr


def test_rules_with_an_unknown_layer_fail(generated, tmp_path):
    rules = faulty_rules(tmp_path, 'above       = "Metal5"', 'above       = "Metal9"')
    result = check(generated, rules)
    assert result.returncode == 2 and "unknown layer Metal9" in result.stderr


def test_rules_with_an_absent_instance_fail(generated, rules, tmp_path):
    name = rules["ring"]["enclose"][0]
    faulty = faulty_rules(tmp_path, f'"{name}"', '"M99"')
    result = check(generated, faulty)
    assert result.returncode == 2 and "has no instance M99" in result.stderr


def test_rules_with_a_bad_length_fail(generated, tmp_path):
    rules = faulty_rules(tmp_path, "via_zone_um = ", "via_zone_um = -")
    result = check(generated, rules)
    assert result.returncode == 2 and "via_zone_um must be a positive length" in result.stderr


# ---- limits on a small cell ------------------------------------------------
# Cell block: a p+ ring on the centre line (0, 0)-(20, 20) with contacts at a
# 0.34 um pitch and one gap on its bottom side, tied to the VSS Metal2 strip
# by Via1; device M1 inside; route SIG on Metal4 from x = 30 to 50 at y = 10
# under VSS Metal5 and over VSS Metal3 with a gap centred at x = 40; RZ.
BLOCK = """
import json
import sys
import klayout.db as db

options = {"contact_gap": 0.18, "device_x": 8.0, "shield_gap": 0.0, "terminal_x": 60.0, "short": False}
options.update(json.loads(sys.argv[2]))
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")


def draw(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x0, y0, x1, y1))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer, 25)).insert(db.DText(text, x, y))


def place(name, child, x, y):
    instance = top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    instance.set_property(61, name)


# ring
for layer, half in ((1, 0.25), (14, 0.25), (8, 0.18)):
    draw(top, layer, -half, -half, 20 + half, half)
    draw(top, layer, -half, 20 - half, 20 + half, 20 + half)
    draw(top, layer, -half, -half, half, 20 + half)
    draw(top, layer, 20 - half, -half, 20 + half, 20 + half)
starts = []
start = -0.08
while start + 0.16 <= 20.08:
    starts.append(start)
    start += 0.34
for start in starts:
    draw(top, 6, start, 19.92, start + 0.16, 20.08)
    draw(top, 6, -0.08, start, 0.08, start + 0.16)
    draw(top, 6, 19.92, start, 20.08, start + 0.16)
edge = 8.0
start = edge - 0.16
while start >= -0.08:
    draw(top, 6, start, -0.08, start + 0.16, 0.08)
    start -= 0.34
start = edge + options["contact_gap"]
while start + 0.16 <= 20.08:
    draw(top, 6, start, -0.08, start + 0.16, 0.08)
    start += 0.34

# VSS tie
draw(top, 10, -0.3, -0.3, 52.0, 0.3)
draw(top, 19, 2.0, -0.1, 2.2, 0.1)
label(10, "VSS", 45.0, 0.0)

# devices
device = layout.create_cell("device")
draw(device, 1, 0, 0, 4, 3)
place("M1", device, options["device_x"], 8.0)
resistor = layout.create_cell("resistor")
draw(resistor, 128, 0, 0, 6, 3)
place("RZ", resistor, options["terminal_x"], 8.5)

# route and its shield
draw(top, 50, 30.0, 9.7, 50.0, 10.3)
label(50, "SIG", 31.0, 10.0)
gap = options["shield_gap"]
if gap > 0:
    draw(top, 30, 29.0, 9.0, 40.0 - gap / 2, 11.0)
    draw(top, 30, 40.0 + gap / 2, 9.0, 51.0, 11.0)
else:
    draw(top, 30, 29.0, 9.0, 51.0, 11.0)
draw(top, 67, 29.0, 9.0, 51.0, 11.0)
for x in (29.2, 50.2):
    draw(top, 10, x, -0.3, x + 0.6, 9.8)
    draw(top, 29, x + 0.1, 9.3, x + 0.5, 9.7)
for x in (29.0, 50.4):
    draw(top, 50, x, 9.0, x + 0.6, 9.5)
    draw(top, 49, x + 0.1, 9.1, x + 0.5, 9.4)
    draw(top, 66, x + 0.1, 9.1, x + 0.5, 9.4)
if options["short"]:
    draw(top, 50, 29.3, 9.4, 30.1, 10.0)

layout.write(sys.argv[1])
"""


def block(tmp_path, **options):
    path = tmp_path / "block.gds"
    subprocess.run([PYTHON_EXE, "-c", BLOCK, str(path), json.dumps(options)], check=True, timeout=60)
    return check(path, CASES / "block.rules.toml", cell="block")


def test_block_is_clean(tmp_path):
    result = block(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("check_layout: block clean")


@pytest.mark.parametrize("gap, fails", [(0.95, False), (1.05, True)])
def test_contact_gap_limit(tmp_path, gap, fails):
    result = block(tmp_path, contact_gap=gap)
    assert result.returncode == int(fails), result.stderr
    if fails:
        line, = violations(result)
        assert "1.050 um without contacts" in line and near(line, (8.525, 0.0), 0.1)


@pytest.mark.parametrize("gap, fails", [(1.95, False), (2.05, True)])
def test_via_zone_limit(tmp_path, gap, fails):
    result = block(tmp_path, shield_gap=gap)
    assert result.returncode == int(fails), result.stderr
    if fails:
        line, = violations(result)
        assert "shield SIG on Metal4: 2.050 um without VSS on Metal3" in line
        assert near(line, (40.0, 10.0), 0.01)


@pytest.mark.parametrize("x, fails", [(15.81, False), (15.83, True)])
def test_device_at_the_ring_edge(tmp_path, x, fails):
    result = block(tmp_path, device_x=x)
    assert result.returncode == int(fails), result.stderr
    if fails:
        line, = violations(result)
        assert "device M1 at (15.830, 8.000; 19.830, 11.000) um lies outside the ring" in line


def test_terminal_exempts_its_bbox(tmp_path):
    result = block(tmp_path, shield_gap=5.0, terminal_x=37.0)
    assert result.returncode == 0, result.stderr


# RZ's bbox, grown by the reach of 0.5 um, leaves 1.95 or 2.05 um of the
# 5 um bare stretch (37.5 to 42.5 um) uncovered.
@pytest.mark.parametrize("x, fails", [(39.95, False), (40.05, True)])
def test_terminal_reach_limit(tmp_path, x, fails):
    result = block(tmp_path, shield_gap=5.0, terminal_x=x)
    assert result.returncode == int(fails), result.stderr
    if fails:
        line, = violations(result)
        assert "2.050 um without VSS on Metal3" in line


def test_shield_shorted_to_its_net_fails(tmp_path):
    result = block(tmp_path, short=True)
    assert result.returncode == 1
    line, = violations(result, "net SIG is shorted to VSS")
    assert near(line, (45.0, 0.0), 0.01)
