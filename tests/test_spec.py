# ----------------------------------------------------------------------------
# test_spec.py  receiver spec loader, refusals and the spec command
# ----------------------------------------------------------------------------
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from domgm import spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DEFAULT = ROOT / "specs" / "halow_zif4.yaml"
LIMITS = ROOT / "signoff" / "miller_ota.limits.toml"


def default_values():
    return yaml.safe_load(DEFAULT.read_text())


def load_values(folder, values, name="case"):
    path = Path(folder) / f"{name}.yaml"
    path.write_text(yaml.safe_dump(values))
    return spec.load(path, LIMITS)


def refusal(path_or_folder, values=None):
    with pytest.raises(spec.SpecError) as caught:
        if values is None:
            spec.load(path_or_folder, LIMITS)
        else:
            load_values(path_or_folder, values)
    return str(caught.value)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "domgm", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


# ---- shipped specs ---------------------------------------------------------
@pytest.mark.parametrize("name", ["halow_zif1", "halow_zif2", "halow_zif4", "halow_lif1", "halow_lif2"])
def test_shipped_specs_load(name):
    loaded = spec.load(ROOT / "specs" / f"{name}.yaml", LIMITS)
    assert loaded.name == name
    assert set(loaded.defaulted) == {"baseband_pf", "tia_feedback_pf"}


def test_default_values():
    loaded = spec.load(DEFAULT, LIMITS)
    values = loaded.values
    assert values["source_resistance_ohm"] == 50 and values["paths"] == 4
    assert values["switch_ron_ohm"] == 5 and values["differential"] is False
    assert values["lo_band_mhz"] == [863, 930] and values["gain_range_db"] == [24, 46]
    assert values["channel_bandwidth_mhz"] == 4 and values["mode"] == "zif"
    assert values["tia_feedback_ohm"] == 1000 and values["filter_q"] == 0.25
    assert values["gain_error_dc_db"] == 0.1 and values["gain_error_edge_db"] == 1.0
    assert values["vcm_v"] == 0.4
    assert values["tia_feedback_pf"] == pytest.approx(79.577, abs=0.001)
    assert values["baseband_pf"] == pytest.approx(795.775, abs=0.001)


def test_given_capacitances_are_used(tmp_path):
    values = dict(default_values(), tia_feedback_pf=100, baseband_pf=500)
    loaded = load_values(tmp_path, values)
    assert loaded.defaulted == ()
    assert loaded.network.feedback_capacitance == pytest.approx(100e-12)
    assert loaded.network.baseband_capacitance == pytest.approx(500e-12)


# ---- refused combinations --------------------------------------------------
# Each refusal has a case just past its edge and one just inside.
REFUSED = [
    ("spec_ron_at_source.yaml",              ["switch_ron_ohm", "source_resistance_ohm"], "no R_BB can match"),
    ("spec_ron_at_source_differential.yaml", ["switch_ron_ohm", "source_resistance_ohm", "differential"], "no R_BB can match"),
    ("spec_two_paths.yaml",                  ["paths"], "harmonic shunt R_sh = 37.5 ohm"),
    ("spec_series_negative.yaml",            ["tia_feedback_ohm", "switch_ron_ohm"], "with the derived A0"),
    ("spec_series_negative_at_row.yaml",     ["tia_feedback_ohm"], "R_series = R_BB - R_F/(1 + A0) = -93.16 ohm"),
    ("spec_a0_over_ceiling.yaml",            ["gain_error_dc_db", "tia_feedback_ohm"], "exceeds the 56.3 dB"),
    ("spec_edge_unreachable.yaml",           ["gain_error_edge_db", "gain_error_dc_db"], "for any GBW"),
    ("spec_lif_4mhz.yaml",                   ["mode", "channel_bandwidth_mhz"], "lif only for 1 and 2 MHz"),
    ("spec_lif_without_if.yaml",             ["if_mhz"], "missing"),
    ("spec_lif_wrong_if.yaml",               ["if_mhz", "channel_bandwidth_mhz"], "allowed 1.5"),
    ("spec_zif_with_if.yaml",                ["if_mhz", "mode"], "lif mode only"),
]

ACCEPTED = [
    "spec_ron_below_source.yaml",
    "spec_ron_below_source_differential.yaml",
    "spec_three_paths.yaml",
    "spec_series_positive.yaml",
    "spec_a0_under_ceiling.yaml",
    "spec_edge_reachable.yaml",
]


@pytest.mark.parametrize("case, keys, phrase", REFUSED)
def test_refused_combination(case, keys, phrase):
    message = refusal(CASES / case)
    for key in keys:
        assert key in message
    assert phrase in message
    assert "allowed" in message


@pytest.mark.parametrize("case", ACCEPTED)
def test_accepted_near_edge(case):
    spec.load(CASES / case, LIMITS)


def test_series_edge_is_tight():
    inside = spec.load(CASES / "spec_series_positive.yaml", LIMITS)
    assert 0 < inside.baseband["r_series_derived"] < 0.01


def test_ceiling_edge_is_tight():
    inside = spec.load(CASES / "spec_a0_under_ceiling.yaml", LIMITS)
    assert 56.28 < inside.requirement.a0_db < 56.3
    message = refusal(CASES / "spec_a0_over_ceiling.yaml")
    assert "A0 = 56.30" in message


def test_two_paths_names_both_reasons():
    message = refusal(CASES / "spec_two_paths.yaml")
    assert "paths = 2 is out of range; allowed integer 3 to 16" in message
    assert "below the match R_S - r_on = 45.0 ohm" in message


# ---- every key, just past each limit ---------------------------------------
RANGES = [
    ("source_resistance_ohm", 1, 1000),
    ("switch_ron_ohm", 0.1, 100),
    ("tia_feedback_ohm", 100, 100000),
    ("tia_feedback_pf", 0, 1000),
    ("baseband_pf", 0, 10000),
    ("filter_q", 0.05, 1),
    ("gain_error_dc_db", 0.01, 3),
    ("gain_error_edge_db", 0.1, 6),
    ("vcm_v", 0.2, 0.8),
]


def past(value, direction):
    step = 1e-3 * (abs(value) or 1)
    return value + direction * step


@pytest.mark.parametrize("key, low, high", RANGES)
def test_number_just_past_range(tmp_path, key, low, high):
    for value in (past(low, -1), past(high, +1)):
        message = refusal(tmp_path, dict(default_values(), **{key: value}))
        assert f"{key} = {value!r} is out of range; allowed {low:g} to {high:g}" in message


@pytest.mark.parametrize("key, low, high", RANGES)
def test_number_at_range_edge(tmp_path, key, low, high):
    # The edge value itself passes the key check; a combination may still
    # refuse it, so only the range message is looked for.
    for value in (low, high):
        try:
            load_values(tmp_path, dict(default_values(), **{key: value}))
        except spec.SpecError as error:
            assert f"{key} = " not in str(error) or "out of range" not in str(error)


@pytest.mark.parametrize("value, passes", [(2, False), (3, True), (16, True), (17, False),
                                           (4.0, False), (4.5, False), (True, False)])
def test_paths(tmp_path, value, passes):
    values = dict(default_values(), paths=value)
    if passes:
        load_values(tmp_path, values)
    else:
        assert "paths = " in refusal(tmp_path, values)


@pytest.mark.parametrize("key, value", [
    ("lo_band_mhz", [99.9, 930]),
    ("lo_band_mhz", [863, 3000.1]),
    ("lo_band_mhz", [930, 863]),
    ("lo_band_mhz", [863, 863]),
    ("lo_band_mhz", [863]),
    ("lo_band_mhz", 900),
    ("gain_range_db", [46, 24]),
    ("gain_range_db", [24, "46"]),
    ("channel_bandwidth_mhz", 3),
    ("channel_bandwidth_mhz", "4"),
    ("mode", "nif"),
    ("mode", 1),
    ("differential", "maybe"),
    ("differential", 0),
])
def test_other_keys_refused(tmp_path, key, value):
    message = refusal(tmp_path, dict(default_values(), **{key: value}))
    assert f"{key} = " in message
    assert "allowed" in message


@pytest.mark.parametrize("key", [key for key, _, _ in RANGES])
@pytest.mark.parametrize("value", ["5", True, math.nan, math.inf, None, [5]])
def test_not_a_number(tmp_path, key, value):
    message = refusal(tmp_path, dict(default_values(), **{key: value}))
    assert f"{key} = " in message
    assert "allowed" in message


def test_lif_spec_with_if(tmp_path):
    values = dict(default_values(), mode="lif", channel_bandwidth_mhz=1, if_mhz=1)
    loaded = load_values(tmp_path, values)
    assert loaded.requirement.edge_frequency == 1.5e6


def test_default_capacitance_out_of_range(tmp_path):
    # R_F = 100 ohm on a 1 MHz zif channel puts the default C_F at 3183 pF
    values = dict(default_values(), channel_bandwidth_mhz=1, tia_feedback_ohm=100)
    message = refusal(tmp_path, values)
    assert "tia_feedback_pf = 3183 (the default, 1/(2 pi R_F f_edge)) is out of range" in message


# ---- unreadable specs ------------------------------------------------------
@pytest.mark.parametrize("key", [key for key, rule in spec.KEYS.items() if rule.required])
def test_missing_key(tmp_path, key):
    values = default_values()
    del values[key]
    message = refusal(tmp_path, values)
    assert f"{key} is missing; allowed" in message


def test_missing_key_case():
    assert "paths is missing; allowed integer 3 to 16" in refusal(CASES / "spec_missing_key.yaml")


def test_one_problem_is_given_alone():
    path = CASES / "spec_missing_key.yaml"
    assert refusal(path) == f"{path}: paths is missing; allowed integer 3 to 16"


def test_unknown_key():
    assert "unknown key 'tia_feedback_kohm'" in refusal(CASES / "spec_unknown_key.yaml")


def test_not_a_number_case():
    assert "switch_ron_ohm = '5 ohm' is not a number; allowed 0.1 to 100 ohm" in \
        refusal(CASES / "spec_not_a_number.yaml")


def test_malformed_yaml():
    assert "not valid YAML at line 7" in refusal(CASES / "spec_malformed.yaml")


def test_duplicate_key():
    assert "duplicate key 'paths'" in refusal(CASES / "spec_duplicate_key.yaml")


def test_not_a_mapping():
    assert "must be a mapping" in refusal(CASES / "spec_not_a_mapping.yaml")


def test_empty_file(tmp_path):
    (tmp_path / "empty.yaml").write_text("")
    assert "the spec is empty" in refusal(tmp_path / "empty.yaml")


def test_missing_file(tmp_path):
    assert "cannot read the spec" in refusal(tmp_path / "absent.yaml")


def test_missing_limits(tmp_path):
    with pytest.raises(spec.SpecError, match="limits file does not exist; give its path with --limits"):
        spec.load(DEFAULT, tmp_path / "absent.toml")


def test_garbled_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]\nname = ")
    with pytest.raises(spec.SpecError, match="cannot read the limits"):
        spec.load(DEFAULT, limits)


def test_command_runs_from_another_folder(tmp_path):
    result = subprocess.run([sys.executable, "-m", "domgm", "spec", str(DEFAULT), "--out", "out"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert json.loads((tmp_path / "out" / "halow_zif4.json").read_text())["rows"]["ugb"]["min"] == 40


def test_command_names_an_absent_limits_file(tmp_path):
    result = run_command("spec", "specs/halow_zif4.yaml", "--limits", str(tmp_path / "absent.toml"),
                         "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert "absent.toml: the limits file does not exist; give its path with --limits" in result.stderr


def test_limits_without_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name      = "ugb"', 'name      = "ugb_renamed"'))
    with pytest.raises(spec.SpecError, match="no row ugb"):
        spec.load(DEFAULT, limits)


# ---- spec command ----------------------------------------------------------
def test_command_prints_table(tmp_path):
    result = run_command("spec", "specs/halow_zif4.yaml", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    out = result.stdout
    for text in ("R_BB", "222.07", "795.8", "218.91", "4.000", "48.38 dB", "27.72 MHz",
                 "dc_gain", ">= 50 dB", "ugb", ">= 40 MHz", "tia_error_edge", "<= 1 dB"):
        assert text in out

    record = json.loads((tmp_path / "halow_zif4.json").read_text())
    assert record["opamp"]["a0_db"] == pytest.approx(48.38, abs=0.01)
    assert record["opamp"]["gbw_mhz"] == pytest.approx(27.72, abs=0.01)
    assert record["baseband"]["r_bb_ohm"] == pytest.approx(222.07, abs=0.01)
    assert record["rows"]["dc_gain"]["min"] == 50


def test_command_is_repeatable(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    assert run_command("spec", "specs/halow_lif2.yaml", "--out", str(first)).returncode == 0
    assert run_command("spec", "specs/halow_lif2.yaml", "--out", str(second)).returncode == 0
    assert (first / "halow_lif2.json").read_bytes() == (second / "halow_lif2.json").read_bytes()


@pytest.mark.parametrize("case", ["spec_two_paths.yaml", "spec_malformed.yaml", "absent.yaml"])
def test_command_refuses_and_writes_nothing(tmp_path, case):
    result = run_command("spec", str(CASES / case), "--out", str(tmp_path / "out"))
    assert result.returncode == 1
    assert result.stderr.startswith("domgm spec: ")
    assert not (tmp_path / "out").exists()
