# ----------------------------------------------------------------------------
# test_nwell.py  n-well measurement and its stand-in check
# ----------------------------------------------------------------------------
import json
import math
import os
import subprocess
from pathlib import Path

import pytest

from domgm import nwell

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
MEASURE = ROOT / "layout" / "measure_well.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / nwell.KIT_LIB


# ---- drawn wells -----------------------------------------------------------
# Writes a cell "top" with one device instance per (name, box) and NWell
# rectangles on the given layer, all in um.
DRAW = """
import json
import sys
import klayout.db as db

spec = json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
device = layout.create_cell("device")
device.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 2, 1))
for name, x, y in spec["devices"]:
    instance = top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    instance.set_property(61, name)
layer = layout.layer(*spec["layer"])
for box in spec["wells"]:
    top.shapes(layer).insert(db.DBox(*box))
layout.write(sys.argv[1])
"""


def draw(path, wells, devices=(("M1", 1, 1),), layer=(31, 0)):
    spec = {"wells": wells, "devices": devices, "layer": layer}
    subprocess.run([PYTHON_EXE, "-c", DRAW, str(path), json.dumps(spec)], check=True,
                   capture_output=True, timeout=60)
    return path


def measure(gds, *devices, layers=None, cell="top"):
    command = [PYTHON_EXE, str(MEASURE), str(gds), cell, *(devices or ("M1",)),
               "--json", str(Path(gds).with_suffix(".json"))]
    if layers:
        command += ["--layers", str(layers)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


def test_known_rectangle(tmp_path):
    gds = draw(tmp_path / "well.gds", [[0, 0, 10, 4], [20, 0, 23, 3]])
    result = measure(gds)
    assert result.returncode == 0, result.stderr
    well = json.loads(gds.with_suffix(".json").read_text())
    assert well["area_um2"] == pytest.approx(40.0)
    assert well["perimeter_um"] == pytest.approx(28.0)
    assert (well["length_um"], well["width_um"]) == (pytest.approx(10.0), pytest.approx(4.0))
    assert well["layer"] == "31/0"


def test_touching_rectangles_merge(tmp_path):
    gds = draw(tmp_path / "well.gds", [[0, 0, 10, 4], [10, 0, 12, 4]])
    result = measure(gds)
    assert result.returncode == 0, result.stderr
    well = json.loads(gds.with_suffix(".json").read_text())
    assert (well["area_um2"], well["perimeter_um"]) == (pytest.approx(48.0), pytest.approx(32.0))


def test_missing_layer_fails(tmp_path):
    gds = draw(tmp_path / "well.gds", [[0, 0, 10, 4]], layer=(32, 0))
    result = measure(gds)
    assert result.returncode == 2
    assert "31/0" in result.stderr


def test_layer_map_without_nwell_fails(tmp_path):
    gds = draw(tmp_path / "well.gds", [[0, 0, 10, 4]])
    layers = tmp_path / "layers.lyp"
    layers.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                      "<source>1/0@1</source></properties></layer-properties>")
    result = measure(gds, layers=layers)
    assert result.returncode == 2
    assert "NWell.drawing" in result.stderr


def test_garbled_layer_map_fails(tmp_path):
    gds = draw(tmp_path / "well.gds", [[0, 0, 10, 4]])
    layers = tmp_path / "layers.lyp"
    layers.write_text("<layer-properties><properties>")
    assert measure(gds, layers=layers).returncode == 2


def test_missing_gds_fails(tmp_path):
    result = measure(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "missing GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "well.gds"
    gds.write_bytes(b"not a stream file")
    assert measure(gds).returncode == 2


def test_missing_device_fails(tmp_path):
    gds = draw(tmp_path / "well.gds", [[0, 0, 10, 4]])
    result = measure(gds, "M1", "M2")
    assert result.returncode == 2
    assert "M2" in result.stderr


def test_devices_in_separate_wells_fail(tmp_path):
    gds = draw(tmp_path / "well.gds", [[0, 0, 10, 4], [20, 0, 30, 4]],
               devices=(("M1", 1, 1), ("M2", 21, 1)))
    result = measure(gds, "M1", "M2")
    assert result.returncode == 2
    assert "0 wells" in result.stderr


RECTANGLE = """
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, %r)
import measure_well
print(*measure_well.rectangle(float(sys.argv[1]), float(sys.argv[2])))
""" % str(ROOT / "layout")


def rectangle(area, perimeter):
    result = subprocess.run([PYTHON_EXE, "-c", RECTANGLE, str(area), str(perimeter)], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return tuple(float(side) for side in result.stdout.split())


def test_rectangle_of_area_and_perimeter():
    assert rectangle(40.0, 28.0) == (pytest.approx(10.0), pytest.approx(4.0))
    assert rectangle(16.0, 16.0) == (pytest.approx(4.0), pytest.approx(4.0))


def test_no_rectangle_fails():
    result = subprocess.run([PYTHON_EXE, "-c", RECTANGLE, "16.1", "16"], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "no rectangle" in result.stderr


# ---- kit diode -------------------------------------------------------------
def test_spice_numbers():
    assert nwell.evaluate("2.1u", {}) == pytest.approx(2.1e-6)
    assert nwell.evaluate("3meg", {}) == pytest.approx(3e6)
    assert nwell.evaluate("'(1+xds)*1e-18'", {"xds": 2.0}) == pytest.approx(3e-18)
    with pytest.raises(nwell.WellError):
        nwell.evaluate("ln(xds)", {"xds": 0.0})
    with pytest.raises(nwell.WellError):
        nwell.evaluate("1 +", {})


def test_kit_diode_of_the_pair_well():
    diodes, models = nwell.read_diode(KIT, 61.82, 23.4)
    area = next(diode for diode in diodes if diode.model == "doutcaparea_mod")
    assert (area.area, area.pj) == (pytest.approx(1446.588), pytest.approx(170.44))
    assert models["doutcaparea_mod"]["cj"] == pytest.approx(70.13e-18)
    assert models["doutcaparea_mod"]["cjsw"] == pytest.approx(471.3008e-18)

    # cj A + cjsw P + the corner term (389.8354 aF/um over 14.4 um) at 0 V
    zero = 70.13e-18 * 1446.588 + 471.3008e-18 * 170.44 + 389.8354e-18 * 14.4
    assert nwell.capacitance(diodes, models, 0.0) == pytest.approx(zero, rel=1e-9)
    assert nwell.capacitance(diodes, models, 0.766) == pytest.approx(132.5e-15, rel=2e-3)


@pytest.mark.parametrize("simulated, agreed", [
    (101.0, True), (99.0, True), (101.01, False), (98.99, False), (float("nan"), False),
])
def test_simulated_well_agrees_with_the_formula(simulated, agreed):
    assert nwell.agrees(simulated, 100.0) is agreed


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(nwell.WellError, match="missing kit library"):
        nwell.read_diode(tmp_path / "absent.lib", 10, 4)


def test_library_without_the_diode_fails(tmp_path):
    library = tmp_path / "diodes.lib"
    library.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(nwell.WellError, match="expected once"):
        nwell.read_diode(library, 10, 4)


SYNTHETIC = """* synthetic well diode
.subckt ddnwpsub NWell bn
.params l=3u w=3u ab=(w*l) pb=(w+l)*2 xd={xd} scaling=1e-6
+abus=ab/(scaling*scaling) pbs=pb/scaling xds=xd/scaling
.if (xds<0.6)
dnear bn NWell near_mod area=abus pj=pbs
.else
dfar bn NWell far_mod area=abus pj=pbs
.endif
.model near_mod d tnom=27 level=1 cj=1e-15 mj=0.5 vj=1 cjsw=2e-15 mjsw=0.5 php=3
.model far_mod d tnom=27 level=1 cj=4e-15 mj=0.5 vj=1 bv='ln(xds)'
.ends ddnwpsub
"""


@pytest.mark.parametrize("xd, model", [("0", "near_mod"), ("1u", "far_mod")])
def test_branch_of_the_diode(tmp_path, xd, model):
    library = tmp_path / "diodes.lib"
    library.write_text(SYNTHETIC.format(xd=xd))
    diodes, models = nwell.read_diode(library, 10, 4)
    assert [diode.model for diode in diodes] == [model]
    assert (diodes[0].area, diodes[0].pj) == (pytest.approx(40.0), pytest.approx(28.0))


def test_depletion_formula(tmp_path):
    library = tmp_path / "diodes.lib"
    library.write_text(SYNTHETIC.format(xd="0"))
    diodes, models = nwell.read_diode(library, 10, 4)
    # 40 fF / sqrt(1 + 3/1) + 56 fF / sqrt(1 + 3/3)
    assert nwell.capacitance(diodes, models, 3.0) == pytest.approx(20e-15 + 56e-15 / math.sqrt(2))
    assert nwell.capacitance(diodes, models, 0.0) == pytest.approx(96e-15)
    with pytest.raises(nwell.WellError, match="reverse-biased"):
        nwell.capacitance(diodes, models, -1e-6)


def test_model_without_grading_fails(tmp_path):
    library = tmp_path / "diodes.lib"
    library.write_text(SYNTHETIC.format(xd="0").replace(" mjsw=0.5", ""))
    diodes, models = nwell.read_diode(library, 10, 4)
    with pytest.raises(nwell.WellError, match="mjsw"):
        nwell.capacitance(diodes, models, 1.0)


# ---- netlist copy ----------------------------------------------------------
NETLIST = """** sch_path: x
.subckt amp INP OUT VDD VSS
*.PININFO INP:I OUT:O VDD:B VSS:B
XM1 OUT INP TAIL TAIL sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
"""


def test_well_goes_inside_the_cell():
    text = nwell.add_well(NETLIST, "amp", "TAIL", "VSS", ["DX VSS TAIL m area=1"])
    lines = text.splitlines()
    assert lines.index("DX VSS TAIL m area=1") == lines.index(".ends") - 1


@pytest.mark.parametrize("netlist, cell, message", [
    (NETLIST, "other", "0 times"),
    (NETLIST.replace(".ends\n", ""), "amp", "no .ends"),
    (NETLIST.replace("TAIL", "SRC"), "amp", "no net TAIL"),
])
def test_netlist_that_cannot_take_the_well_fails(netlist, cell, message):
    with pytest.raises(nwell.WellError, match=message):
        nwell.add_well(netlist, cell, "TAIL", "VSS", ["DX VSS TAIL m"])


def test_bench_sums_the_capacitive_diodes():
    diodes, models = nwell.read_diode(KIT, 61.82, 23.4)
    deck = nwell.well_bench("miller_ota", "TAIL", diodes, models)
    assert "@d.xdut.dnwell_doutcapcorner[cd] + @d.xdut.dnwell_doutcaparea[cd]" in deck
    assert "v(xdut.tail)" in deck
    assert "dsub_mod" not in deck


# ---- configuration and figures ---------------------------------------------
def test_benches_are_the_rendered_decks():
    _, cell, decks, limits = nwell.read_config(ROOT / "signoff" / "miller_ota.toml")
    assert decks["slew"] == "design/miller_ota/benches/slew.sp"
    rows = nwell.rows_of(limits, ["ac", "cmrr", "slew"])
    assert rows["phase_margin"]["count"] == 21
    assert rows["slew_rate"]["count"] == 7
    assert "offset_sigma" not in rows


def test_bench_without_a_row_fails():
    _, _, _, limits = nwell.read_config(ROOT / "signoff" / "miller_ota.toml")
    with pytest.raises(nwell.WellError, match="no row"):
        nwell.rows_of(limits, ["ac", "well"])


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(nwell.WellError, match="missing configuration"):
        nwell.read_config(tmp_path / "absent.toml")


LOWER = {"min": 55, "max": None, "unit": "deg", "count": 2}
UPPER = {"min": None, "max": 5, "unit": "mV", "count": 2}


@pytest.mark.parametrize("limit, value, missed", [
    (LOWER, 55.0, False), (LOWER, 54.999, True),
    (UPPER, 5.0, False), (UPPER, 5.001, True),
])
def test_limits(limit, value, missed):
    assert nwell.misses(limit, value) is missed


@pytest.mark.parametrize("values", [{"a": 57.0, "b": 54.5}, {"b": 54.5, "a": 57.0}])
def test_worst_of_a_lower_limit(values):
    assert nwell.worst(LOWER, values) == ("b", 54.5)


@pytest.mark.parametrize("values", [{"a": 0.3, "b": 0.5}, {"b": 0.5, "a": 0.3}])
def test_worst_of_an_upper_limit(values):
    assert nwell.worst(UPPER, values) == ("b", 0.5)


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_figures_at_every_point(tmp_path):
    path = values_file(tmp_path / "values.csv", ["phase_margin,tt,60.1,deg,schematic",
                                                 "phase_margin,ss,58.2,deg,schematic"])
    assert nwell.figures(path, {"phase_margin": LOWER}) == {"phase_margin": {"tt": 60.1, "ss": 58.2}}


def test_missing_figure_fails(tmp_path):
    path = values_file(tmp_path / "values.csv", ["phase_margin,tt,60.1,deg,schematic"])
    with pytest.raises(nwell.WellError, match="1 values, expected 2"):
        nwell.figures(path, {"phase_margin": LOWER})


def test_garbled_figures_fail(tmp_path):
    path = values_file(tmp_path / "values.csv", ["phase_margin,tt,sixty,deg,schematic",
                                                 "phase_margin,ss,58.2,deg,schematic"])
    with pytest.raises(nwell.WellError):
        nwell.figures(path, {"phase_margin": LOWER})
    with pytest.raises(nwell.WellError, match="missing"):
        nwell.figures(tmp_path / "absent.csv", {"phase_margin": LOWER})


def test_printed_figures():
    stdout = "ac tt ibias=9u: pm_deg=60\nwell tt: tail_v=0.7658, well_ff=132.46\nwell ss: tail_v=0.85, well_ff=117.4\n"
    found = nwell.printed(stdout, "well", ("tail_v", "well_ff"))
    assert found == {"tt": {"tail_v": 0.7658, "well_ff": 132.46}, "ss": {"tail_v": 0.85, "well_ff": 117.4}}
    with pytest.raises(nwell.WellError):
        nwell.printed("well tt: tail_v=0.7658\n", "well", ("tail_v", "well_ff"))
    with pytest.raises(nwell.WellError):
        nwell.printed("well tt: tail_v=0.7658, well_ff=nope\n", "well", ("tail_v", "well_ff"))


def test_check_without_well_figures_fails(tmp_path, capsys):
    status = nwell.main([str(ROOT / "signoff" / "miller_ota.toml"), "ac",
                         "--well", str(tmp_path / "absent.json"), "--out", str(tmp_path / "out")])
    assert status == 2
    assert "well figures" in capsys.readouterr().err


# ---- pending misses --------------------------------------------------------
def test_pending_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("miller_ota:spec:ugb   9 uA miss\n"
                       "domgm:miss:nwell.phase_margin  54.56 deg at ff_cold_rc ibias=11u\n"
                       "\n"
                       "domgm:miss:nwell_other  not a row of the check\n")
    assert nwell.listed_rows(pending) == {"phase_margin"}


def test_garbled_pending_key_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("domgm:miss:nwell.Phase-Margin  garbled\n")
    with pytest.raises(nwell.WellError, match="garbled"):
        nwell.listed_rows(pending)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(nwell.WellError, match="missing pending"):
        nwell.listed_rows(tmp_path / "absent")


def test_only_listed_rows_are_excused():
    failed = [("phase_margin", "ff_cold_rc ibias=11u"), ("slew_rate", "ss_hot_rc")]
    known, open_misses = nwell.split_misses(failed, {"phase_margin"})
    assert known == ["phase_margin at ff_cold_rc ibias=11u"]
    assert open_misses == ["slew_rate at ss_hot_rc"]
    known, open_misses = nwell.split_misses(failed, set())
    assert not known and len(open_misses) == 2
