# ----------------------------------------------------------------------------
# test_layout.py  reproducibility of the miller_ota layout
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = "build/gds/miller_ota.gds"


def build_layout(folder):
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "layout", folder / "layout")
    shutil.copytree(ROOT / "design", folder / "design")
    subprocess.run(["make", "--no-print-directory", "layout"], cwd=folder, check=True,
                   capture_output=True, timeout=600)
    return (folder / GDS).read_bytes()


def test_two_runs_give_the_same_gds(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    first.mkdir()
    second.mkdir()
    gds = build_layout(first)
    assert len(gds) > 0
    assert gds == build_layout(second)


# ---- LEF pin access --------------------------------------------------------
LEF = ROOT / "lef" / "miller_ota.lef"
ABOVE = {"Metal1": "Metal2", "Metal2": "Metal3", "Metal3": "Metal4", "Metal4": "Metal5",
         "Metal5": "TopMetal1", "TopMetal1": "TopMetal2", "TopMetal2": None}


def lef_rects(text):
    pins, obstructions = {}, []
    pin, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = words[1]
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rect = (layer, *map(float, words[1:5]))
            if pin is None:
                obstructions.append(rect)
            else:
                pins.setdefault(pin, []).append(rect)
    return pins, obstructions


def overlaps(a, b):
    return a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]


def test_every_port_has_an_open_pin_in_the_lef():
    pins, obstructions = lef_rects(LEF.read_text())
    assert set(pins) == {"INP", "INN", "OUT", "IBIAS", "VDD", "VSS"}
    for name, rects in pins.items():
        for rect in rects:
            above = ABOVE[rect[0]]
            blocked = [obstruction for obstruction in obstructions
                       if obstruction[0] in (rect[0], above) and overlaps(rect, obstruction)]
            assert not blocked, (name, rect, blocked)


def test_an_obstruction_over_a_pin_is_seen():
    text = LEF.read_text()
    pins, _ = lef_rects(text)
    layer, x0, y0, x1, y1 = pins["INP"][0]
    text = text.replace("  OBS\n", f"  OBS\n      LAYER TopMetal2 ;\n        RECT {x1 - 0.01} {y0} {x1 + 3} {y1} ;\n")
    pins, obstructions = lef_rects(text)
    assert any(overlaps(pins["INP"][0], obstruction) for obstruction in obstructions)


# ---- LEF pin directions ----------------------------------------------------
DIRECTIONS = {"INP": ("INPUT", "SIGNAL"), "INN": ("INPUT", "SIGNAL"), "IBIAS": ("INPUT", "SIGNAL"),
              "OUT": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


def pin_directions(text):
    """{pin: (DIRECTION, USE)} of a LEF macro; a pin lacking either reads None there."""
    result, pin = {}, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if len(words) >= 2 and words[0] == "PIN":
            pin = words[1]
            result[pin] = [None, None]
        elif len(words) >= 2 and words[0] == "END" and words[1] == pin:
            pin = None
        elif pin and len(words) >= 2 and words[0] in ("DIRECTION", "USE"):
            result[pin][0 if words[0] == "DIRECTION" else 1] = words[1]
    return {name: tuple(value) for name, value in result.items()}


def test_every_pin_carries_its_direction():
    assert pin_directions(LEF.read_text()) == DIRECTIONS


def test_a_pin_without_direction_is_seen():
    text = LEF.read_text().replace("    DIRECTION OUTPUT ;\n", "", 1)
    assert pin_directions(text)["OUT"] == (None, "SIGNAL")
