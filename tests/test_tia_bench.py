# ----------------------------------------------------------------------------
# test_tia_bench.py  tia bench network and path-free sizing records
# ----------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import pytest

from domgm import cli, render, spec
from domgm import slice as tia_slice
from domgm.sizing import folded, search

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
DEFAULT = ROOT / "specs" / "halow_zif4.yaml"
OTHER   = CASES / "spec_tia_network.yaml"
FOLDED  = CASES / "sizing_folded.json"
NETWORK = ("rsrc", "cbb", "rseries", "rf", "cf", "edge")
SCALE   = {"p": 1e-12, "k": 1e3, "meg": 1e6}


# ---- helpers ---------------------------------------------------------------
def first_designs(monkeypatch):
    """Cut both grids to their first design, so a size run takes about a second."""
    monkeypatch.setattr(search, "GRID", tuple((name, axis[:1]) for name, axis in search.GRID))
    monkeypatch.setattr(folded, "GRID", tuple((name, axis[:1]) for name, axis in folded.GRID))


def size(spec_path, out, cell="miller_ota"):
    status = cli.main(["size", str(spec_path), "--cell", cell, "--out", str(out), "--jobs", "1"])
    path = Path(out) / cell / "sizing.json"
    assert path.is_file(), f"domgm size exited {status} and wrote no sizing"
    return path


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(p|k|meg)?", text)
    assert match, text
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def bench_network(text):
    """Network values of a rendered tia bench, with the edge of its second ac line."""
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)$", text, re.MULTILINE))
    sweeps = re.findall(r"^ac lin 1 (\S+) (\S+)$", text, re.MULTILINE)
    assert len(sweeps) == 2 and sweeps[1][0] == sweeps[1][1], sweeps
    values = {name: number(params[name]) for name in ("rsrc", "cbb", "rseries", "rf", "cf",
                                                      "rload", "cload")}
    values["edge"] = number(sweeps[1][0])
    return values


def spec_network(path):
    loaded = spec.load(path)
    network = loaded.network
    return {"rsrc": network.source_resistance, "cbb": network.baseband_capacitance,
            "rseries": network.series_resistance, "rf": network.feedback_resistance,
            "cf": network.feedback_capacitance, "rload": network.load_resistance,
            "cload": network.load_capacitance, "edge": loaded.requirement.edge_frequency}


# ---- bench from the spec ---------------------------------------------------
@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    monkeypatch = pytest.MonkeyPatch()
    first_designs(monkeypatch)
    try:
        found = {}
        for spec_path in (DEFAULT, OTHER):
            folder = tmp_path_factory.mktemp(spec_path.stem)
            sizing = size(spec_path, folder / "size")
            render.render(sizing, folder / "views")
            found[spec_path] = bench_network((folder / "views" / "benches" / "tia.sp").read_text())
        return found
    finally:
        monkeypatch.undo()


@pytest.mark.parametrize("spec_path", [DEFAULT, OTHER], ids=["halow_zif4", "spec_tia_network"])
def test_bench_carries_the_spec_network(benches, spec_path):
    bench, expected = benches[spec_path], spec_network(spec_path)
    for name, value in expected.items():
        assert bench[name] == pytest.approx(value, rel=1e-5), name


def test_benches_of_two_specs_differ_in_every_network_value(benches):
    default, other = benches[DEFAULT], benches[OTHER]
    for name in NETWORK:
        assert not math.isclose(default[name], other[name], rel_tol=0.01), name


def test_bench_keeps_its_figure_names_and_bias(tmp_path):
    text = render.texts(json.loads(FOLDED.read_text()))["benches/tia.sp"]
    assert re.findall(r"^print (\w+)$", text, re.MULTILINE) == ["tia_error_dc_db", "tia_error_edge_db"]
    assert re.search(r"^\.param ibias\s+= 10u$", text, re.MULTILINE)
    assert re.search(r"^Ibias\s+ibias\s+0\s+\{ibias\}$", text, re.MULTILINE)


# ---- network that must fail ------------------------------------------------
def drop(key):
    return lambda network: network.pop(key)


def put(key, value):
    return lambda network: network.update({key: value})


@pytest.mark.parametrize("change, message", [
    (drop("r_src_ohm"), "'r_src_ohm' is missing"),
    (drop("edge_hz"), "'edge_hz' is missing"),
    (put("c_bb_pf", "795.8p"), "'c_bb_pf' must be a finite number of 0 or more"),
    (put("r_series_ohm", -218.9), "'r_series_ohm' must be a finite number above 0"),
    (put("r_f_ohm", 0), "'r_f_ohm' must be a finite number above 0"),
    (put("edge_hz", 0.0), "'edge_hz' must be a finite number above 0"),
    (put("c_f_pf", -1e-9), "'c_f_pf' must be a finite number of 0 or more"),
    (put("c_f_pf", True), "'c_f_pf' must be a finite number of 0 or more"),
    (put("c_load_pf", None), "'c_load_pf' must be a finite number of 0 or more"),
    (put("r_load_ohm", math.inf), "'r_load_ohm' must be a finite number above 0"),
    (put("c_bb_pf", math.nan), "'c_bb_pf' must be a finite number of 0 or more"),
    (put("rf_ohm", 1000.0), "unknown key 'rf_ohm'"),
])
def test_garbled_network_fails(tmp_path, change, message):
    data = json.loads(FOLDED.read_text())
    change(data["tia_network"])
    (tmp_path / "sizing.json").write_text(json.dumps(data))
    with pytest.raises(render.SizingError, match=message):
        render.render(tmp_path / "sizing.json", tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("key", ["c_bb_pf", "c_f_pf"])
def test_open_capacitor_is_rendered(key):
    data = json.loads(FOLDED.read_text())
    data["tia_network"][key] = 0.0
    text = render.texts(data)["benches/tia.sp"]
    name = render.TIA_NETWORK[key][0]
    assert re.search(rf"^\.param {name}\s+= 0p$", text, re.MULTILINE)


@pytest.mark.parametrize("network", [None, "absent", [271.4, 795.8], "271.4"])
def test_missing_network_fails(tmp_path, network):
    data = json.loads(FOLDED.read_text())
    if network == "absent":
        del data["tia_network"]
    else:
        data["tia_network"] = network
    (tmp_path / "sizing.json").write_text(json.dumps(data))
    with pytest.raises(render.SizingError, match="'tia_network' must be an object"):
        render.render(tmp_path / "sizing.json", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_render_command_refuses_a_missing_network(tmp_path, capsys):
    data = json.loads(FOLDED.read_text())
    del data["tia_network"]
    (tmp_path / "sizing.json").write_text(json.dumps(data))
    assert render.main([str(tmp_path / "sizing.json"), str(tmp_path / "out")]) == 1
    assert "tia_network" in capsys.readouterr().err


def test_views_alone_need_no_network():
    data = json.loads(FOLDED.read_text())
    del data["tia_network"]
    assert sorted(render.texts(data, benches=False)) == ["folded_ota.sch", "folded_ota.sym"]


# ---- records free of the typed path ----------------------------------------
def test_source_name_is_the_same_however_typed(monkeypatch):
    monkeypatch.chdir(ROOT)
    typed = ["specs/halow_zif4.yaml", "./specs/halow_zif4.yaml", "specs//halow_zif4.yaml",
             "specs/../specs/halow_zif4.yaml", str(DEFAULT)]
    assert {spec.source_name(path) for path in typed} == {"specs/halow_zif4.yaml"}
    monkeypatch.chdir(ROOT / "tests")
    assert spec.source_name("../specs/halow_zif4.yaml") == "specs/halow_zif4.yaml"
    assert spec.source_name(Path("cases") / OTHER.name) == "tests/cases/spec_tia_network.yaml"


def test_source_name_outside_the_tree_is_absolute(tmp_path, monkeypatch):
    (tmp_path / "outside.yaml").write_text(DEFAULT.read_text())
    monkeypatch.chdir(tmp_path)
    assert spec.source_name("outside.yaml") == (tmp_path / "outside.yaml").resolve().as_posix()
    assert spec.source_name("./outside.yaml") == spec.source_name(tmp_path / "outside.yaml")


TYPED = [
    (".", "./specs/halow_zif4.yaml"),
    (".", "specs/halow_zif4.yaml"),
    (".", str(DEFAULT)),
    ("tests", "../specs/halow_zif4.yaml"),
]


@pytest.mark.parametrize("cell", ["miller_ota", "folded_ota"])
def test_sizing_is_the_same_however_the_spec_is_typed(tmp_path, monkeypatch, cell):
    first_designs(monkeypatch)
    texts = {}
    for index, (folder, typed) in enumerate(TYPED):
        monkeypatch.chdir(ROOT / folder)
        path = size(typed, tmp_path / str(index), cell)
        texts[typed] = path.read_text()
    assert len(set(texts.values())) == 1, list(texts)
    record = json.loads(texts[TYPED[0][1]])
    suffix = "" if cell == "miller_ota" else " --cell folded_ota"
    assert record["source"] == f"domgm size specs/halow_zif4.yaml{suffix}"


def test_slice_sizing_is_the_same_however_the_spec_is_typed(monkeypatch):
    records = set()
    for folder, typed in TYPED:
        monkeypatch.chdir(ROOT / folder)
        record = tia_slice.size(typed, CASES / "slice" / "switch.json",
                                ROOT / "design" / "miller_ota" / "sizing.json")
        records.add(json.dumps(record, sort_keys=True))
    assert len(records) == 1
    assert json.loads(records.pop())["source"] == f"{tia_slice.GENERATOR} specs/halow_zif4.yaml"
