# ----------------------------------------------------------------------------
# test_gmid.py  gm/ID table keys, parsing and lookup on synthetic tables
# ----------------------------------------------------------------------------
import dataclasses
import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from domgm import cli
from domgm.gmid import build, lookup

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# ---- cache key -------------------------------------------------------------
def copy_kit(folder, files=build.MODEL_FILES + (build.SPICEINIT,)):
    """Model files and .spiceinit of the kit, copied into a temporary PDK."""
    kit = Path(folder) / "ihp-sg13g2"
    for relative in files:
        target = kit / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / relative, target)
    return kit


def test_unchanged_files_give_the_same_key(tmp_path):
    first = build.table_key(kit=KIT)
    assert build.table_key(kit=KIT) == first
    assert build.table_key(kit=copy_kit(tmp_path)) == first
    assert len(first) == 64


@pytest.mark.parametrize("relative", build.MODEL_FILES)
def test_changed_model_file_gives_a_new_key(tmp_path, relative):
    kit = copy_kit(tmp_path)
    before = build.table_key(kit=kit)
    with open(kit / relative, "ab") as stream:
        stream.write(b"\n* changed\n")
    assert build.table_key(kit=kit) != before


@pytest.mark.parametrize("relative", build.MODEL_FILES)
def test_missing_model_file_is_named(tmp_path, relative):
    kit = copy_kit(tmp_path)
    (kit / relative).unlink()
    with pytest.raises(build.BuildError, match=f"missing model file .*{Path(relative).name}"):
        build.table_key(kit=kit)


def test_missing_model_file_fails_the_build(tmp_path):
    kit = copy_kit(tmp_path)
    (kit / build.MODEL_FILES[2]).unlink()
    with pytest.raises(build.BuildError, match="sg13g2_moslv_parm.lib"):
        build.build_tables(build.Grid(lengths=(1.0,), vsb=(0.0,)), kit=kit,
                           cache=tmp_path / "cache", progress=None)
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())


def test_tables_command_names_the_missing_file(tmp_path, monkeypatch, capsys):
    kit = copy_kit(tmp_path / "pdk")
    (kit / build.MODEL_FILES[0]).unlink()
    monkeypatch.setenv("PDK_ROOT", str(kit.parent))
    assert cli.main(["tables", "--cache", str(tmp_path / "cache")]) == 1
    assert "missing model file" in capsys.readouterr().err
    assert not (tmp_path / "cache").exists()


def test_changed_sweep_definition_gives_a_new_key():
    assert build.table_key(build.Grid(lengths=(0.13, 0.5)), KIT) != build.table_key(kit=KIT)
    assert build.table_key(build.Grid(fingers=1), KIT) != build.table_key(kit=KIT)


def test_key_follows_the_cache_variable(tmp_path, monkeypatch):
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "xdg"))
    assert build.cache_root() == tmp_path / "xdg" / "domgm"
    monkeypatch.delenv("XDG_CACHE_HOME")
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    assert build.cache_root() == tmp_path / "home" / ".cache" / "domgm"


# ---- sweep definition ------------------------------------------------------
def test_full_grid_counts():
    grid = build.FULL_GRID
    assert len(grid.sweeps()) == 2310
    assert len(grid.vgs) == 121 and grid.vgs[0] == 0.0 and grid.vgs[-1] == 1.2
    assert grid.vds[:3] == (0.01, 0.05, 0.1) and grid.vds[-1] == 1.2 and len(grid.vds) == 25
    assert grid.vsb == (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
    assert grid.width == 10.0


def test_every_grid_length_is_legal():
    """Grid lengths inside the kit's drawn-length range of both devices."""
    tech = KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    params = json.loads(tech.read_text())["techParams"]
    for device in ("nmos", "pmos"):
        low = float(params[f"{device}_minL"].rstrip("u"))
        high = float(params[f"{device}_maxL"].rstrip("u"))
        assert (low, high) == (0.13, 10.0)
        assert all(low <= length <= high for length in build.FULL_GRID.lengths)


def test_vds_grid_splits_into_single_and_nested_runs():
    runs = build.vds_runs(list(build.FULL_GRID.vds))
    assert [len(run) for run in runs] == [1, 24]
    assert build.vds_runs([0.01, 0.6, 1.2]) == [[0.01], [0.6], [1.2]]


def test_pmos_deck_uses_negative_voltages():
    sweep = build.Sweep("sg13_lv_pmos", "mos_ss", -40, 0.75, 0.3)
    text = build.deck(sweep, build.FULL_GRID, KIT)
    assert "dc Vg 0 -1.2 -0.01 Vd -0.05 -1.2 -0.05" in text
    assert "alter Vd dc = -0.01" in text
    assert "Vb b 0 0.3" in text
    assert "mos_ss" in text and ".temp -40" in text
    assert "w=10u l=0.75u ng=2" in text


def test_ideal_time():
    assert build.ideal_time(2310, 0.3, 8) == pytest.approx(86.625)
    assert build.ideal_time(10, 2.0, 1) == pytest.approx(20.0)


# ---- sweep output ----------------------------------------------------------
SMALL = build.Grid(vgs=(0.0, 0.5, 1.0), vds=(0.1, 0.2), opvars=("ids", "gm"))


def sweep_text(columns=("ids", "gm"), rows=None, drain=(0.1, 0.2)):
    header = "v-sweep v(d) " + " ".join(f"@n.x1.nsg13_lv_nmos[{name}]" for name in columns)
    if rows is None:
        rows = [f"{gate} {vds} " + " ".join("1e-6" for _ in columns)
                for vds in drain for gate in (0.0, 0.5, 1.0)]
    return "\n".join([header] + rows) + "\n"


def test_sweep_output_parses():
    values = build.parse_run(sweep_text(), SMALL, [0.1, 0.2], 1, "case")
    assert values.shape == (2, 3, 2)


def test_missing_quantity_fails_with_its_name():
    with pytest.raises(build.BuildError, match="lacks gm"):
        build.parse_run(sweep_text(columns=("ids",)), SMALL, [0.1, 0.2], 1, "case")


def test_unparsed_line_fails():
    rows = sweep_text().splitlines()[1:]
    rows[3] = "0.0 0.2 1e-6 garbled"
    with pytest.raises(build.BuildError, match="unparsed"):
        build.parse_run(sweep_text(rows=rows), SMALL, [0.1, 0.2], 1, "case")


def test_short_output_fails():
    rows = sweep_text().splitlines()[1:-1]
    with pytest.raises(build.BuildError, match="5 rows"):
        build.parse_run(sweep_text(rows=rows), SMALL, [0.1, 0.2], 1, "case")


def test_empty_output_fails():
    with pytest.raises(build.BuildError, match="empty"):
        build.parse_run("", SMALL, [0.1, 0.2], 1, "case")


def test_wrong_drain_voltage_fails():
    with pytest.raises(build.BuildError, match="differ from the grid"):
        build.parse_run(sweep_text(drain=(0.1, 0.25)), SMALL, [0.1, 0.2], 1, "case")


def test_non_positive_current_fails():
    raw = np.ones((2, 3, len(build.OPVARS)))
    raw[1, 2, 0] = 0.0
    with pytest.raises(build.BuildError, match="not positive"):
        build.derive(raw, build.FULL_GRID, "case")


def test_derived_quantities():
    raw = np.arange(1, len(build.OPVARS) + 1, dtype=float).reshape(1, 1, -1)
    value = dict(zip(build.OPVARS, raw[0, 0]))
    derived = dict(zip(build.QUANTITIES, build.derive(raw, build.FULL_GRID, "case")[:, 0, 0]))
    assert derived["id_w"] == pytest.approx(value["ids"] / 10)
    assert derived["gm_id"] == pytest.approx(value["gm"] / value["ids"])
    assert derived["cgd_w"] == pytest.approx((value["cgd"] + value["cgdol"]) / 10)
    assert derived["cdd_w"] == pytest.approx((value["cdd"] + value["cgdol"] + value["cjd"]) / 10)
    assert derived["css_w"] == pytest.approx((value["css"] + value["cgsol"] + value["cjs"]) / 10)
    assert derived["cgg_w"] == pytest.approx((value["cgg"] + value["cgsol"] + value["cgdol"]) / 10)
    assert derived["ft"] == pytest.approx(value["fug"])
    assert derived["sfl_w"] == pytest.approx(value["sfl"] / 10)


# ---- lookup on a synthetic table -------------------------------------------
GRID = build.Grid(devices=("sg13_lv_nmos",), corners=("mos_tt",), temperatures=(27,),
                  lengths=(0.13, 0.5, 5.0), vgs=build._steps(0.0, 1.2, 0.1),
                  vds=(0.01, 0.05, 0.6, 1.2), vsb=(0.0, 0.3, 0.6))


def synthetic_table(folder, peak=0.4, grid=GRID):
    """id_w linear in every axis, gm/ID a tent with its top at VGS = peak."""
    names = list(build.QUANTITIES)
    lengths, vsb, vds, vgs = (np.array(axis) for axis in (grid.lengths, grid.vsb, grid.vds, grid.vgs))
    data = np.zeros((len(names), len(lengths), len(vsb), len(vds), len(vgs)), dtype=np.float32)
    shape = np.ix_(lengths, vsb, vds, vgs)
    length, source, drain, gate = shape
    data[names.index("id_w")] = 1 + 2 * gate + 3 * drain - 4 * source + 0 * length
    data[names.index("gm_id")] = (25 - 50 * np.abs(gate - peak)) + 0 * (length + source + drain)
    data[names.index("gds_id")] = 1.0
    folder.mkdir(parents=True, exist_ok=True)
    np.save(folder / build.table_name("sg13_lv_nmos", "mos_tt", 27), data)
    manifest = {"key": "synthetic", "grid": grid.definition(),
                "quantities": {name: {} for name in names}}
    (folder / "manifest.json").write_text(json.dumps(manifest))
    return lookup.Table(folder, "sg13_lv_nmos", "mos_tt", 27)


@pytest.fixture
def table(tmp_path):
    return synthetic_table(tmp_path / "tables")


def test_interpolation_is_linear_in_every_axis(table):
    point = table.at(0.5, vgs=0.37, vds=0.33, vsb=0.17)
    assert point["id_w"] == pytest.approx(1 + 2 * 0.37 + 3 * 0.33 - 4 * 0.17, rel=1e-6)
    assert point["gm_w"] == pytest.approx(point["gm_id"] * point["id_w"])


def test_grid_edges_are_inside(table):
    assert table.at(5.0, vgs=1.2, vds=1.2, vsb=0.6)["id_w"] == pytest.approx(1 + 2.4 + 3.6 - 2.4)
    assert table.at(0.13, vgs=0.0, vds=0.01, vsb=0.0)["id_w"] == pytest.approx(1.03)


@pytest.mark.parametrize("request_args, axis", [
    ({"length": 0.12,  "vgs": 0.5,   "vds": 0.6,    "vsb": 0.0},   "L 0.12 um is not a grid length"),
    ({"length": 5.01,  "vgs": 0.5,   "vds": 0.6,    "vsb": 0.0},   "L 5.01 um is not a grid length"),
    ({"length": 0.4,   "vgs": 0.5,   "vds": 0.6,    "vsb": 0.0},   "L 0.4 um is not a grid length"),
    ({"length": 0.5,   "vgs": 0.5,   "vds": 0.0099, "vsb": 0.0},   r"VDS 0.0099 V is outside the grid \(0.01 to 1.2 V\)"),
    ({"length": 0.5,   "vgs": 0.5,   "vds": 1.2001, "vsb": 0.0},   r"VDS 1.2001 V is outside the grid \(0.01 to 1.2 V\)"),
    ({"length": 0.5,   "vgs": 0.5,   "vds": 0.6,    "vsb": -0.001}, r"VSB -0.001 V is outside the grid \(0 to 0.6 V\)"),
    ({"length": 0.5,   "vgs": 0.5,   "vds": 0.6,    "vsb": 0.6001}, r"VSB 0.6001 V is outside the grid \(0 to 0.6 V\)"),
    ({"length": 0.5,   "vgs": 1.201, "vds": 0.6,    "vsb": 0.0},   r"VGS 1.201 V is outside the grid \(0 to 1.2 V\)"),
    ({"length": 0.5,   "vgs": -0.01, "vds": 0.6,    "vsb": 0.0},   r"VGS -0.01 V is outside the grid \(0 to 1.2 V\)"),
])
def test_request_outside_the_grid_is_refused(table, request_args, axis):
    with pytest.raises(lookup.TableError, match=axis):
        table.at(**request_args)


@pytest.mark.parametrize("peak", [0.3, 0.8])
def test_gmid_lookup_takes_the_branch_above_the_peak(tmp_path, peak):
    table = synthetic_table(tmp_path / "tables", peak=peak)
    point = table.by_gmid(20.0, 0.5, vds=0.6, vsb=0.3)
    assert point["vgs"] == pytest.approx(peak + 0.1, abs=1e-6)
    assert point["gm_id"] == pytest.approx(20.0, rel=1e-6)


def test_gmid_at_the_branch_end_gives_the_top_vgs(table):
    point = table.by_gmid(25 - 50 * 0.8, 0.5, vds=0.6, vsb=0.0)
    assert point["vgs"] == pytest.approx(1.2, abs=1e-9)


def test_axis_of_one_point():
    assert lookup.bracket("VSB", np.array([0.0]), 0.0) == (0, 0.0)


def test_table_with_one_vsb_point(tmp_path):
    grid = dataclasses.replace(GRID, vsb=(0.0,))
    table = synthetic_table(tmp_path / "tables", grid=grid)
    point = table.at(0.5, 0.37, 0.33, 0)
    assert point["id_w"] == pytest.approx(1 + 2 * 0.37 + 3 * 0.33, rel=1e-6)


@pytest.mark.parametrize("target", [25.5, 25 - 50 * 0.8 - 0.5])
def test_gmid_outside_the_curve_is_refused(table, target):
    with pytest.raises(lookup.TableError, match=r"gm/ID .* is outside the table at L 0.5 um"):
        table.by_gmid(target, 0.5, vds=0.6, vsb=0.0)


def test_gmid_lookup_checks_its_axes(table):
    with pytest.raises(lookup.TableError, match="VSB 0.7 V is outside"):
        table.by_gmid(20.0, 0.5, vds=0.6, vsb=0.7)
    with pytest.raises(lookup.TableError, match="L 7 um is not a grid length"):
        table.by_gmid(20.0, 7.0, vds=0.6, vsb=0.0)


def test_unknown_corner_is_refused(tmp_path):
    synthetic_table(tmp_path / "tables")
    with pytest.raises(lookup.TableError, match="corner mos_xx is not in the tables"):
        lookup.Table(tmp_path / "tables", "sg13_lv_nmos", "mos_xx", 27)


def test_missing_table_file_fails(tmp_path):
    synthetic_table(tmp_path / "tables")
    (tmp_path / "tables" / build.table_name("sg13_lv_nmos", "mos_tt", 27)).unlink()
    with pytest.raises(lookup.TableError, match="missing table"):
        lookup.Table(tmp_path / "tables", "sg13_lv_nmos", "mos_tt", 27)


def test_load_without_tables_fails(tmp_path):
    with pytest.raises(lookup.TableError, match="no tables for key"):
        lookup.load("sg13_lv_nmos", "mos_tt", 27, kit=KIT, cache=tmp_path / "empty")
