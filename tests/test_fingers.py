# ----------------------------------------------------------------------------
# test_fingers.py  capacitances at a device's own finger count
# ----------------------------------------------------------------------------
import dataclasses
import os
import tempfile
import time
from pathlib import Path

import numpy as np
import pytest

from domgm.gmid import build, fingers, lookup
from test_gmid_tables import operating_point as direct_point

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SMALL = dataclasses.replace(fingers.MEASUREMENT, devices=("sg13_lv_nmos",), corners=("mos_tt",),
                            temperatures=(27,), lengths=(0.5,))


# ---- fixtures --------------------------------------------------------------
@pytest.fixture(scope="module")
def correction():
    """The correction of the kit, measured here when the cache lacks it."""
    return fingers.load(kit=KIT)


@pytest.fixture(scope="module")
def tables():
    result = build.build_tables(kit=KIT, progress=None)
    return lambda device, corner="mos_tt", temperature=27: lookup.Table(result.folder, device,
                                                                        corner, temperature)


def copy_kit(folder):
    """Model files and .spiceinit of the kit, copied into a temporary PDK."""
    kit = Path(folder) / "ihp-sg13g2"
    for relative in build.MODEL_FILES + (build.SPICEINIT,):
        target = kit / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((KIT / relative).read_bytes())
    return kit


# ---- direct operating point ------------------------------------------------
def operating_point(folder, device, count, length, vgs, vds):
    """Table quantities of one device of count 5 um fingers from a plain .op at tt 27 C."""
    value = direct_point(folder, device, "mos_tt", 27, 5 * count, count, length, vgs, vds, 0.0)
    raw = np.array([[[value[name] for name in build.OPVARS]]])
    derived = build.derive(raw, build.Grid(fingers=count), "op")
    return dict(zip(build.QUANTITIES, (float(item) for item in derived[:, 0, 0])))


# ---- many fingers against .op ----------------------------------------------
# device, fingers, L, VGS, VDS (magnitudes), VSB 0, tt 27 C
MANY = {
    "nmos_30_fingers": ("sg13_lv_nmos", 30, 2.0, 0.41, 0.4),
    "pmos_40_fingers": ("sg13_lv_pmos", 40, 0.5, 0.413, 0.4),
}
COMPARED = ("cgg_w", "cgs_w", "cgd_w", "cdd_w", "css_w", "cjd_w", "cjs_w", "ft")


@pytest.mark.parametrize("case", list(MANY))
def test_many_fingers_match_operating_point(correction, tables, tmp_path, case):
    device, count, length, vgs, vds = MANY[case]
    point = tables(device).at(length, vgs, vds, 0.0)
    corrected = correction.apply(point, device, count)
    direct = operating_point(tmp_path, device, count, length, vgs, vds)
    compared = COMPARED + tuple(name for name in fingers.OPTIONAL if name in point)
    errors = {name: corrected[name] / direct[name] - 1 for name in compared}
    table = {name: point[name] / direct[name] - 1 for name in compared}
    print(case, {name: f"{100 * errors[name]:+.3f} % (table {100 * table[name]:+.2f} %)"
                 for name in compared})
    for name, error in errors.items():
        assert abs(error) < 0.02, f"{case}: corrected {name} differs by {100 * error:+.2f} %"
    assert table["cgd_w"] > 0.02, f"{case}: table cgd_w is only {100 * table['cgd_w']:+.2f} % off"


def test_two_fingers_give_the_table_values(correction, tables):
    for device in build.FULL_GRID.devices:
        for corner, temperature in (("mos_tt", 27), ("mos_ss", -40), ("mos_ff", 85)):
            table = tables(device, corner, temperature)
            for point in (table.at(0.13, 0.55, 0.6, 0.3), table.by_gmid(15.0, 1.0, 0.4, 0.0)):
                corrected = correction.apply(point, device, 2, temperature=temperature)
                assert corrected.pop("fingers") == 2
                assert corrected.keys() == point.keys()
                for name, value in point.items():
                    assert corrected[name] == pytest.approx(value, rel=1e-12, abs=0), name


def test_dc_quantities_are_left_alone(correction, tables):
    point = tables("sg13_lv_nmos").at(0.5, 0.5, 0.6, 0.2)
    before = dict(point)
    corrected = correction.apply(point, "sg13_lv_nmos", 151)
    assert point == before
    for name in ("id_w", "gm_id", "gds_id", "gmb_id", "vt", "vdsat", "sid_w", "sfl_w", "gm_w",
                 "gds_w", "gm_gds", "length", "vgs", "vds", "vsb"):
        assert corrected[name] == point[name], name
    for name in fingers.REQUIRED + tuple(name for name in fingers.OPTIONAL if name in point):
        assert corrected[name] != point[name], name


def test_point_without_optional_capacitances_is_corrected(correction, tables):
    point = tables("sg13_lv_nmos").at(0.5, 0.5, 0.6, 0.2)
    for name in fingers.OPTIONAL:
        point.pop(name, None)
    corrected = correction.apply(point, "sg13_lv_nmos", 7)
    assert set(corrected) == set(point) | {"fingers"}


def test_overlap_falls_as_fingers_are_added(correction, tables):
    """1.236, 1.036 and 0.936 fF/um of overlap at 1, 2 and 4 fingers (L 0.13 um)."""
    point = tables("sg13_lv_nmos").at(0.13, 0.6, 0.6, 0.0)
    step = {count: correction.apply(point, "sg13_lv_nmos", count)["cgg_w"] - point["cgg_w"]
            for count in (1, 4)}
    assert step[1] == pytest.approx(0.200e-15, rel=0.01)
    assert step[4] == pytest.approx(-0.100e-15, rel=0.01)


def test_odd_finger_count_moves_junction_to_the_drain(correction, tables):
    point = tables("sg13_lv_pmos").at(0.35, 0.6, 0.6, 0.0)
    even = correction.apply(point, "sg13_lv_pmos", 30)
    odd = correction.apply(point, "sg13_lv_pmos", 31)
    assert even["cjd_w"] == pytest.approx(point["cjd_w"], rel=1e-6)
    assert odd["cjd_w"] > 1.02 * even["cjd_w"]
    assert odd["cjs_w"] < even["cjs_w"]


# ---- measurement findings --------------------------------------------------
def test_end_terms_depend_only_on_what_is_modelled(correction):
    """The stored form reproduces every measured point from 1 to 200 fingers."""
    for device, found in correction.findings.items():
        for side in ("source", "drain"):
            assert max(found["overlap_end_spread"][side].values()) < 1e-4, (device, side)
        assert max(found["junction_ratio_spread"].values()) < 1e-4, device
        assert found["junction_ratio_range"]["temperature"] > 0.01, device
        assert found["intrinsic_change"] < 1e-4 and found["dc_change"] < 1e-4, device
        assert max(found["prediction_error"].values()) < 1e-3, device


def test_first_measurement_time(correction):
    record = correction.record
    assert record["processes"] <= 3
    assert record["decks"] * record["mean_deck_s"] / record["processes"] < 60


# ---- refused requests ------------------------------------------------------
@pytest.mark.parametrize("count", [0, 1.5, -2, True, "4", float("nan"), None])
def test_bad_finger_count_is_refused(correction, tables, count):
    point = tables("sg13_lv_nmos").at(0.5, 0.5, 0.6, 0.0)
    with pytest.raises(fingers.FingerError, match="finger count"):
        correction.apply(point, "sg13_lv_nmos", count)


def test_whole_float_finger_count_is_accepted(correction, tables):
    point = tables("sg13_lv_nmos").at(0.5, 0.5, 0.6, 0.0)
    assert (correction.apply(point, "sg13_lv_nmos", 30.0)
            == correction.apply(point, "sg13_lv_nmos", np.int64(30)))


@pytest.mark.parametrize("change, message", [
    ({"length": 0.4},          "L 0.4 um was not measured"),
    ({"length": 7.0},          "L 7 um was not measured"),
    ({"fingers": 30},          "already corrected to 30 fingers"),
    ({"vds": 1.3, "vsb": 0.6}, "junction voltage outside"),
])
def test_bad_point_is_refused(correction, tables, change, message):
    point = dict(tables("sg13_lv_pmos").at(0.5, 0.5, 0.6, 0.0), **change)
    with pytest.raises(fingers.FingerError, match=message):
        correction.apply(point, "sg13_lv_pmos", 8)


def test_point_without_capacitances_is_refused(correction, tables):
    point = tables("sg13_lv_pmos").at(0.5, 0.5, 0.6, 0.0)
    del point["cdd_w"]
    with pytest.raises(fingers.FingerError, match="lacks cdd_w"):
        correction.apply(point, "sg13_lv_pmos", 8)


def test_unknown_device_and_temperature_are_refused(correction, tables):
    point = tables("sg13_lv_nmos").at(0.5, 0.5, 0.6, 0.0)
    with pytest.raises(fingers.FingerError, match="device sg13_hv_nmos was not measured"):
        correction.apply(point, "sg13_hv_nmos", 8)
    with pytest.raises(fingers.FingerError, match="temperature 125 C is outside"):
        correction.apply(point, "sg13_lv_nmos", 8, temperature=125)


# ---- cache -----------------------------------------------------------------
def test_correction_is_reused_from_the_cache(correction, tmp_path):
    path = fingers.cache_path(correction.key)
    assert path.is_file() and path.parent.parent == build.cache_root()
    started = time.perf_counter()
    again = fingers.load(kit=KIT)
    assert time.perf_counter() - started < 2
    assert again.record == correction.record
    copy = tmp_path / "cache" / path.relative_to(build.cache_root())
    copy.parent.mkdir(parents=True)
    copy.write_text(path.read_text())
    assert fingers.load(kit=KIT, cache=tmp_path / "cache").key == correction.key


def test_unchanged_files_give_the_same_key(tmp_path):
    key = fingers.correction_key(kit=KIT)
    assert fingers.correction_key(kit=copy_kit(tmp_path)) == key
    assert len(key) == 64 and key != build.table_key(kit=KIT)


@pytest.mark.parametrize("relative", build.MODEL_FILES)
def test_changed_model_file_gives_a_new_key(tmp_path, relative):
    kit = copy_kit(tmp_path)
    before = fingers.correction_key(kit=kit)
    with open(kit / relative, "ab") as stream:
        stream.write(b"\n* changed\n")
    assert fingers.correction_key(kit=kit) != before


def test_changed_definition_gives_a_new_key():
    assert fingers.correction_key(SMALL, KIT) != fingers.correction_key(kit=KIT)


@pytest.mark.parametrize("relative", build.MODEL_FILES)
def test_missing_model_file_is_named(tmp_path, relative):
    kit = copy_kit(tmp_path)
    (kit / relative).unlink()
    with pytest.raises(fingers.FingerError, match=f"missing model file .*{Path(relative).name}"):
        fingers.load(kit=kit, cache=tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


def test_missing_spiceinit_is_named(tmp_path, monkeypatch):
    kit = copy_kit(tmp_path)
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    (kit / build.SPICEINIT).unlink()
    with pytest.raises(fingers.FingerError, match=r"missing .*\.spiceinit"):
        fingers.load(kit=kit, cache=tmp_path / "cache", definition=SMALL)
    assert not list((tmp_path / "cache").rglob("*.json"))


def test_garbled_cache_file_is_refused(tmp_path):
    path = fingers.cache_path(fingers.correction_key(kit=KIT), tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('{"key": "')
    with pytest.raises(fingers.FingerError, match="unreadable .*remove it"):
        fingers.load(kit=KIT, cache=tmp_path)


# ---- ngspice output --------------------------------------------------------
JOB = fingers.Job("sg13_lv_pmos", "mos_tt", 27, 0.5)


def output_text(sweep, job=JOB, definition=SMALL, names=None):
    """Output of one sweep as ngspice's wrdata writes it, every op-var 1e-15."""
    sign = build.polarity(job.device)
    names = fingers.saved_names(job, definition) if names is None else names
    if sweep == "junction":
        points = [(-sign * value, 0.0, 0.0) for value in definition.junction]
    else:
        points = [(0.0, sign * gate, sign * drain) for drain in definition.vds
                  for gate in definition.vgs]
    header = " ".join(["v-sweep", "v(b)", "v(g)", "v(d)"] + names)
    rows = [" ".join(f"{value:.8e}" for value in (point[0],) + point + (1e-15,) * len(names))
            for point in points]
    return "\n".join([header] + rows) + "\n"


def test_output_parses():
    values = fingers.parse_output(output_text("gate"), JOB, SMALL, "gate")
    assert values.shape == (len(SMALL.opvars), len(SMALL.fingers), 15)
    values = fingers.parse_output(output_text("junction"), JOB, SMALL, "junction")
    assert values.shape == (len(SMALL.opvars), len(SMALL.fingers), 19)


def garble(text, line, column, token):
    lines = text.splitlines()
    words = lines[line].split()
    words[column] = token
    lines[line] = " ".join(words)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    (garble(output_text("gate"), 4, 9, "1.0e-1S"),             "unparsed output line"),
    (garble(output_text("gate"), 4, 9, "nan"),                 "non-finite"),
    (garble(output_text("gate"), 4, 2, "-0.35"),               "sweep points differ"),
    ("\n".join(output_text("gate").splitlines()[:-1]) + "\n",  "14 rows"),
    (output_text("gate", names=fingers.saved_names(JOB, SMALL)[:-1]), r"lacks @n\.x9\..*\[fug\]"),
    ("",                                                       "empty output"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(fingers.FingerError, match=message):
        fingers.parse_output(text, JOB, SMALL, "gate")


def test_garbled_ngspice_output_fails_the_measurement(tmp_path, monkeypatch):
    outputs = tmp_path / "outputs"
    outputs.mkdir()
    job = dataclasses.replace(JOB, length=0.5)
    (outputs / "junction.txt").write_text(output_text("junction", job))
    (outputs / "gate.txt").write_text(garble(output_text("gate", job), 3, 7, "2.1e-15e"))
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncp {outputs}/junction.txt {outputs}/gate.txt .\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    small = dataclasses.replace(SMALL, devices=(job.device,))
    with pytest.raises(fingers.FingerError, match="sg13_lv_pmos .*L 0.5 um gate: unparsed"):
        fingers.load(kit=KIT, cache=tmp_path / "cache", definition=small)
    assert not list((tmp_path / "cache").rglob("*.json"))


# ---- deck ------------------------------------------------------------------
def test_pmos_deck_uses_negative_voltages():
    text = fingers.deck(fingers.Job("sg13_lv_pmos", "mos_ss", -40, 0.75), fingers.MEASUREMENT, KIT)
    assert "dc Vb 0 1.8 0.1" in text
    assert "dc Vg 0 -1.2 -0.3 Vd -0.2 -1.2 -0.5" in text
    assert "X0 d g s b sg13_lv_pmos w=5u l=0.75u ng=1" in text
    assert "X9 d g s b sg13_lv_pmos w=1000u l=0.75u ng=200" in text
    assert "mos_ss" in text and ".temp -40" in text


def test_deck_stays_under_the_save_limit():
    """ngspice stops updating saved op-vars beyond about 1000 save entries."""
    assert len(fingers.saved_names(JOB, fingers.MEASUREMENT)) + 3 < 500
