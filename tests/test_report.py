# ----------------------------------------------------------------------------
# test_report.py  results tables and the check of generated documents
# ----------------------------------------------------------------------------
import json
import math
import shutil
from pathlib import Path

import pytest

from domgm import cli, report

ROOT    = Path(__file__).resolve().parents[1]
FIXTURE = Path(__file__).parent / "fixtures" / "ci_7ac89af"
RUN     = report.Run(commit="7ac89af", dirty=False, date="2026-12-21 23:16 UTC")


def miller(folder=FIXTURE):
    return report.Sources(cell="miller_ota",
                          limits=folder / "miller_ota.limits.toml",
                          sizing=folder / "miller_ota.sizing.json",
                          report=folder / "miller_ota" / "report.json",
                          values=folder / "miller_ota" / "spec" / "values.csv",
                          schematic=folder / "miller_ota.schematic.csv")


def folded(folder=FIXTURE):
    return report.Sources(cell="folded_ota",
                          limits=folder / "folded_ota.limits.toml",
                          sizing=folder / "folded_ota.sizing.json",
                          report=folder / "folded_ota" / "report.json",
                          values=folder / "folded_ota" / "spec" / "values.csv")


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FIXTURE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_lines(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) < len(lines)
    path.write_text("".join(kept))


def line_of(table, row, corner, bias=""):
    found = table[(table["row"] == row) & (table["corner"] == corner) & (table["bias"] == bias)]
    assert len(found) == 1
    return found.iloc[0]


# The locked limits hold these rows at 9, 10 and 11 uA. held() turns a copy of
# the CI run into the form that a sign-off of such limits writes: the 10 uA
# line keeps the run's figure and the other two are scaled by FACTORS.
HELD    = ("dc_gain", "ugb", "phase_margin", "noise_1mhz")
FACTORS = {"9u": 0.99, "10u": 1.0, "11u": 1.005}
AT      = 'at        = {ibias = ["9u", "10u", "11u"]}'


def hold_values(path):
    lines = path.read_text().splitlines()
    kept = [lines[0]]
    for line in lines[1:]:
        row, where, value, rest = line.split(",", 3)
        if row not in HELD:
            kept.append(line)
            continue
        for current, factor in FACTORS.items():
            kept.append(f"{row},{where} ibias={current},{float(value) * factor!r},{rest}")
    path.write_text("\n".join(kept) + "\n")


def held(folder):
    limits = folder / "miller_ota.limits.toml"
    text = limits.read_text()
    for name in HELD:
        start = text.index(f'name      = "{name}"')
        end = text.index("\n\n", start)
        text = text[:end] + "\n" + AT + text[end:]
    limits.write_text(text)
    hold_values(folder / "miller_ota" / "spec" / "values.csv")
    hold_values(folder / "miller_ota.schematic.csv")
    return folder


# ---- lines of the CI run ---------------------------------------------------
def test_miller_line_holds_every_figure():
    line = line_of(report.results(miller()), "dc_gain", "tt")
    assert line["predicted"] == 57.8694
    assert line["schematic"] == 57.87296
    assert line["extracted"] == 57.5302
    assert line["margin"] == pytest.approx((57.5302 - 50) / 50)
    assert line["error"] == pytest.approx(57.8694 - 57.87296)
    assert (line["status"], line["stretch"]) == ("met", False)


def test_miller_has_a_line_per_row_and_corner():
    table = report.results(miller())
    assert len(table) == 5 * 7 + 5 + 1
    assert list(table[table["row"] == "offset_sigma"]["corner"]) == [
        "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_offset_line_is_the_monte_carlo_sigma():
    line = line_of(report.results(miller()), "offset_sigma", "tt")
    assert line["where"] == "tt, sigma of 40 samples"
    assert line["extracted"] == pytest.approx(0.320543856046389)
    assert math.isnan(line["schematic"])
    assert line["against"] == "extracted"
    assert line["error"] == pytest.approx(0.2879 / 0.320543856046389 - 1)


def test_area_is_one_stretch_line():
    line = line_of(report.results(miller()), "area", "the bounding box of miller_ota")
    assert (line["extracted"], line["stretch"], line["status"]) == (10387.44, True, "met")
    assert math.isnan(line["predicted"])


def test_folded_is_at_schematic_level():
    table = report.results(folded())
    assert table["extracted"].isna().all()
    line = line_of(table, "dc_gain", "ss_hot")
    assert (line["schematic"], line["status"], line["stretch"]) == (18.02636, "missed", True)
    area = table[table["row"] == "area"].iloc[0]
    assert (area["status"], area["reason"]) == ("not measured", "folded_ota has no layout yet")

    text = report.results_text(folded(), RUN)
    assert "Extracted" not in text
    assert "every figure below is at schematic level" in text
    assert "| area | - | - | <= 15000 | um2 |  |  |  |  | not measured, folded_ota has no layout yet |" in text


def test_document_names_its_command_and_run():
    text = report.results_text(miller(), RUN)
    assert text.splitlines()[0] == "# miller_ota results (generated by `domgm report miller_ota`)"
    assert "commit 7ac89af, and the sign-off report is dated 2026-12-21 23:16 UTC" in text
    dirty = report.Run(commit="7ac89af", dirty=True, date=RUN.date)
    assert "commit 7ac89af with uncommitted changes" in report.results_text(miller(), dirty)


def test_document_lines():
    text = report.results_text(miller(), RUN)
    assert ("| dc_gain | tt | - | >= 50 | dB | 57.87 | 57.87 | 57.53 | +15.1 % | -0.004 dB | met |"
            in text)
    assert ("| offset_sigma | tt, sigma of 40 samples | - | <= 2.5 | mV | 0.2879 |  | 0.3205 | "
            "+87.2 % | -10.2 % (extracted) | met |" in text)
    assert "| dc_error | ss_cold | - | <= 5 | mV | 0.4971 | 0.5463 | 0.6933 |" in text


# ---- bias points -------------------------------------------------------------
@pytest.mark.parametrize("where, parts", [
    ("tt", ("tt", "", "", "")),
    ("ss_hot_rc", ("ss_hot_rc", "", "", "")),
    ("tt ibias=9u", ("tt", "ibias=9u", "", "")),
    ("ff_cold_rc ibias=11u", ("ff_cold_rc", "ibias=11u", "", "")),
    ("tt temp=-40 vdd=1.08", ("tt", "temp=-40 vdd=1.08", "", "")),
    ("tt sample 3", ("tt", "", "3", "")),
    ("tt ibias=9u sample 12", ("tt", "ibias=9u", "12", "")),
    ("tt, sigma of 40 samples", ("tt", "", "", "sigma of 40 samples")),
    ("ss_cold ibias=10u, 3sigma of 30 samples", ("ss_cold", "ibias=10u", "", "3sigma of 30 samples")),
    ("the bounding box of miller_ota", ("the bounding box of miller_ota", "", "", "")),
])
def test_where_is_split(where, parts):
    assert report.split_where(where) == parts


@pytest.mark.parametrize("where", [
    "", " tt", "tt ", "tt  ibias=9u", "tt ibias", "tt ibias=", "tt =9u", "tt ibias=9u ibias=10u",
    "tt,sigma of 40 samples", "tt, sigma of forty samples", "tt, worst", "tt ibias=9u,",
    "tt sample 0", "tt sample 3, sigma of 40 samples", "tt ibias=9u, sigma of 40 samples, again",
    "the bounding box of",
])
def test_garbled_where_fails(where):
    with pytest.raises(report.ReportError, match="where"):
        report.split_where(where)


def test_garbled_where_in_a_values_file_fails(copy):
    edit(copy / "miller_ota/spec/values.csv", "ugb,tt,", "ugb,tt ibias 9u,")
    with pytest.raises(report.ReportError, match="line 9, ugb: cannot parse where 'tt ibias 9u'"):
        report.read_values(copy / "miller_ota/spec/values.csv")


def test_values_of_a_sign_off_at_three_bias_points_are_read():
    table = report.read_values(ROOT / "tests" / "fixtures" / "values_bias_points.csv")
    assert len(table) == 4 * 7 * 3 + 7
    gain = table[table["row"] == "dc_gain"]
    assert list(gain["bias"][:3]) == ["ibias=9u", "ibias=10u", "ibias=11u"]
    assert set(gain["corner"]) == {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_cold_rc",
                                   "ss_hot_rc"}
    assert set(table[table["row"] == "dc_error"]["bias"]) == {""}
    assert (table["statistic"] == "").all() and (table["sample"] == "").all()


@pytest.mark.parametrize("bias, current, nominal", [
    ("", 10e-6, True), ("ibias=10u", 10e-6, True), ("ibias=1e-5", 10e-6, True),
    ("ibias=9u", 9e-6, False), ("ibias=11u", 11e-6, False), ("ibias=10.0001u", 10.0001e-6, False),
    ("ibias=10u vdd=1.08", 10e-6, False), ("vdd=1.08", 10e-6, False),
])
def test_bias_current_and_the_nominal_point(bias, current, nominal):
    assert report.bias_current(bias) == pytest.approx(current, rel=1e-12)
    assert report.is_nominal(bias) is nominal


def test_garbled_bias_current_fails():
    with pytest.raises(report.ReportError, match="'ten' is not a SPICE number"):
        report.bias_current("ibias=ten")


@pytest.mark.parametrize("row, points", [
    ({"name": "gain"}, [""]),
    ({"name": "gain", "at": {"ibias": ["9u", "10u", "11u"]}}, ["ibias=9u", "ibias=10u", "ibias=11u"]),
    ({"name": "gain", "at": {"ibias": "9u"}}, ["ibias=9u"]),
    ({"name": "gain", "at": {"temp": [-40, 125], "vdd": 1.0}}, ["temp=-40 vdd=1.0", "temp=125 vdd=1.0"]),
])
def test_bias_points_of_a_row(row, points):
    assert report.bias_points(row) == points


def test_garbled_at_fails():
    with pytest.raises(report.ReportError, match="row gain has an at that is not a table"):
        report.bias_points({"name": "gain", "at": ["9u"]})


@pytest.mark.parametrize("point, folder", [("tt", "tt"), ("tt ibias=9u", "tt_ibias_9u"),
                                           ("tt ibias=9u sample 3", "tt_ibias_9u_sample_3"),
                                           ("ss_hot_rc vdd=1.08", "ss_hot_rc_vdd_1.08")])
def test_run_folder_of_a_point(point, folder):
    assert report.run_folder(point) == folder


def test_held_rows_have_a_line_per_corner_and_bias_point(copy):
    table = report.results(miller(held(copy)))
    assert len(table) == 4 * 7 * 3 + 5 + 1 + 7
    gain = table[table["row"] == "dc_gain"]
    assert list(gain["bias"][:3]) == ["ibias=9u", "ibias=10u", "ibias=11u"]
    assert set(table[table["row"] == "dc_error"]["bias"]) == {""}


def test_prediction_is_compared_at_the_nominal_bias_point_only(copy):
    table = report.results(miller(held(copy)))
    nominal = line_of(table, "dc_gain", "tt", "ibias=10u")
    assert nominal["predicted"] == 57.8694
    assert (nominal["schematic"], nominal["extracted"]) == (57.87296, 57.5302)
    assert nominal["error"] == pytest.approx(57.8694 - 57.87296)
    for bias, factor in (("ibias=9u", 0.99), ("ibias=11u", 1.005)):
        line = line_of(table, "dc_gain", "tt", bias)
        assert math.isnan(line["predicted"]) and math.isnan(line["error"])
        assert line["extracted"] == pytest.approx(57.5302 * factor)
        assert line["schematic"] == pytest.approx(57.87296 * factor)
    dc_error = line_of(table, "dc_error", "tt")
    assert dc_error["nominal"] and dc_error["predicted"] == 0.3918


def test_held_document_lines(copy):
    text = report.results_text(miller(held(copy)), RUN)
    assert ("| dc_gain | tt | ibias=10u | >= 50 | dB | 57.87 | 57.87 | 57.53 | +15.1 % | "
            "-0.004 dB | met |" in text)
    assert "| dc_gain | tt | ibias=9u | >= 50 | dB |  | 57.29 | 56.95 | +13.9 % |  | met |" in text
    assert "| dc_error | ss_cold | - | <= 5 | mV | 0.4971 | 0.5463 | 0.6933 |" in text
    assert "| offset_sigma | tt, sigma of 40 samples | - | <= 2.5 | mV | 0.2879 |" in text
    assert "so the other bias points carry no prediction" in text
    assert len(report.figures(text)) == (4 * 7 * 3 + 5 + 1 + 7) * 4


def test_held_row_missing_a_bias_point_fails(copy):
    drop_lines(held(copy) / "miller_ota/spec/values.csv", "ugb,ss_hot ibias=11u,")
    with pytest.raises(report.ReportError, match="row ugb has no value at ss_hot ibias=11u in"):
        report.results(miller(copy))


def test_held_row_at_its_corner_alone_fails(copy):
    folder = held(copy)
    edit(folder / "miller_ota/spec/values.csv", "ugb,ss_hot ibias=11u,", "ugb,ss_hot,")
    with pytest.raises(report.ReportError, match="row ugb has values at ss_hot, which are not its "
                                                 "corners and bias points"):
        report.results(miller(copy))


def test_row_at_a_bias_point_it_is_not_held_at_fails(copy):
    edit(held(copy) / "miller_ota/spec/values.csv", "dc_error,tt,", "dc_error,tt ibias=9u,")
    with pytest.raises(report.ReportError, match="row dc_error has values at tt ibias=9u"):
        report.results(miller(copy))


def test_held_row_missing_a_schematic_bias_point_fails(copy):
    drop_lines(held(copy) / "miller_ota.schematic.csv", "phase_margin,ff_cold_rc ibias=9u,")
    with pytest.raises(report.ReportError,
                       match="phase_margin has no value at ff_cold_rc ibias=9u in .*schematic"):
        report.results(miller(copy))


# ---- broken inputs ---------------------------------------------------------
def test_missing_row_fails(copy):
    drop_lines(copy / "miller_ota/spec/values.csv", "ugb,")
    with pytest.raises(report.ReportError, match="row ugb is missing from"):
        report.results(miller(copy))


def test_garbled_number_fails(copy):
    edit(copy / "miller_ota/spec/values.csv", "dc_gain,tt,57.5302,", "dc_gain,tt,57.53O2,")
    with pytest.raises(report.ReportError, match="dc_gain at tt: cannot parse '57.53O2'"):
        report.results(miller(copy))


def test_value_that_is_not_finite_fails(copy):
    edit(copy / "miller_ota/spec/values.csv", "ugb,tt,58.99052,", "ugb,tt,nan,")
    with pytest.raises(report.ReportError, match="not a finite number"):
        report.results(miller(copy))


def test_missing_corner_fails(copy):
    drop_lines(copy / "miller_ota/spec/values.csv", "ugb,ss_hot,")
    with pytest.raises(report.ReportError, match="row ugb has no value at ss_hot"):
        report.results(miller(copy))


def test_missing_monte_carlo_corner_fails(copy):
    drop_lines(copy / "miller_ota/spec/values.csv", 'offset_sigma,"ff_hot')
    with pytest.raises(report.ReportError, match="row offset_sigma has no value at ff_hot"):
        report.results(miller(copy))


def test_missing_schematic_corner_fails(copy):
    drop_lines(copy / "miller_ota.schematic.csv", "phase_margin,ff_cold_rc,")
    with pytest.raises(report.ReportError, match="phase_margin has no value at ff_cold_rc in .*schematic"):
        report.results(miller(copy))


def test_statistic_other_than_the_rows_fails(copy):
    edit(copy / "miller_ota/spec/values.csv", '"tt, sigma of 40 samples"', '"tt, sigma of 30 samples"')
    with pytest.raises(report.ReportError, match="sigma of 30 samples .* expected sigma of 40"):
        report.results(miller(copy))


def test_garbled_prediction_fails(copy):
    path = copy / "miller_ota.sizing.json"
    sizing = json.loads(path.read_text())
    sizing["predicted"]["ss_cold"]["pm_deg"] = "n/a"
    path.write_text(json.dumps(sizing))
    with pytest.raises(report.ReportError, match="pm_deg at ss_cold: cannot parse 'n/a'"):
        report.results(miller(copy))


def test_prediction_missing_at_one_corner_fails(copy):
    path = copy / "miller_ota.sizing.json"
    sizing = json.loads(path.read_text())
    del sizing["predicted"]["ff_hot"]["ugb_mhz"]
    path.write_text(json.dumps(sizing))
    with pytest.raises(report.ReportError, match="predicts ugb_mhz, but not at ff_hot"):
        report.results(miller(copy))


@pytest.mark.parametrize("part", ["miller_ota/report.json", "miller_ota/spec/values.csv",
                                  "miller_ota.schematic.csv", "miller_ota.sizing.json"])
def test_missing_input_fails(copy, part):
    (copy / part).unlink()
    with pytest.raises(report.ReportError, match="missing"):
        report.results(miller(copy))


def test_report_of_another_cell_fails(copy):
    edit(copy / "miller_ota/report.json", '"name": "miller_ota"', '"name": "folded_ota"')
    with pytest.raises(report.ReportError, match="report of folded_ota, not of miller_ota"):
        report.results(miller(copy))


def test_command_names_the_missing_report(tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/miller_ota.toml", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["report", "miller_ota", "--out", str(tmp_path / "doc")]) == 1
    assert "missing report build/signoff/miller_ota/report.json" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# ---- margins ---------------------------------------------------------------
def test_margin_just_past_the_limit():
    row = {"name": "gain", "min": 50}
    assert report.margin(row, 49.99) < 0
    assert report.margin(row, 50.0) == 0
    assert report.margin({"name": "noise", "max": 10}, 10.01) < 0


@pytest.mark.parametrize("value, expected", [(11, 0.1), (19, 0.05)])
def test_margin_takes_the_nearer_bound(value, expected):
    assert report.margin({"name": "window", "min": 10, "max": 20}, value) == pytest.approx(expected)


# ---- document check --------------------------------------------------------
TABLE = """# cell results (generated by `domgm report cell`)

## 2 Results

| Row | Corner | Limit | Unit | Predicted | Extracted | Margin | Status |
|---|---|---|---|---|---|---|---|
| dc_gain | tt | >= 50 | dB | 57.87 | 57.53 | +15.1 % | met |
| ugb | tt | >= 40 | MHz | 63.56 | 100.0 | +150.0 % | met |
"""


def changed(row, column, value):
    lines = []
    for line in TABLE.splitlines(keepends=True):
        if line.startswith(f"| {row} |"):
            cells = line.strip().strip("|").split("|")
            cells[column] = f" {value} "
            line = "|" + "|".join(cells) + "|\n"
        lines.append(line)
    return "".join(lines)


@pytest.mark.parametrize("row, value, fails", [
    ("dc_gain", "57.64", True), ("dc_gain", "57.42", True),
    ("dc_gain", "57.62", False), ("dc_gain", "57.44", False),
    ("ugb", "101.1", True), ("ugb", "98.9", True),
    ("ugb", "100.9", False), ("ugb", "99.1", False),
])
def test_figure_just_past_its_tolerance(row, value, fails):
    problems = report.compare(TABLE, changed(row, 5, value))
    assert bool(problems) == fails
    if fails:
        assert f"{row} / tt / Extracted moved" in problems[0]


def test_derived_columns_are_not_compared():
    assert report.compare(TABLE, changed("ugb", 6, "+1.0 %")) == []


def test_changed_limit_fails():
    problems = report.compare(TABLE, changed("dc_gain", 2, ">= 55"))
    assert problems == ["document: 2 Results / dc_gain / tt / Limit changed from '>= 50' to '>= 55'"]


def test_missing_figure_fails():
    assert "missing from the built document" in report.compare(TABLE, changed("ugb", 4, ""))[0]
    without = "".join(line for line in TABLE.splitlines(keepends=True) if not line.startswith("| ugb"))
    assert len(report.compare(TABLE, without)) == 3
    assert "missing from the committed document" in report.compare(without, TABLE)[0]


def test_garbled_figure_fails():
    with pytest.raises(report.FigureError, match="Extracted '57.5x' is not a number"):
        report.compare(TABLE, changed("dc_gain", 5, "57.5x"))


def test_documents_of_two_runs_agree_on_their_figures():
    other = report.Run(commit="029b5b5", dirty=True, date="2026-12-22 08:00 UTC")
    first, second = report.results_text(miller(), RUN), report.results_text(miller(), other)
    assert first != second
    assert report.compare(first, second) == []
    assert len(report.figures(first)) == 41 * 4


def test_check_command(tmp_path, capsys):
    for name, text in (("committed", TABLE), ("built", changed("ugb", 5, "98.9"))):
        (tmp_path / name).mkdir()
        (tmp_path / name / "results_cell.md").write_text(text)
    arguments = [str(tmp_path / "committed"), str(tmp_path / "built"), "results_cell.md"]
    assert report.main(arguments) == 1
    assert "ugb / tt / Extracted moved from 100 to 98.9 MHz" in capsys.readouterr().err

    (tmp_path / "built" / "results_cell.md").write_text(TABLE)
    assert report.main(arguments) == 0
    assert report.main(arguments + ["datasheet_cell.md"]) == 1
    assert "missing document" in capsys.readouterr().err


# ---- state of the work tree ------------------------------------------------
def scratch_tree(folder):
    """A git repository with one committed source, document and model."""
    for path in ("domgm/x.py", "doc/results_cell.md", "doc/datasheet_cell.md",
                 "doc/datasheet_cell_loop.png", "doc/note.md", "va/cell.va"):
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text("one\n")
    (folder / "report.json").write_text("{}\n")
    for arguments in (["init", "-q"], ["add", "-A"],
                      ["-c", "user.name=test", "-c", "user.email=test@invalid",
                       "commit", "-q", "-m", "scratch"]):
        report.git(folder, *arguments)
    return folder


def test_clean_tree_names_its_commit(tmp_path):
    folder = scratch_tree(tmp_path)
    run = report.run_of(folder / "report.json", folder)
    assert not run.dirty and len(run.commit) == 7


@pytest.mark.parametrize("path", ["doc/results_cell.md", "doc/datasheet_cell.md",
                                  "doc/datasheet_cell_loop.png", "va/cell.va"])
def test_documents_of_the_run_leave_the_tree_clean(tmp_path, path):
    folder = scratch_tree(tmp_path)
    (folder / path).write_text("two\n")
    assert not report.run_of(folder / "report.json", folder).dirty


@pytest.mark.parametrize("path", ["domgm/x.py", "doc/note.md", "domgm/new.py"])
def test_any_other_change_makes_the_tree_dirty(tmp_path, path):
    folder = scratch_tree(tmp_path)
    (folder / path).write_text("two\n")
    assert report.run_of(folder / "report.json", folder).dirty
