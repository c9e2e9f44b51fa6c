# ----------------------------------------------------------------------------
# test_switch.py  mixer switch table, sizing and its ngspice check
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from domgm import spice, switch
from domgm.gmid import build, lookup

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases" / "switch"
SPEC       = "specs/halow_zif4.yaml"
VCM        = 0.4
OP_TIMEOUT = 60
PRINTED    = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


def run_command(*arguments):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "domgm.switch", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def corner(name):
    return next(item for item in switch.read_corners() if item.name == name)


# ---- command output --------------------------------------------------------
@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    result = run_command(SPEC, "--out", str(folder))
    assert result.returncode == 0, result.stderr
    table = pd.read_csv(folder / "switch_table.csv")
    document = json.loads((folder / "switch.json").read_text())
    return table, document


def test_command_writes_table_and_record(written):
    table, document = written
    assert list(table.columns) == list(switch.COLUMNS)
    assert list(table["corner"]) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert document["model"] == "sg13_lv_nmos"
    assert document["l_um"] == 0.13 and document["finger_width_um"] == 5
    assert document["w_um"] == document["fingers"] * 5
    assert document["bias"]["vds_v"] == 0.01 and document["bias"]["vsb_v"] == VCM
    assert set(document["bias"]["vgs_v"].values()) == {0.8}
    assert document["source"] == f"python3 -m domgm.switch {SPEC}"
    for row in table.itertuples(index=False):
        assert document["r_on_ohm"][row.corner] == pytest.approx(row.r_on_ohm, abs=1e-4)
        assert row.r_on_ohm == pytest.approx(row.r_on_w_ohm_um / document["w_um"], abs=1e-4)


# ---- physics of the table --------------------------------------------------
def test_table_positive_and_ordered(written):
    table, document = written
    r_on = dict(zip(table["corner"], table["r_on_w_ohm_um"]))
    assert all(math.isfinite(value) and value > 0 for value in r_on.values())

    # Slow silicon conducts worse than typical, fast better, at either end.
    for temperature in ("cold", "hot"):
        assert r_on[f"ff_{temperature}"] < r_on["tt"] < r_on[f"ss_{temperature}"]

    # At 0.8 V of VGS the threshold's rise in the cold outweighs the mobility
    # gain on the slow models, so ss cold and not ss hot is the worst corner.
    assert r_on["ss_cold"] > r_on["ss_hot"]
    assert switch.extremes(r_on) == ("ff_cold", "ss_cold")
    assert (document["lowest"], document["highest"]) == ("ff_cold", "ss_cold")


@pytest.mark.parametrize("r_on", [
    {"fast": 4.2, "slow": 6.6},
    {"slow": 6.6, "fast": 4.2},
])
def test_extremes_in_either_order(r_on):
    assert switch.extremes(r_on) == ("fast", "slow")


def test_chord_against_zero_bias_slope():
    """The 10 mV chord reads above 1/gds at 0 V, within the documented 1.7 to 3.3 %."""
    for item in switch.read_corners():
        table = lookup.load(switch.DEVICE, item.section, item.temperature)
        point = table.at(0.13, item.vdd - VCM, 0.01, VCM)
        chord = point["id_w"] / 0.01
        slope = 2 * chord - point["gds_w"]
        assert 0.015 < slope / chord - 1 < 0.035, item.name


# ---- sizing ----------------------------------------------------------------
def test_width_meets_target_at_typical(written):
    table, document = written
    r_on_width = table.set_index("corner").loc["tt", "r_on_w_ohm_um"]
    fingers = document["fingers"]
    assert r_on_width / (fingers * 5) <= 5
    assert r_on_width / ((fingers - 1) * 5) > 5


@pytest.mark.parametrize("r_on_width, fingers", [(1750.0, 70), (1750.01, 71), (1749.99, 70), (1.0, 1)])
def test_fingers_round_up(r_on_width, fingers):
    assert switch.fingers_for(r_on_width, 5.0) == fingers


# ---- grid edges ------------------------------------------------------------
def test_bias_at_grid_edges_reads():
    at_vsb = switch.read_r_on(corner("tt"), 0.6)
    at_vgs = switch.read_r_on(switch.Corner("tt", "tt", 27, 1.6), VCM)
    assert at_vsb.r_on_width > 0 and at_vgs.r_on_width > 0


def test_vsb_past_grid_fails(tmp_path):
    with pytest.raises(switch.SwitchError, match=r"corner tt: VSB 0.61 V is outside the grid"):
        switch.read_r_on(corner("tt"), 0.61)

    result = run_command(str(CASES / "spec_vsb_past_grid.yaml"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "VSB 0.61 V is outside the grid" in result.stderr


def test_vgs_past_grid_fails(tmp_path):
    with pytest.raises(switch.SwitchError, match=r"corner tt: VGS 1.21 V is outside the grid"):
        switch.read_r_on(switch.Corner("tt", "tt", 27, 1.61), VCM)

    result = run_command(SPEC, "--limits", str(CASES / "limits_vgs_past_grid.toml"),
                         "--out", str(tmp_path))
    assert result.returncode != 0
    assert "VGS 1.21 V is outside the grid" in result.stderr


def test_grid_edge_cases_run(tmp_path):
    for arguments in ([str(CASES / "spec_vsb_at_grid.yaml")],
                      [SPEC, "--limits", str(CASES / "limits_vgs_at_grid.toml")]):
        result = run_command(*arguments, "--out", str(tmp_path))
        assert result.returncode == 0, result.stderr


# ---- faults ----------------------------------------------------------------
def test_missing_tables_fail(tmp_path):
    with pytest.raises(lookup.TableError, match="no tables"):
        switch.read_r_on(corner("tt"), VCM, cache=tmp_path)

    result = run_command(SPEC, "--cache", str(tmp_path), "--out", str(tmp_path / "out"))
    assert result.returncode != 0
    assert "no tables" in result.stderr and "python3 -m domgm tables" in result.stderr
    assert not (tmp_path / "out").exists()


def test_garbled_spec_fails(tmp_path):
    result = run_command(str(CASES / "spec_garbled.yaml"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "spec_garbled.yaml: not valid YAML at line 8" in result.stderr
    assert not (tmp_path / "switch.json").exists()


def test_garbled_limits_fail(tmp_path):
    result = run_command(SPEC, "--limits", str(CASES / "limits_garbled.toml"), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "limits_garbled.toml: not valid TOML" in result.stderr
    assert not (tmp_path / "switch.json").exists()


# ---- ngspice check ---------------------------------------------------------
def operating_point(folder, width, fingers, drain):
    """VDS and ID of the switch at tt 27 C from one ngspice .op."""
    kit = build.kit_root()
    deck = f"""* mixer switch at tt 27 C
.lib {kit / build.MODEL_FILES[0]} mos_tt
.temp 27
Vd d 0 {drain}
Vg g 0 1.2
Vs s 0 {VCM}
Vb b 0 0
X1 d g s b sg13_lv_nmos w={width:g}u l=0.13u ng={fingers}
.control
op
print v(d)-v(s)
print i(vd)
.endc
.end
"""
    spiceinit = build.kit_spiceinit(kit)
    assert spiceinit.rstrip().endswith("set num_threads=1")
    log = spice.run(folder, "op", deck, spiceinit, "switch .op", OP_TIMEOUT,
                    {"PDK_ROOT": str(kit.parent), "PDK": kit.name})
    values = dict(match.groups() for match in map(PRINTED.match, log.splitlines()) if match)
    assert {"v(d)-v(s)", "i(vd)"} <= set(values), log
    return float(values["v(d)-v(s)"]), -float(values["i(vd)"])


def test_operating_point_holds_table(written, tmp_path):
    table, document = written
    vds, current = operating_point(tmp_path, document["w_um"], document["fingers"], VCM + 0.01)
    assert vds == pytest.approx(0.01, rel=1e-6)
    assert current > 0
    expected = table.set_index("corner").loc["tt", "r_on_ohm"]
    assert vds / current == pytest.approx(expected, rel=0.05)
