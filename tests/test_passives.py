# ----------------------------------------------------------------------------
# test_passives.py  rppd and cap_cmim fits against ngspice runs
# ----------------------------------------------------------------------------
import json
import os
import stat
import subprocess
import tempfile
from pathlib import Path

import pytest

from domgm import passives
from test_gmid import copy_kit as copy_kit_files

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = json.loads((ROOT / "design" / "miller_ota" / "sizing.json").read_text())
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

RZ = (SIZING["rz"]["w_um"], SIZING["rz"]["l_um"])
CC = (SIZING["cc"]["w_um"], SIZING["cc"]["l_um"])

# kit sheet figures, for a hand check only
SHEET_OHM = 260.0
HEAD_OHM_UM = 35.0
AREA_F_UM2 = 1.5e-15
EDGE_F_UM = 40e-18


def copy_kit(folder):
    return copy_kit_files(folder, passives.MODEL_FILES)


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("cache")


@pytest.fixture(scope="module")
def measured(cache):
    return passives.load(kit=KIT, cache=cache)


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """Failed runs leave their folders under tmp_path."""
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path / "scratch"))
    (tmp_path / "scratch").mkdir()
    return tmp_path / "scratch"


# ---- first measurement -----------------------------------------------------
def test_first_load_measures_within_budget(measured, cache):
    assert measured.measured
    assert measured.processes <= 3
    assert measured.seconds < 30
    assert measured.path == cache / "passives" / f"{measured.key}.json"
    assert [path.name for path in measured.path.parent.iterdir()] == [measured.path.name]


def test_cache_file_holds_every_point(measured):
    record = json.loads(measured.path.read_text())
    assert record["key"] == measured.key
    for name, device in passives.DEVICES.items():
        for section in passives.SECTIONS:
            for temperature in passives.TEMPERATURES:
                entry = record["devices"][name][section][str(temperature)]
                assert set(device.terms) <= set(entry)
                assert entry["check_error"] <= passives.TOLERANCE


# ---- fit against direct runs -----------------------------------------------
def test_rppd_fit_matches_a_direct_run(measured, tmp_path):
    geometries = [RZ, (0.7, 33.0), (8.0, 1.3)]
    assert not set(geometries) & set(passives.RPPD.fit + passives.RPPD.check)
    direct = passives.measure(passives.RPPD, geometries, "wcs", 85, KIT, tmp_path / "run")
    for (w, l), value in zip(geometries, direct):
        assert measured.resistance(w, l, "wcs", 85) == pytest.approx(value, rel=0.002)


def test_cmim_fit_matches_a_direct_run(measured, tmp_path):
    geometries = [CC, (9.0, 70.0), (60.0, 12.0)]
    assert not set(geometries) & set(passives.CMIM.fit + passives.CMIM.check)
    direct = passives.measure(passives.CMIM, geometries, "bcs", -40, KIT, tmp_path / "run")
    for (w, l), value in zip(geometries, direct):
        assert measured.capacitance(w, l, "bcs", -40) == pytest.approx(value, rel=0.002)


# ---- hand check and sense --------------------------------------------------
def test_typical_values_near_the_sheet_figures(measured):
    w, l = RZ
    hand = SHEET_OHM * l / w + 2 * HEAD_OHM_UM / w
    assert measured.resistance(w, l, "typ", 27) == pytest.approx(hand, rel=0.15)
    w, l = CC
    hand = AREA_F_UM2 * w * l + EDGE_F_UM * 2 * (w + l)
    assert measured.capacitance(w, l, "typ", 27) == pytest.approx(hand, rel=0.15)

    resistor = measured.terms("rppd", "typ", 27)
    assert resistor["sheet_ohm"] == pytest.approx(SHEET_OHM, rel=0.15)
    assert resistor["head_ohm_um"] == pytest.approx(HEAD_OHM_UM, rel=0.15)
    capacitor = measured.terms("cap_cmim", "typ", 27)
    assert capacitor["area_f_um2"] == pytest.approx(AREA_F_UM2, rel=0.15)
    assert capacitor["edge_f_um"] == pytest.approx(EDGE_F_UM, rel=0.15)


@pytest.mark.parametrize("temperature", passives.TEMPERATURES)
def test_sections_in_order_at_the_present_sizes(measured, temperature):
    resistance = [measured.resistance(*RZ, section, temperature, bends=SIZING["rz"]["bends"])
                  for section in ("bcs", "typ", "wcs")]
    capacitance = [measured.capacitance(*CC, section, temperature)
                   for section in ("bcs", "typ", "wcs")]
    assert resistance[0] < resistance[1] < resistance[2]
    assert capacitance[0] < capacitance[1] < capacitance[2]


# ---- requests that must fail -----------------------------------------------
@pytest.mark.parametrize("arguments, message", [
    ({"section": "tt"},                 r"section 'tt' is not measured; use one of typ, bcs, wcs"),
    ({"section": "res_typ"},            r"section 'res_typ' is not measured"),
    ({"temperature": 25},               r"temperature 25 C is not measured; use one of -40, 27, 85 C"),
    ({"temperature": "27"},             r"temperature '27' C is not measured"),
    ({"bends": 1},                      r"bends=1 is not measured; only b = 0"),
    ({"bends": 0.5},                    r"bends=0.5 is not measured"),
    ({"w_um": 0.4},                     r"rppd w 0.4 um is outside the measured range 0.5 to 10 um"),
    ({"l_um": 60.0},                    r"rppd l 60.0 um is outside the measured range 0.5 to 50 um"),
])
def test_unknown_resistor_request_is_named(measured, arguments, message):
    request = dict({"w_um": 2.0, "l_um": 6.0, "section": "typ", "temperature": 27}, **arguments)
    with pytest.raises(passives.PassiveError, match=message):
        measured.resistance(**request)


@pytest.mark.parametrize("arguments, message", [
    ({"section": "wc"},                 r"section 'wc' is not measured"),
    ({"temperature": 125},              r"temperature 125 C is not measured; use one of -40, 27, 85 C"),
    ({"w_um": 6.0},                     r"cap_cmim w 6.0 um is outside the measured range 7 to 75 um"),
])
def test_unknown_capacitor_request_is_named(measured, arguments, message):
    request = dict({"w_um": 48.0, "l_um": 48.0, "section": "typ", "temperature": 27}, **arguments)
    with pytest.raises(passives.PassiveError, match=message):
        measured.capacitance(**request)


def test_float_temperature_on_the_grid_is_taken(measured):
    assert measured.resistance(*RZ, "typ", 27.0) == measured.resistance(*RZ, "typ", 27)


# ---- kit files -------------------------------------------------------------
@pytest.mark.parametrize("relative", passives.MODEL_FILES)
def test_missing_model_file_is_named(tmp_path, relative):
    kit = copy_kit(tmp_path / "pdk")
    (kit / relative).unlink()
    with pytest.raises(passives.PassiveError, match=f"missing model file .*{Path(relative).name}"):
        passives.load(kit=kit, cache=tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


def test_copied_kit_gives_the_same_key(tmp_path):
    assert passives.passive_key(copy_kit(tmp_path)) == passives.passive_key(KIT)


@pytest.mark.parametrize("relative", passives.MODEL_FILES)
def test_changed_model_file_gives_a_new_key(tmp_path, relative):
    kit = copy_kit(tmp_path)
    before = passives.passive_key(kit)
    with open(kit / relative, "ab") as stream:
        stream.write(b"\n* changed\n")
    assert passives.passive_key(kit) != before


# ---- cache -----------------------------------------------------------------
def test_second_load_reuses_the_cache(measured, cache, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice ran although the cache holds the key")

    monkeypatch.setattr(subprocess, "run", no_run)
    again = passives.load(kit=KIT, cache=cache)
    assert not again.measured
    assert again.path == measured.path
    assert again.fits == measured.fits


def test_changed_model_file_is_measured_anew(measured, cache, tmp_path):
    kit = copy_kit(tmp_path / "pdk")
    with open(kit / "libs.tech/ngspice/models/resistors_mod.lib", "ab") as stream:
        stream.write(b"\n* changed\n")
    changed = passives.load(kit=kit, cache=cache)
    assert changed.measured
    assert changed.key != measured.key
    assert changed.path.is_file() and measured.path.is_file()
    for point, terms in measured.fits.items():
        assert changed.fits[point] == pytest.approx(terms, rel=1e-9)
    changed.path.unlink()


def test_unreadable_cache_file_is_named(tmp_path):
    path = passives.cache_file(passives.passive_key(KIT), tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text("{\"key\": ")
    with pytest.raises(passives.PassiveError, match=f"unreadable .*{path.name}"):
        passives.load(kit=KIT, cache=tmp_path)


def test_cache_file_without_a_point_is_named(measured, tmp_path):
    record = json.loads(measured.path.read_text())
    del record["devices"]["rppd"]["wcs"]["85"]
    path = passives.cache_file(measured.key, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record))
    with pytest.raises(passives.PassiveError, match="unreadable"):
        passives.load(kit=KIT, cache=tmp_path)


# ---- ngspice output --------------------------------------------------------
def test_output_parses():
    text = "frequency i(vm1) i(vm1) i(vm2) i(vm2)\n1e6 1e-3 -2e-10 3e-11 2e-5\n"
    currents = passives.parse_values(text, 2, 1e6, "case")
    assert currents[0] == 1e-3 - 2e-10j and currents[1] == 3e-11 + 2e-5j


def test_garbled_output_fails():
    text = (CASES / "passives_garbled.txt").read_text()
    with pytest.raises(passives.PassiveError, match="case: unparsed ngspice value line"):
        passives.parse_values(text, 1, 1.0, "case")


@pytest.mark.parametrize("text, message", [
    ("",                                               "empty ngspice output"),
    ("frequency i(vm1) i(vm1)\n1 1e-3\n",              "2 values in ngspice output, expected 3"),
    ("frequency i(vm2) i(vm2)\n1 1e-3 0\n",            "header .* differs from the deck"),
    ("frequency i(vm1) i(vm1)\n1 1e-3 0\n1 1e-3 0\n",  "2 value lines"),
    ("frequency i(vm1) i(vm1)\n1 nan 0\n",             "non-finite"),
    ("frequency i(vm1) i(vm1)\n10 1e-3 0\n",           "ran at 10 Hz, expected 1 Hz"),
    ("frequency i(vm1) i(vm1)\n1 0 0\n",               "zero current"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(passives.PassiveError, match=message):
        passives.parse_values(text, 1, 1.0, "case")


def fake_ngspice(folder, script):
    tool = Path(folder) / "bin" / "ngspice"
    tool.parent.mkdir(parents=True)
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    return tool.parent


# The stand-in writes the header the deck asks for above the garbled value line
GARBLED_RUN = """vectors=$(sed -n 's/^wrdata values.txt //p' deck.sp)
{{ printf frequency; for vector in $vectors; do printf ' %s %s' $vector $vector; done
  echo; sed -n 2p '{case}'; }} > values.txt
"""


def test_garbled_run_fails_the_measurement(tmp_path, scratch, monkeypatch):
    folder = fake_ngspice(tmp_path, GARBLED_RUN.format(case=CASES / "passives_garbled.txt"))
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(passives.PassiveError,
                       match=r"(rppd|cap_cmim) \w+ -?\d+ C: unparsed ngspice value line"):
        passives.load(kit=KIT, cache=tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


def test_ngspice_error_fails_the_measurement(tmp_path, scratch, monkeypatch):
    folder = fake_ngspice(tmp_path, "echo 'Error: unknown subckt: rppd'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(passives.PassiveError, match=r"ngspice failed \(Error: unknown subckt"):
        passives.load(kit=KIT, cache=tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


# ---- fits on exact values --------------------------------------------------
def test_resistor_fit_recovers_its_terms():
    terms = {"sheet_ohm": 250.0, "width_offset_um": -0.03, "head_ohm_um": 20.0}
    values = [passives.resistor_value(terms, w, l) for w, l in passives.RPPD.fit]
    fitted = passives.fit_resistor(passives.RPPD.fit, values)
    assert fitted == pytest.approx(terms, rel=1e-6, abs=1e-9)


def test_capacitor_fit_recovers_its_terms():
    terms = {"area_f_um2": 1.2e-15, "edge_f_um": 55e-18}
    values = [passives.capacitor_value(terms, w, l) for w, l in passives.CMIM.fit]
    assert passives.fit_capacitor(passives.CMIM.fit, values) == pytest.approx(terms, rel=1e-9)


# ---- command ---------------------------------------------------------------
def test_command_prints_every_point(measured, cache, capsys):
    assert passives.main(["--kit", str(KIT), "--cache", str(cache)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"reused {measured.path}"
    assert len(lines) == 2 + 9


def test_command_names_the_missing_file(tmp_path, capsys):
    kit = copy_kit(tmp_path / "pdk")
    (kit / passives.MODEL_FILES[1]).unlink()
    assert passives.main(["--kit", str(kit), "--cache", str(tmp_path / "cache")]) == 1
    assert "missing model file" in capsys.readouterr().err
