# ----------------------------------------------------------------------------
# test_crossings.py  crossings outside CI and their tables
# ----------------------------------------------------------------------------
import tomllib

import pandas as pd
import pytest

from domgm import crossings

NAMES = [crossing.name for crossing in crossings.crossings()]


def test_every_crossing_is_listed_once():
    found = crossings.crossings()
    assert len(found) == 5 * 3 * 4 + 4 + 1
    assert len(set(NAMES)) == len(NAMES)
    inside = [crossing for crossing in found if crossing.inside]
    assert len(inside) == 60
    assert all(crossing.vdd == 1.2 and -40 <= crossing.temp <= 85 for crossing in inside)
    pairs = {(crossing.res, crossing.cap) for crossing in inside if crossing.process == "sf"
             and crossing.temp == 27}
    assert pairs == {("wcs", "wcs"), ("wcs", "bcs"), ("bcs", "wcs"), ("bcs", "bcs")}
    outside = {(crossing.process, crossing.temp, crossing.vdd) for crossing in found if not crossing.inside}
    assert outside == {("ss", -40, 1.08), ("ss", -40, 1.32), ("ff", 85, 1.08), ("ff", 85, 1.32),
                       ("tt", 125, 1.2)}


def test_configuration_names_every_crossing_as_a_corner():
    config = tomllib.loads(crossings.config_text("miller_ota"))
    assert config["include"] == "signoff/miller_ota.toml"
    assert [corner["name"] for corner in config["corner"]] == NAMES
    hot = next(corner for corner in config["corner"] if corner["name"] == "x_tt_125")
    assert "res" not in hot and "cap" not in hot


@pytest.mark.parametrize("value, limit, expected", [
    (55.0, {"min": 50, "max": None}, 0.1), (45.0, {"min": 50, "max": None}, -0.1),
    (720.0, {"min": None, "max": 800}, 0.1), (880.0, {"min": None, "max": 800}, -0.1)])
def test_margin_takes_the_sense_of_the_limit(value, limit, expected):
    assert crossings.margin(value, limit) == pytest.approx(expected)


def table(values):
    rows = {"ugb": {"min": 40, "max": None, "unit": "MHz", "stretch": False},
            "supply_current": {"min": None, "max": 800, "unit": "uA", "stretch": False}}
    records = []
    for (name, bias), (ugb, current) in values.items():
        records.append({"crossing": name, "bias": bias, "point": f"{name} {bias}".strip(),
                        "kind": "inside", "ugb_schematic": ugb, "supply_current_schematic": current})
    return pd.DataFrame(records), rows


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_the_least_margin_in_either_order(order):
    values = {("a", ""): (45.0, 700.0), ("b", ""): (60.0, 790.0)}
    frame, rows = table({(name, ""): values[(name, "")] for name in order})
    worst = {row: (value, crossing) for row, value, crossing, _ in
             crossings.worst(frame, rows, lambda row: f"{row}_schematic", "inside")}
    assert worst == {"ugb": (45.0, "a"), "supply_current": (790.0, "b")}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_runs_over_crossings_and_bias_points_in_either_order(order):
    values = {("a", "ibias=9u"): (41.0, 700.0), ("a", "ibias=11u"): (50.0, 795.0),
              ("b", "ibias=9u"): (42.0, 690.0), ("b", "ibias=11u"): (52.0, 790.0)}
    frame, rows = table(dict(list(values.items())[::order]))
    worst = {row: (value, crossing) for row, value, crossing, _ in
             crossings.worst(frame, rows, lambda row: f"{row}_schematic", "inside")}
    assert worst == {"ugb": (41.0, "a ibias=9u"), "supply_current": (795.0, "a ibias=11u")}


def test_worst_skips_the_bias_points_a_row_is_not_held_at():
    frame, rows = table({("a", ""): (45.0, float("nan")), ("a", "ibias=9u"): (float("nan"), 700.0)})
    worst = {row: crossing for row, _, crossing, _ in
             crossings.worst(frame, rows, lambda row: f"{row}_schematic", "inside")}
    assert worst == {"ugb": "a", "supply_current": "a ibias=9u"}


def test_worst_of_a_row_without_figures_fails():
    frame, rows = table({("a", ""): (float("nan"), 700.0)})
    with pytest.raises(crossings.CrossingError, match="no ugb at any inside crossing"):
        crossings.worst(frame, rows, lambda row: f"{row}_schematic", "inside")


def values_file(path, names, rows, skip=None, value=lambda row, name, point: 1.0):
    lines = ["row,where,value,unit,netlist"]
    for name in names:
        for row, limit in rows.items():
            for point in limit["points"]:
                where = f"{name} {point}".strip()
                if (row, where) != skip:
                    lines.append(f"{row},{where},{value(row, name, point)},x,schematic")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_missing_figure_fails(tmp_path):
    rows = crossings.measured_rows("miller_ota")
    path = values_file(tmp_path / "values.csv", NAMES, rows, skip=("dc_error", "x_fs_85_rbcw"))
    with pytest.raises(crossings.CrossingError, match="lacks 1 figures .dc_error at x_fs_85_rbcw"):
        crossings.read_figures(path, rows, NAMES)


def test_a_missing_bias_point_fails(tmp_path):
    rows = crossings.measured_rows("miller_ota")
    path = values_file(tmp_path / "values.csv", NAMES, rows, skip=("ugb", "x_fs_85_rbcw ibias=11u"))
    with pytest.raises(crossings.CrossingError, match="lacks 1 figures .ugb at x_fs_85_rbcw ibias=11u"):
        crossings.read_figures(path, rows, NAMES)


def test_figures_of_the_old_where_are_read(tmp_path):
    rows = {"ugb": {"points": [""]}, "dc_error": {"points": [""]}}
    path = values_file(tmp_path / "values.csv", NAMES, rows,
                       value=lambda row, name, point: 2.0 if name == "x_tt_125" else 1.0)
    wide = crossings.read_figures(path, rows, NAMES)
    assert len(wide) == len(NAMES)
    assert wide.loc[("x_tt_125", ""), "ugb"] == 2.0


def test_a_garbled_figure_fails(tmp_path):
    rows = crossings.measured_rows("miller_ota")
    path = values_file(tmp_path / "values.csv", NAMES, rows)
    path.write_text(path.read_text().replace("ugb,x_tt_27_rwcw ibias=9u,1.0",
                                             "ugb,x_tt_27_rwcw ibias=9u,fast"))
    with pytest.raises(crossings.CrossingError, match="ugb at x_tt_27_rwcw ibias=9u"):
        crossings.read_figures(path, rows, NAMES)


def test_a_garbled_where_fails(tmp_path):
    rows = crossings.measured_rows("miller_ota")
    path = values_file(tmp_path / "values.csv", NAMES, rows)
    path.write_text(path.read_text().replace("ugb,x_tt_27_rwcw ibias=9u,", "ugb,x_tt_27_rwcw ibias 9u,"))
    with pytest.raises(crossings.CrossingError, match="cannot parse where 'x_tt_27_rwcw ibias 9u'"):
        crossings.read_figures(path, rows, NAMES)


def test_missing_values_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.read_figures(tmp_path / "absent.csv", {"ugb": {}}, NAMES)


def test_rows_of_a_cell_without_limits_fail():
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.measured_rows("nocell")


def test_rows_carry_their_kind():
    rows = crossings.measured_rows("folded_ota")
    assert {name for name, row in rows.items() if not row["stretch"]} == {
        "ugb", "phase_margin", "noise_1mhz", "supply_current"}
    assert {"dc_gain", "slew_rate", "dc_error"} <= {name for name, row in rows.items() if row["stretch"]}
    rows = crossings.measured_rows("miller_ota")
    assert {name for name, row in rows.items() if not row["stretch"]} == {
        "dc_gain", "ugb", "phase_margin", "noise_1mhz", "supply_current"}
    assert {"slew_rate", "dc_error"} <= {name for name, row in rows.items() if row["stretch"]}


def test_rows_carry_their_bias_points():
    rows = crossings.measured_rows("miller_ota")
    assert rows["ugb"]["points"] == ["ibias=9u", "ibias=10u", "ibias=11u"]
    assert rows["dc_error"]["points"] == [""]


def test_report_lists_a_miss_inside_the_ranges(tmp_path):
    rows = crossings.measured_rows("miller_ota")
    good = {"dc_gain": 55, "ugb": 60, "phase_margin": 65, "noise_1mhz": 7, "supply_current": 700,
            "slew_rate": 50, "dc_error": 1}
    bad = {("ugb", "x_ss_85_rwcw", "ibias=9u"): 38.0, ("slew_rate", "x_ff_27_rbcb", ""): 20.0}
    path = values_file(tmp_path / "values.csv", NAMES, rows,
                       value=lambda row, name, point: bad.get((row, name, point), good[row]))
    misses = crossings.report("miller_ota", None, path, tmp_path / "doc")
    assert misses == [("x_ss_85_rwcw ibias=9u", "ugb")]
    text = (tmp_path / "doc" / "crossings_miller_ota.md").read_text()
    assert "| ugb | binding | >= 40 MHz | 38 | x_ss_85_rwcw ibias=9u | -5.0 % |" in text
    assert "Stretch row slew_rate missed at 1 of the 60 crossings inside the ranges." in text
    assert f"benches at {len(NAMES)} crossings" in text
    written = pd.read_csv(tmp_path / "doc" / "crossings_miller_ota.csv", keep_default_na=False)
    assert len(written) == len(NAMES) * 4
    assert set(written["bias"]) == {"", "ibias=9u", "ibias=10u", "ibias=11u"}
