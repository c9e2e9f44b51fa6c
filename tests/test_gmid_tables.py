# ----------------------------------------------------------------------------
# test_gmid_tables.py  gm/ID tables against direct ngspice operating points
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

from domgm.gmid import build, lookup

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
BOLTZMANN = 1.380649e-23
PRINTED = re.compile(r"^@n\.x1\.n\w+\[(\w+)\]\s*=\s*(\S+)\s*$")


# ---- full tables -----------------------------------------------------------
@pytest.fixture(scope="module")
def tables():
    """The full tables of the kit, built here when the cache lacks them."""
    result = build.build_tables(kit=KIT)
    return lambda device, corner, temperature: lookup.Table(result.folder, device, corner,
                                                            temperature)


# ---- direct operating point ------------------------------------------------
def operating_point(folder, device, corner, temperature, width, fingers, length, vgs, vds, vsb):
    """Op-vars of one device from a plain ngspice .op, magnitudes as PSP prints them."""
    sign = -1 if device.endswith("pmos") else 1
    names = build.OPVARS
    prints = "\n".join(f"print @n.x1.n{device}[{name}]" for name in names)
    deck = f"""* operating point {device}
.lib {KIT / build.MODEL_FILES[0]} {corner}
.temp {temperature}
Vd d 0 {sign * vds}
Vg g 0 {sign * vgs}
Vs s 0 0
Vb b 0 {-sign * vsb}
X1 d g s b {device} w={width}u l={length}u ng={fingers}
.control
op
{prints}
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / build.SPICEINIT).read_text() + build.SPICEINIT_TAIL)
    (folder / "op.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"\berror\b", log, re.IGNORECASE), log
    values = dict(match.groups() for match in map(PRINTED.match, log.splitlines()) if match)
    assert sorted(values) == sorted(names), log
    return {name: float(value) for name, value in values.items()}


def compare(table_point, direct, width):
    """Relative errors of the table against .op in ID, gm and gds."""
    ids = table_point["id_w"] * width
    gm = table_point["gm_w"] * width
    gds = table_point["gds_w"] * width
    return {"ids": ids / direct["ids"] - 1, "gm": gm / direct["gm"] - 1,
            "gds": gds / direct["gds"] - 1}


# ---- accuracy against .op --------------------------------------------------
# device, corner, temperature, fingers, L, VGS, VDS, VSB. The tt cases sit
# between VGS grid points at 0.3 V of VSB, the ss -40 C cases between grid
# points in VGS, VDS and VSB, and the diode cases use one 5 um finger, the
# drawn size of the pmos bias reference, at VSD = VSG.
CASES = {
    "nmos_tt_27_vsb":   ("sg13_lv_nmos", "mos_tt", 27,  2, 0.5,  0.555, 0.6,   0.3),
    "pmos_tt_27_vsb":   ("sg13_lv_pmos", "mos_tt", 27,  2, 0.5,  0.645, 0.6,   0.3),
    "nmos_ss_cold":     ("sg13_lv_nmos", "mos_ss", -40, 2, 1.0,  0.655, 0.475, 0.15),
    "pmos_ss_cold":     ("sg13_lv_pmos", "mos_ss", -40, 2, 0.75, 0.705, 0.525, 0.35),
    "pmos_bias_diode":  ("sg13_lv_pmos", "mos_tt", 27,  1, 0.75, 0.6,   0.6,   0.0),
    "pmos_diode_cold":  ("sg13_lv_pmos", "mos_ss", -40, 1, 0.75, 0.755, 0.755, 0.0),
}

# The 50 mV VDS step is too coarse at the knee of a short device: gds between
# 0.1 and 0.15 V reads about 11 % high at L 0.13 um.
KNEE = ("sg13_lv_nmos", "mos_tt", 27, 2, 0.13, 0.555, 0.125, 0.0)


def check_case(tables, folder, case, values):
    device, corner, temperature, fingers, length, vgs, vds, vsb = values
    width = 5.0 * fingers
    point = tables(device, corner, temperature).at(length, vgs, vds, vsb)
    direct = operating_point(folder, device, corner, temperature, width, fingers, length,
                             vgs, vds, vsb)
    errors = compare(point, direct, width)
    print(case, {name: f"{100 * error:+.3f} %" for name, error in errors.items()})
    for name, error in errors.items():
        assert abs(error) < 0.01, f"{case}: {name} differs by {100 * error:+.2f} %"


@pytest.mark.parametrize("case", list(CASES))
def test_table_point_matches_operating_point(tables, tmp_path, case):
    check_case(tables, tmp_path, case, CASES[case])


@pytest.mark.xfail(strict=True, reason="listed as domgm:miss:gmid_knee; VDS grid of 50 mV: gds 11 % high at the knee of "
                                       "L 0.13 um (VDS 0.125 V)")
def test_table_point_at_the_knee_of_a_short_device(tables, tmp_path):
    check_case(tables, tmp_path, "nmos_knee", KNEE)


def test_every_quantity_matches_at_a_grid_point(tables, tmp_path):
    """All seventeen stored quantities against .op of the same 10 um device."""
    device, corner, temperature, length, vgs, vds, vsb = ("sg13_lv_pmos", "mos_ss", 85, 0.35,
                                                          0.6, 0.5, 0.2)
    point = tables(device, corner, temperature).at(length, vgs, vds, vsb)
    value = operating_point(tmp_path, device, corner, temperature, 10, 2, length, vgs, vds, vsb)
    expected = {
        "id_w":   value["ids"] / 10,
        "gm_id":  value["gm"] / value["ids"],
        "gds_id": value["gds"] / value["ids"],
        "gmb_id": value["gmb"] / value["ids"],
        "vt":     value["vth"],
        "vdsat":  value["vdss"],
        "cgg_w":  (value["cgg"] + value["cgsol"] + value["cgdol"]) / 10,
        "cgs_w":  (value["cgs"] + value["cgsol"]) / 10,
        "cgd_w":  (value["cgd"] + value["cgdol"]) / 10,
        "cdd_w":  (value["cdd"] + value["cgdol"] + value["cjd"]) / 10,
        "css_w":  (value["css"] + value["cgsol"] + value["cjs"]) / 10,
        "cjd_w":  value["cjd"] / 10,
        "cjs_w":  value["cjs"] / 10,
        "ft":     value["fug"],
        "sid_w":  value["sid"] / 10,
        "sfl_w":  value["sfl"] / 10,
        "cdg_w":  (value["cdg"] + value["cgdol"]) / 10,
    }
    for name, reference in expected.items():
        assert point[name] == pytest.approx(reference, rel=1e-4), name


# ---- hand calculations -----------------------------------------------------
def test_thermal_noise_is_near_four_kt_gamma_gm(tables):
    """sid within the long-channel 2/3 to short-channel 1.5 band of 4 kT gamma gm."""
    point = tables("sg13_lv_nmos", "mos_tt", 27).at(2.0, 0.6, 0.6, 0.0)
    gamma = point["sid_w"] / (4 * BOLTZMANN * 300.15 * point["gm_w"])
    assert 0.5 < gamma < 1.5


def test_transit_frequency_is_near_gm_over_cgg(tables):
    """fT = gm / (2 pi Cgg) of the same point, with Cgg holding both overlaps."""
    point = tables("sg13_lv_nmos", "mos_tt", 27).at(0.5, 0.7, 0.6, 0.0)
    estimate = point["gm_w"] / (2 * math.pi * point["cgg_w"])
    assert point["ft"] == pytest.approx(estimate, rel=0.01)


def test_gate_capacitance_is_near_cox_area(tables):
    """Strong inversion at low VDS: Cgg per width near Cox L for a long device."""
    point = tables("sg13_lv_nmos", "mos_tt", 27).at(5.0, 1.2, 0.01, 0.0)
    cox = 3.9 * 8.854e-12 / 2.24e-9 * 1e-12     # F/um^2, PSP tox of sg13g2_lv_nmos
    assert point["cgg_w"] == pytest.approx(cox * 5.0, rel=0.25)


def test_gmid_lookup_gives_the_requested_ratio(tables, tmp_path):
    table = tables("sg13_lv_nmos", "mos_tt", 27)
    point = table.by_gmid(15.0, 1.0, vds=0.6, vsb=0.0)
    direct = operating_point(tmp_path, "sg13_lv_nmos", "mos_tt", 27, 10, 2, 1.0,
                             point["vgs"], 0.6, 0.0)
    assert direct["gm"] / direct["ids"] == pytest.approx(15.0, rel=0.01)


# ---- failing builds --------------------------------------------------------
ONE_SWEEP = dict(devices=("sg13_lv_nmos",), corners=("mos_tt",), temperatures=(27,),
                 lengths=(0.5,), vsb=(0.0,))


def test_op_var_the_model_lacks_fails_the_build(tmp_path, monkeypatch):
    # a failed build keeps its sweep folder for the log, so it goes under tmp_path
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    grid = build.Grid(opvars=build.OPVARS + ("ft",), **ONE_SWEEP)
    cache = tmp_path / "cache"
    with pytest.raises(build.BuildError,
                       match=r"sweep sg13_lv_nmos mos_tt 27 C L 0.5 um VSB 0 V failed.*no such vector"):
        build.build_tables(grid, kit=KIT, cache=cache, progress=None)
    assert list(cache.iterdir()) == []
    logs = list(tmp_path.glob("domgm_gmid_*/*/sweep.log"))
    assert len(logs) == 1 and "no such vector" in logs[0].read_text()


def test_small_build_is_reused(tmp_path):
    grid = build.Grid(**ONE_SWEEP)
    first = build.build_tables(grid, kit=KIT, cache=tmp_path, progress=None)
    second = build.build_tables(grid, kit=KIT, cache=tmp_path, progress=None)
    assert first.built and not second.built
    assert first.key == second.key and first.sweeps == 1
    table = lookup.load("sg13_lv_nmos", "mos_tt", 27, grid=grid, kit=KIT, cache=tmp_path)
    assert table.data.shape == (len(build.QUANTITIES), 1, 1, 25, 121)


def test_tables_command_reports_the_key(tables):
    result = subprocess.run(["python3", "-m", "domgm", "tables"], capture_output=True, text=True,
                            timeout=3600, cwd=Path(__file__).resolve().parents[1])
    assert result.returncode == 0, result.stderr
    assert re.search(r"^key\s+[0-9a-f]{64}$", result.stdout, re.MULTILINE)
    assert re.search(r"^ideal\s+\d+\.\d s", result.stdout, re.MULTILINE)
