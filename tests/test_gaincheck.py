# ----------------------------------------------------------------------------
# test_gaincheck.py  the DC-gain prediction check
# ----------------------------------------------------------------------------
import csv
import subprocess
import sys
from pathlib import Path

import pytest

from domgm.sizing import gaincheck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
SIZING = ROOT / "design" / "miller_ota" / "sizing.json"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_cold_rc", "ss_hot_rc"]

# gaincheck_values.csv is the spec/values.csv of `make gaincheck` on the
# committed sizing, so the check must pass on it. Its dc_gain is held at
# three bias points, while write_values gives the where of a row without at.


def write_values(path, gains, extra=()):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for corner, value in gains.items():
            writer.writerow(["dc_gain", corner, value, "dB", "schematic"])
        for row in extra:
            writer.writerow(row)
    return path


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "domgm.sizing.gaincheck", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


# ---- comparison ------------------------------------------------------------
@pytest.mark.parametrize("predicted, passes", [(50.51, False), (49.49, False), (50.49, True), (49.51, True)])
def test_tolerance_on_each_side(predicted, passes):
    _, failed = gaincheck.compare({"tt": predicted}, {"tt": 50.0})
    assert (failed == []) == passes


@pytest.mark.parametrize("first, second", [(50.0, 51.0), (51.0, 50.0)])
def test_the_failing_corner_is_named_in_either_order(first, second):
    _, failed = gaincheck.compare({"tt": first, "ff_hot": second}, {"tt": 50.0, "ff_hot": 50.0})
    assert failed == (["ff_hot"] if second == 51.0 else ["tt"])


def test_prediction_without_simulation_fails():
    with pytest.raises(gaincheck.CheckError, match="no simulated DC gain at ff_hot"):
        gaincheck.compare({"tt": 50.0, "ff_hot": 50.0}, {"tt": 50.0})


# ---- simulated figures -----------------------------------------------------
def test_values_are_read_for_every_corner():
    gains = gaincheck.simulated_gains(FIXTURES / "gaincheck_values.csv", CORNERS)
    assert set(CORNERS) <= set(gains)


def test_the_fixture_is_read_at_the_nominal_bias_point():
    gains = gaincheck.simulated_gains(FIXTURES / "gaincheck_values.csv", CORNERS)
    assert gains["tt"] == 57.87296
    assert gains["ff_hot"] == 56.15785


@pytest.mark.parametrize("order", [1, -1])
def test_the_nominal_bias_point_is_picked_in_either_order(tmp_path, order):
    extra = [["dc_gain", f"{corner} ibias={current}", value, "dB", "schematic"]
             for corner in CORNERS
             for current, value in [("9u", 56.0), ("10u", 57.0), ("11u", 58.0)][::order]]
    path = write_values(tmp_path / "values.csv", {}, extra)
    assert gaincheck.simulated_gains(path, CORNERS) == {corner: 57.0 for corner in CORNERS}


def test_a_corner_without_its_nominal_bias_point_fails(tmp_path):
    extra = [["dc_gain", f"{corner} ibias={current}", 57.0, "dB", "schematic"]
             for corner in CORNERS for current in ("9u", "10u", "11u")
             if (corner, current) != ("ss_cold", "10u")]
    path = write_values(tmp_path / "values.csv", {}, extra)
    with pytest.raises(gaincheck.CheckError, match="no dc_gain at ss_cold"):
        gaincheck.simulated_gains(path, CORNERS)


def test_a_corner_at_two_nominal_bias_points_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", {corner: 57.0 for corner in CORNERS},
                        extra=[["dc_gain", "tt ibias=10u", 57.5, "dB", "schematic"]])
    with pytest.raises(gaincheck.CheckError, match="dc_gain at tt is given at two nominal bias points"):
        gaincheck.simulated_gains(path, CORNERS)


@pytest.mark.parametrize("where", ["tt ibias=", "tt ibias 10u", "", "tt, 40 samples"])
def test_garbled_where_fails(tmp_path, where):
    path = write_values(tmp_path / "values.csv", {corner: 57.0 for corner in CORNERS[1:]},
                        extra=[["dc_gain", where, 57.0, "dB", "schematic"]])
    with pytest.raises(gaincheck.CheckError, match="cannot parse where|no statistic"):
        gaincheck.simulated_gains(path, CORNERS)


def test_missing_corner_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", {corner: 57.0 for corner in CORNERS[:-1]})
    with pytest.raises(gaincheck.CheckError, match="no dc_gain at ss_hot_rc"):
        gaincheck.simulated_gains(path, CORNERS)


def test_garbled_number_fails(tmp_path):
    gains = {corner: 57.0 for corner in CORNERS}
    gains["ff_hot"] = "57.0dB"
    path = write_values(tmp_path / "values.csv", gains)
    with pytest.raises(gaincheck.CheckError, match="dc_gain at ff_hot: cannot parse"):
        gaincheck.simulated_gains(path, CORNERS)


def test_corner_given_twice_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", {corner: 57.0 for corner in CORNERS},
                        extra=[["dc_gain", "tt", 57.5, "dB", "schematic"]])
    with pytest.raises(gaincheck.CheckError, match="holds dc_gain at tt twice"):
        gaincheck.simulated_gains(path, CORNERS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(gaincheck.CheckError, match="cannot read the simulated figures"):
        gaincheck.simulated_gains(tmp_path / "absent.csv", CORNERS)


# ---- command ---------------------------------------------------------------
def test_committed_sizing_passes_on_its_schematic_run():
    result = run(SIZING, FIXTURES / "gaincheck_values.csv")
    assert result.returncode == 0, result.stderr
    assert "within 0.5 dB at every corner" in result.stdout
    assert f"against {FIXTURES / 'gaincheck_values.csv'}" in result.stdout


def test_simulation_shifted_past_the_tolerance_fails(tmp_path):
    gains = gaincheck.simulated_gains(FIXTURES / "gaincheck_values.csv", CORNERS)
    gains["ss_hot"] += 0.6
    path = write_values(tmp_path / "values.csv", gains)
    result = run(SIZING, path)
    assert result.returncode == 1
    assert "dc-gain check failed: off by more than 0.5 dB at ss_hot" in result.stderr


def test_garbled_sizing_fails():
    result = run(CASES / "sizing_garbled.json", FIXTURES / "gaincheck_values.csv")
    assert result.returncode == 1
    assert "dc-gain check failed" in result.stderr
