# ----------------------------------------------------------------------------
# test_slice.py  mixer and TIA slice sizing, prediction and check
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from domgm import mixer, slice as tia_slice

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "slice"
SIZING  = ROOT / "design" / "tia_slice" / "sizing.json"
SPEC    = ROOT / "specs" / "halow_zif4.yaml"
OPAMP   = ROOT / "design" / "miller_ota" / "sizing.json"
LO      = 900e6
RF      = LO + 0.5e6

# network of the default spec at typical
NETWORK = dict(c_bb=795.8e-12, r_series=219.0, r_f=1000.0, c_f=79.6e-12)


def figures(**changes):
    arguments = dict(frequency=RF, lo=LO, source=50.0, r_on=5.0, paths=4, c_rf=0.0,
                     a0=1e9, gbw=1e15, **NETWORK)
    arguments.update(changes)
    return tia_slice.predict(**arguments)


# ---- prediction against the thesis model -----------------------------------
def test_s11_is_the_thesis_model_for_an_ideal_tia_without_c_f():
    # With an ideal op-amp and no C_F the baseband node is R_series beside C_BB.
    predicted = figures(c_f=0.0)
    thesis = mixer.s11_db(RF, LO, 219.0, 795.8e-12, 50.0, 5.0, 4)
    assert predicted["s11_db"] == pytest.approx(thesis, abs=1e-6)


def test_drain_capacitance_shunts_the_port():
    bare = figures(c_f=0.0)
    loaded = figures(c_f=0.0, c_rf=1e-12)
    z = complex(*bare["z_port_ohm"])
    shunted = 1 / (1 / z + 2j * math.pi * RF * 1e-12)
    assert complex(*loaded["z_port_ohm"]) == pytest.approx(shunted, rel=1e-12)
    reflection = 20 * math.log10(abs((shunted - 50) / (shunted + 50)))
    assert loaded["s11_db"] == pytest.approx(reflection, abs=1e-9)


def test_transimpedance_at_low_offset_by_hand():
    # At 1 Hz offset C_BB and C_F are open: one path's baseband current is
    # sqrt(gamma)/M of the RF current, less the harmonic shunt's share, and it
    # all flows through R_F; the output is the difference of two paths.
    low = figures(frequency=LO + 1.0)
    g = mixer.gamma(4)
    branch = g * 219.0 / 4
    shunt = g * 55.0 / (1 - g)
    hand = 2 * math.sqrt(g) / 4 * shunt / (branch + shunt) * 1000.0
    assert low["zt_dbohm"] == pytest.approx(20 * math.log10(hand), abs=1e-6)
    assert abs(low["zt_dbohm"] - 20 * math.log10(hand / 2)) > 5


def test_more_drain_capacitance_lowers_the_match_here():
    assert figures(c_rf=1e-12)["s11_db"] > figures(c_rf=0.5e-12)["s11_db"]
    assert figures(c_rf=0.5e-12)["s11_db"] > figures(c_rf=0.0)["s11_db"]


# ---- committed sizing ------------------------------------------------------
def test_committed_sizing_meets_its_network():
    sizing = json.loads(SIZING.read_text())
    assert sizing["r_f"]["ohm"] == pytest.approx(1000.0, rel=2e-3)
    assert sizing["r_series"]["ohm"] == pytest.approx(218.91, rel=2e-3)
    assert sizing["c_bb"]["pf"] == pytest.approx(795.77, rel=1e-3)
    assert sizing["c_f"]["pf"] == pytest.approx(79.577, rel=1e-3)
    assert sizing["c_bb"]["w_um"] <= 75 and sizing["c_f"]["w_um"] <= 75
    bench = sizing["bench"]
    assert bench["rf_hz"] - bench["lo_hz"] == 0.5e6
    assert bench["settle_s"] >= 10 * bench["tau_s"]
    assert bench["stop_s"] == pytest.approx(bench["settle_s"] + bench["window_s"])
    # whole periods of both tones in the window
    for frequency in (bench["rf_hz"], bench["rf_hz"] - bench["lo_hz"]):
        periods = bench["window_s"] * frequency
        assert periods == pytest.approx(round(periods), abs=1e-6)


def test_sizing_fails_without_the_switch_table(tmp_path):
    with pytest.raises(tia_slice.SliceError, match="cannot read the switch table"):
        tia_slice.size(SPEC, tmp_path / "absent.json", OPAMP)


def test_sizing_fails_on_another_opamp(tmp_path):
    other = tmp_path / "sizing.json"
    other.write_text(json.dumps({"cell": "folded_ota"}))
    with pytest.raises(tia_slice.SliceError, match="not the sizing of miller_ota"):
        tia_slice.size(SPEC, CASES / "switch.json", other)


def test_switch_table_without_a_corner_fails():
    with pytest.raises(tia_slice.SliceError, match="no r_on at ss_hot"):
        tia_slice.switch_ron({"r_on_ohm": {"tt": 5.0}}, "ss_hot")
    with pytest.raises(tia_slice.SliceError, match="no drain capacitance at tt"):
        tia_slice.switch_drain({"w_um": 350, "c_drain_on_ff_um": {"tt": 1.0}}, "tt", 4)


def test_corners_without_tt_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.2\ntemp = 85\n')
    with pytest.raises(tia_slice.SliceError, match="names no tt corner"):
        tia_slice.read_corners(limits)


def test_garbled_corners_fail():
    with pytest.raises(tia_slice.SliceError, match="garbled"):
        tia_slice.read_corners(CASES / "garbled.toml")


# ---- check of the prediction -----------------------------------------------
def values(tmp_path, s11, transimpedance=50.0):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    f"s11,tt,{s11},dB,schematic\n"
                    f"transimpedance,tt,{transimpedance},dBohm,schematic\n")
    return path


def predicted_s11():
    return json.loads(SIZING.read_text())["predicted"]["tt"]["s11_db"]


@pytest.mark.parametrize("offset, agrees", [(1.99, True), (2.01, False), (-1.99, True), (-2.01, False)])
def test_s11_agreement_limit(tmp_path, offset, agrees):
    assert tia_slice.check(SIZING, values(tmp_path, predicted_s11() + offset)) is agrees


def test_missing_values_fail(tmp_path):
    with pytest.raises(tia_slice.SliceError, match="cannot read the simulated figures"):
        tia_slice.check(SIZING, tmp_path / "absent.csv")


def test_values_without_a_row_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns11,tt,-9.3,dB,schematic\n")
    with pytest.raises(tia_slice.SliceError, match="no single transimpedance at tt"):
        tia_slice.check(SIZING, path)


@pytest.mark.parametrize("lines, message", [
    ("s11,tt,minus nine,dB,schematic\n", "s11 at tt: cannot parse 'minus nine'"),
    ("s11,tt ibias=9u,-9.3,dB,schematic\n", "no single s11 at tt"),
    ("s11,tt ibias=,-9.3,dB,schematic\n", "cannot parse where 'tt ibias='"),
])
def test_garbled_or_misplaced_s11_fails(tmp_path, lines, message):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + lines + "transimpedance,tt,50,dBohm,schematic\n")
    with pytest.raises(tia_slice.SliceError, match=message):
        tia_slice.check(SIZING, path)


def test_figures_at_another_bias_point_are_left_out(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "s11,tt ibias=9u,-30.0,dB,schematic\n"
                    f"s11,tt ibias=10u,{predicted_s11()},dB,schematic\n"
                    "transimpedance,tt,50,dBohm,schematic\n")
    assert tia_slice.check(SIZING, path) is True


def test_command_exit_codes(tmp_path, capsys):
    assert tia_slice.main(["check", str(SIZING), str(values(tmp_path, predicted_s11()))]) == 0
    assert tia_slice.main(["check", str(SIZING), str(values(tmp_path, predicted_s11() + 3))]) == 1
    assert tia_slice.main(["check", str(SIZING), str(tmp_path / "absent.csv")]) == 2
    assert "outside 2 dB" in capsys.readouterr().out
