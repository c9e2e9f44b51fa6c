# ----------------------------------------------------------------------------
# test_va.py  behavioural Verilog-A model of the Miller op-amp
# ----------------------------------------------------------------------------
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from domgm import behaviour

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VALUES = ROOT / "tests" / "fixtures" / "va_values.csv"
COMMITTED = ROOT / "va" / "miller_ota.va"
HEADER = ["* va test at tt, 1.2 V, 27 C", ".option seed=1", ".temp 27", ".param vdd=1.2"]
BENCH = behaviour.Bench(vdd=1.2, vcm=0.4, bias=10e-6, load_resistance=5e3,
                        load_capacitance=2e-12)
LOAD = behaviour.Load(5e3, 2e-12)

# tests/fixtures/va_values.csv is the spec/values.csv of the sign-off run
# from which va/miller_ota.va was written (see tests/fixtures/README.md).


def write_values(path, records):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(records)
    return path


def case_records():
    with open(VALUES, newline="") as stream:
        return [list(record.values()) for record in csv.DictReader(stream)]


def committed_parameters():
    text = COMMITTED.read_text()
    return {name: float(value) for name, value
            in re.findall(r"^\s*parameter real (\w+)\s*=\s*(\S+);", text, re.MULTILINE)}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return behaviour.compile_model(COMMITTED, tmp_path_factory.mktemp("va") / "miller_ota.osdi")


# ---- measured figures ------------------------------------------------------
def test_figures_are_read_at_tt_in_si_units():
    figures = behaviour.read_figures(VALUES)
    assert figures["dc_gain"] == pytest.approx(57.83868)
    assert figures["ugb"] == pytest.approx(58.98566e6)
    assert figures["phase_margin"] == pytest.approx(67.155441345)
    assert figures["noise_1mhz"] == pytest.approx(6.6900974943e-9)
    assert figures["supply_current"] == pytest.approx(686.24654134e-6)
    assert figures["dc_error"] == pytest.approx(0.389799834e-3)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(behaviour.BehaviourError, match="cannot read the measured figures"):
        behaviour.read_figures(tmp_path / "absent.csv")


def test_garbled_values_file_fails():
    with pytest.raises(behaviour.BehaviourError, match="cannot read the measured figures: .* has columns"):
        behaviour.read_figures(CASES / "va_values_garbled.csv")


def test_missing_row_fails(tmp_path):
    path = write_values(tmp_path / "values.csv",
                        [record for record in case_records() if record[0] != "ugb"])
    with pytest.raises(behaviour.BehaviourError, match="no ugb at tt"):
        behaviour.read_figures(path)


def test_missing_corner_fails(tmp_path):
    records = [record for record in case_records()
               if not (record[0] == "phase_margin" and record[1] == "tt")]
    path = write_values(tmp_path / "values.csv", records)
    with pytest.raises(behaviour.BehaviourError, match="no phase_margin at tt"):
        behaviour.read_figures(path)


@pytest.mark.parametrize("column, value, message", [
    (2, "6.65nV", "noise_1mhz at tt: cannot parse '6.65nV'"),
    (2, "nan", "noise_1mhz at tt: 'nan' is not a finite number"),
    (3, "uV/rtHz", "is in 'uV/rtHz', expected nV/rtHz"),
    (4, "schematic", "not the extracted one"),
])
def test_garbled_figure_fails(tmp_path, column, value, message):
    records = case_records()
    for record in records:
        if record[0] == "noise_1mhz" and record[1] == "tt":
            record[column] = value
    path = write_values(tmp_path / "values.csv", records)
    with pytest.raises(behaviour.BehaviourError, match=message):
        behaviour.read_figures(path)


def test_figure_given_twice_fails(tmp_path):
    records = case_records() + [["ugb", "tt", "60", "MHz", "layout"]]
    with pytest.raises(behaviour.BehaviourError, match="holds ugb at tt twice"):
        behaviour.read_figures(write_values(tmp_path / "values.csv", records))


# Rows that the locked limits hold at 9, 10 and 11 uA, as a sign-off run now writes them
HELD = ("dc_gain", "ugb", "phase_margin", "noise_1mhz", "supply_current")


def bias_records(order=1):
    """The fixture's records with each held row at three bias points; 10 uA keeps the figure."""
    records = []
    for row, where, value, unit, netlist in case_records():
        if row in HELD and where == "tt":
            for current, factor in [("9u", 0.9), ("10u", 1.0), ("11u", 1.1)][::order]:
                records.append([row, f"tt ibias={current}", f"{float(value) * factor!r}", unit, netlist])
        else:
            records.append([row, where, value, unit, netlist])
    return records


@pytest.mark.parametrize("order", [1, -1])
def test_figures_are_read_at_the_nominal_bias_point_in_either_order(tmp_path, order):
    path = write_values(tmp_path / "values.csv", bias_records(order))
    assert behaviour.read_figures(path) == behaviour.read_figures(VALUES)


def test_figures_are_read_at_the_bias_point_of_the_run(tmp_path):
    records = bias_records() + [["dc_error", "tt ibias=9u", "0.5", "mV", "layout"]]
    figures = behaviour.read_figures(write_values(tmp_path / "values.csv", records), current=9e-6)
    assert figures["ugb"] == pytest.approx(58.98566e6 * 0.9)
    assert figures["dc_error"] == pytest.approx(0.5e-3)


def test_figures_at_another_supply_are_left_out(tmp_path):
    records = bias_records() + [["dc_error", "tt vdd=1.08", "0.5", "mV", "layout"]]
    assert behaviour.read_figures(write_values(tmp_path / "values.csv", records)) == \
        behaviour.read_figures(VALUES)


def test_figures_missing_at_the_bias_point_of_the_run_fail(tmp_path):
    path = write_values(tmp_path / "values.csv", bias_records())
    with pytest.raises(behaviour.BehaviourError, match="no dc_error at tt and 9 uA"):
        behaviour.read_figures(path, current=9e-6)


def test_figure_given_at_two_nominal_bias_points_fails(tmp_path):
    records = bias_records() + [["dc_error", "tt ibias=10u", "0.5", "mV", "layout"]]
    with pytest.raises(behaviour.BehaviourError, match="dc_error is given 2 times at tt and 10 uA"):
        behaviour.read_figures(write_values(tmp_path / "values.csv", records))


@pytest.mark.parametrize("where", ["tt ibias=", "tt ibias=9u ibias=10u", "tt ibias=9u, worst", ""])
def test_garbled_where_fails(tmp_path, where):
    records = case_records() + [["ugb", where, "60", "MHz", "layout"]]
    with pytest.raises(behaviour.BehaviourError, match="cannot read the measured figures: .*where"):
        behaviour.read_figures(write_values(tmp_path / "values.csv", records))


def test_garbled_bias_current_fails(tmp_path):
    records = bias_records() + [["dc_error", "tt ibias=ten", "0.5", "mV", "layout"]]
    with pytest.raises(behaviour.BehaviourError, match="ibias of 'ibias=ten' 'ten' is not a SPICE number"):
        behaviour.read_figures(write_values(tmp_path / "values.csv", records))


@pytest.mark.parametrize("text, value", [("5k", 5e3), ("2p", 2e-12), ("10u", 10e-6),
                                         ("1meg", 1e6), ("1.2", 1.2), ("10uA", 10e-6)])
def test_spice_numbers(text, value):
    assert behaviour.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(behaviour.BehaviourError, match="'k5' is not a SPICE number"):
        behaviour.spice_number("k5")


def test_printed_figures_are_parsed():
    log = "dc_gain_db = 5.7530200000e+01\nugb_mhz = 5.899052e+01\n"
    assert behaviour.printed(log, ("dc_gain_db", "ugb_mhz"), "ac") == {
        "dc_gain_db": 57.5302, "ugb_mhz": 58.99052}


@pytest.mark.parametrize("log, message", [
    ("dc_gain_db = 57.5\n", "ngspice printed no ugb_mhz"),
    ("dc_gain_db = 57.5\nugb_mhz = 5.9e+01x\n", "unparsed figure line"),
    ("dc_gain_db = inf\nugb_mhz = 59\n", "dc_gain_db is inf"),
])
def test_missing_or_garbled_printed_figure_fails(log, message):
    with pytest.raises(behaviour.BehaviourError, match=message):
        behaviour.printed(log, ("dc_gain_db", "ugb_mhz"), "ac")


# ---- run folder ------------------------------------------------------------
def fake_run(folder, include=".include cells.spice", cells="* cells\n"):
    run = folder / "spec" / "ac" / "tt"
    run.mkdir(parents=True)
    body = (ROOT / "design" / "miller_ota" / "benches" / "ac.sp").read_text().splitlines()[1:]
    (run / "run.sp").write_text("\n".join([*HEADER, include, *body]) + "\n")
    (run / "cells.spice").write_text(cells)
    return folder


def test_bench_conditions_are_read_from_the_run(tmp_path):
    assert behaviour.bench_conditions(fake_run(tmp_path)) == BENCH


def test_bias_is_the_last_param_of_the_run(tmp_path):
    folder = fake_run(tmp_path)
    path = folder / "spec" / "ac" / "tt" / "run.sp"
    lines = path.read_text().splitlines()
    lines.insert(len(HEADER), ".param ibias=9u")
    lines.insert(-1, ".param ibias=9u")
    path.write_text("\n".join(lines) + "\n")
    assert behaviour.bench_conditions(folder).bias == pytest.approx(9e-6)


def test_bias_set_after_the_bench_wins(tmp_path):
    folder = fake_run(tmp_path)
    path = folder / "spec" / "ac" / "tt" / "run.sp"
    path.write_text(path.read_text() + ".param signoff_spare0=0 ibias=11u\n")
    assert behaviour.bench_conditions(folder).bias == pytest.approx(11e-6)


def test_bias_without_its_param_fails(tmp_path):
    folder = fake_run(tmp_path)
    path = folder / "spec" / "ac" / "tt" / "run.sp"
    text = path.read_text()
    assert ".param ibias = 10u" in text
    path.write_text(text.replace(".param ibias = 10u", ""))
    with pytest.raises(behaviour.BehaviourError, match="bias is \\{ibias\\}, and the deck has no .param ibias"):
        behaviour.bench_conditions(folder)


def test_garbled_bias_param_fails(tmp_path):
    folder = fake_run(tmp_path)
    path = folder / "spec" / "ac" / "tt" / "run.sp"
    path.write_text(path.read_text().replace(".param ibias = 10u", ".param ibias = u10"))
    with pytest.raises(behaviour.BehaviourError, match="bias 'u10' is not a SPICE number"):
        behaviour.bench_conditions(folder)


def test_run_without_cells_fails(tmp_path):
    with pytest.raises(behaviour.BehaviourError, match="no .include of the cells"):
        behaviour.split_run(fake_run(tmp_path, include="* no cells"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(behaviour.BehaviourError, match="run signoff on miller_ota first"):
        behaviour.split_run(tmp_path)


# ---- loop fit --------------------------------------------------------------
def test_two_pole_fit_matches_hand_calculation():
    # With a = fu/p1 and b = fu/p2, |T(fu)| = 1 gives (1 + a^2)(1 + b^2) = A0^2
    # and the margin gives atan a + atan b = 180 - PM, so a + b = A0 sin PM and
    # ab = 1 + A0 cos PM. The fit also takes the phase at 1 Hz as its zero,
    # which moves p2 by 4e-5 here.
    a0, ugb, margin = 1000.0, 50e6, 60.0
    total = a0 * math.sin(math.radians(margin))
    product = 1 + a0 * math.cos(math.radians(margin))
    a = (total + math.sqrt(total ** 2 - 4 * product)) / 2
    b = (total - math.sqrt(total ** 2 - 4 * product)) / 2

    poles = behaviour.fit_poles(60.0, ugb, margin, math.inf, behaviour.Output(0.0, 0.0), LOAD)
    assert poles.gain == pytest.approx(a0)
    assert poles.pole1 == pytest.approx(ugb / a, rel=1e-3)
    assert poles.pole2 == pytest.approx(ugb / b, rel=1e-3)
    assert ugb / a == pytest.approx(57.77e3, rel=1e-3)
    assert ugb / b == pytest.approx(86.37e6, rel=1e-3)


def test_output_divider_sets_the_internal_gain():
    output = behaviour.Output(4600.0, 330.0)
    poles = behaviour.fit_poles(57.53, 59e6, 67.8, 36e6, output, LOAD)
    assert poles.gain == pytest.approx(10 ** (57.53 / 20) * 9600 / 5000)
    assert abs(behaviour.loop_gain(1.0, poles, output, LOAD)) == pytest.approx(
        10 ** (57.53 / 20), rel=1e-6)


def test_impossible_margin_fails():
    with pytest.raises(behaviour.BehaviourError, match="no poles give a UGB of 50 MHz"):
        behaviour.fit_poles(60.0, 50e6, 100.0, math.inf, behaviour.Output(0.0, 0.0), LOAD)


def test_loop_figures_of_one_pole_match_hand_calculation():
    # T = A0 / (1 + jf/fp) crosses 0 dB at fp sqrt(A0^2 - 1), where its phase
    # is -atan(sqrt(A0^2 - 1)); the margin is read against the phase at 1 Hz.
    a0, pole = 1000.0, 10e3
    frequency = np.logspace(0, 9, 901)
    figures = behaviour.loop_figures(frequency, a0 / (1 + 1j * frequency / pole))
    ugb = pole * math.sqrt(a0 ** 2 - 1)
    margin = 180 - math.degrees(math.atan(ugb / pole)) + math.degrees(math.atan(1 / pole))
    assert figures["dc_gain"] == pytest.approx(60.0, abs=1e-6)
    assert figures["ugb"] == pytest.approx(ugb, rel=1e-3)
    assert figures["phase_margin"] == pytest.approx(margin, abs=0.01)


def test_fit_recovers_a_known_loop():
    output = behaviour.Output(4600.0, 330.0)
    known = behaviour.Poles(gain=1500.0, pole1=60e3, pole2=25e6, zero=35e6)
    frequency = np.logspace(0, 9, 901)
    loop = behaviour.loop_gain(frequency, known, output, LOAD)
    figures = behaviour.loop_figures(frequency, loop)

    fitted = behaviour.fit_zero(frequency, loop, figures["dc_gain"], figures["ugb"],
                                figures["phase_margin"], output, LOAD)
    assert fitted.gain == pytest.approx(known.gain, rel=1e-3)
    assert fitted.pole1 == pytest.approx(known.pole1, rel=0.01)
    assert fitted.pole2 == pytest.approx(known.pole2, rel=0.01)
    assert fitted.zero == pytest.approx(known.zero, rel=0.01)


# ---- noise and swing -------------------------------------------------------
def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(0, 7, 71)
    density = np.sqrt(40e-18 * (1 + 150e3 / frequency))
    assert behaviour.flicker_corner(frequency, density) == pytest.approx(150e3, rel=1e-4)


def test_flicker_fit_needs_three_points():
    with pytest.raises(behaviour.BehaviourError, match="has 2 points up to"):
        behaviour.flicker_corner([1.0, 10.0, 1e7], [1e-6, 3e-7, 6e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_swing_is_read_in_either_sweep_order(order):
    drive = np.linspace(-0.05, 0.05, 101)
    out = 0.6 + 0.55 * np.tanh(drive / 2e-3) + 0.002 * drive
    sweep = np.column_stack([drive, out])[::order]
    low, high = behaviour.swing(sweep)
    assert low == pytest.approx(0.05 - 0.0001, abs=1e-4)
    assert high == pytest.approx(1.15 + 0.0001, abs=1e-4)


def test_unclamped_swing_fails():
    drive = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(behaviour.BehaviourError, match="at its low end, so it is not clamped"):
        behaviour.swing(np.column_stack([drive, 0.4 + 10 * drive]))


# ---- comparison ------------------------------------------------------------
EXTRACTED = {"dc_gain_db": 57.5, "ugb_mhz": 59.0, "pm_deg": 67.8, "en_1mhz_nv": 6.65}


@pytest.mark.parametrize("figure, value, passes", [
    ("dc_gain_db", 58.49, True), ("dc_gain_db", 58.51, False),
    ("dc_gain_db", 56.51, True), ("dc_gain_db", 56.49, False),
    ("ugb_mhz", 59.0 * 1.099, True), ("ugb_mhz", 59.0 * 1.101, False),
    ("ugb_mhz", 59.0 * 0.901, True), ("ugb_mhz", 59.0 * 0.899, False),
    ("pm_deg", 72.79, True), ("pm_deg", 72.81, False),
    ("pm_deg", 62.81, True), ("pm_deg", 62.79, False),
    ("en_1mhz_nv", 6.65 * 1.099, True), ("en_1mhz_nv", 6.65 * 1.101, False),
    ("en_1mhz_nv", 6.65 * 0.901, True), ("en_1mhz_nv", 6.65 * 0.899, False),
])
def test_tolerance_on_each_side(figure, value, passes):
    _, failed = behaviour.compare({**EXTRACTED, figure: value}, EXTRACTED)
    assert failed == ([] if passes else [figure])


def test_every_figure_outside_is_named():
    model = {**EXTRACTED, "dc_gain_db": 59.0, "en_1mhz_nv": 5.0}
    _, failed = behaviour.compare(model, EXTRACTED)
    assert failed == ["dc_gain_db", "en_1mhz_nv"]


@pytest.mark.parametrize("side", ["model", "extracted netlist"])
def test_missing_figure_fails(side):
    partial = {key: value for key, value in EXTRACTED.items() if key != "pm_deg"}
    model, extracted = (partial, EXTRACTED) if side == "model" else (EXTRACTED, partial)
    with pytest.raises(behaviour.BehaviourError, match=f"no pm_deg from the {side}"):
        behaviour.compare(model, extracted)


# ---- generated file --------------------------------------------------------
def test_committed_model_is_its_template_rendered():
    lines = COMMITTED.read_text().splitlines()
    command = re.match(r"^// Generated by `(.*)`$", lines[0]).group(1)
    source = re.match(r"^// from (.*)\. Do not edit\.$", lines[1]).group(1)
    values = {name: value for name, value in committed_parameters().items()
              if name not in ("knee", "clamp")}
    text = behaviour.render(values, behaviour.read_figures(VALUES), BENCH, command, source)
    assert text == COMMITTED.read_text()


def test_non_finite_parameter_fails():
    values = {name: value for name, value in committed_parameters().items()
              if name not in ("knee", "clamp")}
    values["pole2"] = math.inf
    with pytest.raises(behaviour.BehaviourError, match="not finite"):
        behaviour.render(values, behaviour.read_figures(VALUES), BENCH, "command", "source")


# ---- compile ---------------------------------------------------------------
def path_without_openvaf():
    folders = os.environ.get("PATH", "").split(os.pathsep)
    return os.pathsep.join(folder for folder in folders
                           if folder and not (Path(folder) / "openvaf").exists())


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without_openvaf())
    with pytest.raises(behaviour.BehaviourError, match="openvaf is not on PATH"):
        behaviour.compile_model(COMMITTED, tmp_path / "miller_ota.osdi")


def test_missing_openvaf_fails_make_va(tmp_path):
    make = shutil.which("make")
    environment = dict(os.environ, PATH=path_without_openvaf())
    result = subprocess.run([make, "--no-print-directory", "-C", str(ROOT), "va",
                             f"PYTHON={sys.executable}", f"VA_BUILD={tmp_path}"],
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "va compile failed: openvaf is not on PATH" in result.stderr
    assert not (tmp_path / "miller_ota.osdi").exists()


def test_openvaf_error_fails(tmp_path):
    with pytest.raises(behaviour.BehaviourError, match="openvaf failed on .*unexpected token"):
        behaviour.compile_model(CASES / "va_garbled.va", tmp_path / "va_garbled.osdi")
    assert list(tmp_path.iterdir()) == []


def test_command_without_run_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "domgm.behaviour", "check",
                             "--run", str(tmp_path), "--osdi", str(tmp_path / "absent.osdi")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "va check failed: missing" in result.stderr
    assert "run signoff on miller_ota first" in result.stderr


def test_write_without_values_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "domgm.behaviour", "write",
                             "--run", str(tmp_path), "--out", str(tmp_path / "miller_ota.va")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "va write failed:" in result.stderr
    assert "cannot read the measured figures: missing values file" in result.stderr
    assert not (tmp_path / "miller_ota.va").exists()


# ---- end to end ------------------------------------------------------------
def test_committed_model_reads_its_figures_in_the_benches(osdi, tmp_path):
    wanted = {"dc_gain_db":  ("ac",    "dB",      0.05,  False),
              "ugb_mhz":     ("ac",    "MHz",     0.005, True),
              "pm_deg":      ("ac",    "deg",     0.5,   False),
              "dc_error_mv": ("ac",    "mV",      0.005, True),
              "en_1mhz_nv":  ("noise", "nV/rtHz", 0.005, True),
              "idd_ua":      ("op",    "uA",      0.005, True)}
    figures = behaviour.read_figures(VALUES)
    measured = {"dc_gain_db": figures["dc_gain"], "ugb_mhz": figures["ugb"] / 1e6,
                "pm_deg": figures["phase_margin"], "dc_error_mv": figures["dc_error"] * 1e3,
                "en_1mhz_nv": figures["noise_1mhz"] * 1e9,
                "idd_ua": figures["supply_current"] * 1e6}
    results = behaviour.bench_figures(HEADER, {"model": behaviour.model_cell(osdi)},
                                      behaviour.BENCHES, tmp_path, wanted)
    rows, failed = behaviour.compare(results["model"], measured, wanted)
    assert failed == [], behaviour.report(rows)


def test_characterisation_of_the_model_returns_its_parameters(osdi, tmp_path):
    figures = behaviour.read_figures(VALUES)
    measured = behaviour.characterise(HEADER, behaviour.model_cell(osdi), BENCH,
                                      figures["ugb"], tmp_path)
    values = behaviour.parameters(figures, BENCH, measured)
    committed = committed_parameters()
    tolerances = {"offset": 1e-3, "white": 1e-3, "flicker": 1e-3, "gain": 1e-3,
                  "pole1": 0.01, "pole2": 0.01, "zero": 0.01, "rout_dc": 1e-3,
                  "rout_hf": 0.005, "rest": 1e-6, "quiescent": 1e-6, "rbias": 1e-6}
    for name, tolerance in tolerances.items():
        assert values[name] == pytest.approx(committed[name], rel=tolerance), name
    for name in ("out_high", "out_low"):
        assert values[name] == pytest.approx(committed[name], abs=2e-3), name


def test_check_fails_against_a_two_pole_twin(osdi, tmp_path, capsys):
    # va_two_pole.sp has A0 = 500 and poles at 100 kHz and 100 MHz. With
    # x = fu / 100 kHz, |T(fu)| = 1 gives (1 + x^2)(1 + x^2 / 1e6) = 500^2,
    # a quadratic in x^2. Its input noise is 4kT of 1 kohm at 27 C.
    x = math.sqrt((-(1 + 1e-6) + math.sqrt((1 + 1e-6) ** 2 + 4e-6 * (500 ** 2 - 1))) / 2e-6)
    ugb = 100e3 * x
    margin = (180 - math.degrees(math.atan(x)) - math.degrees(math.atan(x / 1000))
              + math.degrees(math.atan(1 / 100e3)))
    noise = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    run = fake_run(tmp_path / "run", cells=(CASES / "va_two_pole.sp").read_text())

    rows, failed = behaviour.check(run, osdi, work=tmp_path / "check")
    extracted = {row.figure: row.extracted for row in rows}
    assert extracted["dc_gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)
    assert extracted["ugb_mhz"] == pytest.approx(ugb / 1e6, rel=1e-3)
    assert extracted["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert extracted["en_1mhz_nv"] == pytest.approx(noise * 1e9, rel=1e-3)
    assert failed == ["dc_gain_db", "ugb_mhz", "en_1mhz_nv"]

    status = behaviour.main(["check", "--run", str(run), "--osdi", str(osdi),
                             "--work", str(tmp_path / "command")])
    assert status == 1
    assert "va check failed: dc_gain_db, ugb_mhz, en_1mhz_nv outside tolerance" in (
        capsys.readouterr().err)
