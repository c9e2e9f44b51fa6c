# ----------------------------------------------------------------------------
# report.py  results table of a cell and the document check
# ----------------------------------------------------------------------------
import argparse
import decimal
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import pandas as pd

from domgm import files
from domgm.sizing.miller import BIAS_CURRENT

SCHEMATIC_BENCHES = ("ac", "noise", "op", "psrr", "cmrr", "slew", "tia")
VALUE_COLUMNS     = ["row", "where", "value", "unit", "netlist"]
NETLIST_COLUMNS   = {"layout": "extracted", "schematic": "schematic"}
PREDICTED_NAMES   = {"offset.vos_mv": "offset_sigma_mv"}
LEVEL_UNITS       = ("dB", "deg")
NOT_MEASURED      = re.compile(r"^stretch row (\w+), not measured: (.+)$")

DB_TOLERANCE      = 0.1
TOLERANCE         = 0.01
FIGURE_COLUMNS    = ("Predicted", "Schematic", "Extracted", "Minimum", "Typical", "Maximum",
                     "Sigma")
TEXT_COLUMNS      = ("Limit",)
KEY_COLUMNS       = ("Row", "Corner", "Bias")

# A where of values.csv holds a corner, the settings of the row's at and a
# mismatch sample, or after a comma a statistic over the samples. A cell
# figure names the bounding box that it was read from instead.
WHERE       = re.compile(r"^(?P<corner>\w[\w.+-]*)(?P<bias>(?: [A-Za-z_]\w*=[^\s,=]+)*)"
                         r"(?: sample (?P<sample>[1-9]\d*))?(?:, (?P<statistic>.*))?$")
STATISTIC   = re.compile(r"^(?:mean|sigma|sigma/mean|3sigma) of [1-9]\d* samples$")
CELL_FIGURE = re.compile(r"^the bounding box of \w[\w.+-]*$")
SUFFIXES    = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SPICE       = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                         re.IGNORECASE)


class ReportError(ValueError):
    pass


class FigureError(ReportError):
    pass


# ---- sources ---------------------------------------------------------------
@dataclass(frozen=True)
class Sources:
    cell: str
    limits: Path
    sizing: Path
    report: Path
    values: Path
    schematic: Path | None = None

    @property
    def runs(self):
        """Folder of the sign-off run's bench runs, spec/BENCH/CORNER."""
        return self.report.parent / "spec"


@dataclass(frozen=True)
class Run:
    commit: str
    dirty: bool
    date: str

    @property
    def tree(self):
        return f"commit {self.commit}" + (" with uncommitted changes" if self.dirty else "")

    def __str__(self):
        return f"{self.tree}, report of {self.date}"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing file {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def sources(cell, root="."):
    """Files of a cell in the work tree, after make signoff."""
    root = Path(root)
    config = root / "signoff" / f"{cell}.toml"
    settings = read_toml(config)
    entries = [entry for entry in settings.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1 or "include" not in settings:
        raise ReportError(f"{config} has no [[cell]] named {cell} or no limits file")
    folder = root / "build" / "signoff" / cell
    schematic = root / "build" / "schematic" / cell / "spec" / "values.csv"
    return Sources(cell=cell,
                   limits=root / settings["include"],
                   sizing=root / "design" / cell / "sizing.json",
                   report=folder / "report.json",
                   values=folder / "spec" / "values.csv",
                   schematic=schematic if entries[0].get("layout") else None)


def file_date(path):
    stamp = Path(path).stat().st_mtime
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def git(root, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments],
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ReportError("git is not on PATH, so the run cannot be named") from None
    if result.returncode:
        raise ReportError(f"git {' '.join(arguments)} failed in {root}: {result.stderr.strip()}")
    return result.stdout


# Files written from a sign-off run, which leave the tree of that run as it was.
GENERATED = ("doc/results_*.md", "doc/datasheet_*.md", "doc/datasheet_*.png", "va/*.va")


def run_of(report, root="."):
    """Commit and state of the work tree, and the date of the report file.

    The documents and the model written from the run are left out of the
    state, so the second document of a run names the same tree as the first.
    """
    if not Path(report).is_file():
        raise ReportError(f"missing report {report}; run signoff run first")
    commit = git(root, "rev-parse", "--short=7", "HEAD").strip()
    exclude = [f":(exclude,glob){pattern}" for pattern in GENERATED]
    dirty = bool(git(root, "status", "--porcelain", "--", ".", *exclude).strip())
    return Run(commit, dirty, file_date(report))


# ---- inputs ----------------------------------------------------------------
def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: cannot parse {text!r} as a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not a finite number")
    return value


def read_limits(path):
    settings = read_toml(path)
    corners = [corner["name"] for corner in settings.get("corner", [])]
    rows = settings.get("spec", [])
    if not corners or not rows:
        raise ReportError(f"{path} lists no corner or no row")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ReportError(f"{path}: row {row.get('name')} has neither min nor max")
    return rows, corners


def spice_value(text, what="value"):
    match = SPICE.match(str(text).strip())
    if not match:
        raise ReportError(f"{what} {text!r} is not a SPICE number")
    exponent = SUFFIXES[match.group(2).lower()] if match.group(2) else 0
    return float(decimal.Decimal(match.group(1)).scaleb(exponent))


def split_where(where):
    """Corner, bias point, sample and statistic of a where; a garbled one fails."""
    if CELL_FIGURE.match(where):
        return where, "", "", ""
    match = WHERE.match(where)
    if not match:
        raise ReportError(f"cannot parse where {where!r}")
    corner, bias, sample, statistic = (match.group(part) or "" for part in
                                       ("corner", "bias", "sample", "statistic"))
    bias = bias.strip()
    names = [setting.partition("=")[0] for setting in bias.split()]
    if len(set(names)) != len(names):
        raise ReportError(f"where {where!r} sets {names[0]} twice")
    if statistic and (sample or not STATISTIC.match(statistic)):
        raise ReportError(f"where {where!r} has no statistic of signoff's")
    return corner, bias, sample, statistic


def bias_settings(bias):
    return dict(setting.split("=", 1) for setting in bias.split())


def bias_current(bias):
    """IBIAS of a bias point in A. A row without at runs at the bench's own
    .param ibias, which every bench sets to the nominal current."""
    settings = bias_settings(bias)
    if "ibias" not in settings:
        return BIAS_CURRENT
    return spice_value(settings["ibias"], f"ibias of {bias!r}")


def is_nominal(bias):
    """The bias point at which the sizing predicts: the nominal IBIAS and nothing else changed."""
    settings = bias_settings(bias)
    if set(settings) - {"ibias"}:
        return False
    return math.isclose(bias_current(bias), BIAS_CURRENT, rel_tol=1e-9)


def bias_points(row):
    """Bias points of a row of the limits, as signoff writes them; one empty one without at."""
    settings = row.get("at", {})
    if not isinstance(settings, dict):
        raise ReportError(f"row {row.get('name')} has an at that is not a table")
    choices = [value if isinstance(value, list) else [value] for value in settings.values()]
    return [" ".join(f"{name}={value}" for name, value in zip(settings, values))
            for values in itertools.product(*choices)]


def point_text(corner, bias="", sample=""):
    return " ".join(part for part in (corner, bias, f"sample {sample}" if sample else "") if part)


def run_folder(point):
    """Folder name that signoff gives the run of a point, spec/BENCH/FOLDER."""
    return re.sub(r"[^\w.+-]", "_", point)


def read_values(path):
    """values.csv of signoff, with where split into corner, bias point, sample and statistic."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing values file {path}")
    try:
        table = pd.read_csv(path, dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise ReportError(f"{path}: {error}") from None
    if list(table.columns) != VALUE_COLUMNS:
        raise ReportError(f"{path} has columns {', '.join(table.columns)}, "
                          f"expected {', '.join(VALUE_COLUMNS)}")

    table["value"] = [number(line.value, f"{path} line {index + 2}, {line.row} at {line.where}")
                      for index, line in enumerate(table.itertuples())]
    parts = []
    for index, line in enumerate(table.itertuples()):
        try:
            parts.append(split_where(line.where))
        except ReportError as error:
            raise ReportError(f"{path} line {index + 2}, {line.row}: {error}") from None
    for column, values in zip(("corner", "bias", "sample", "statistic"),
                              zip(*parts) if parts else ([],) * 4):
        table[column] = list(values)
    twice = table[table.duplicated(["row", "where"])]
    if not twice.empty:
        raise ReportError(f"{path} holds {twice.iloc[0]['row']} at {twice.iloc[0]['where']} twice")
    return table


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing sizing {path}")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(sizing.get("predicted"), dict) or not sizing["predicted"]:
        raise ReportError(f"{path} holds no predicted figures")
    return sizing


def read_report(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}; run signoff run first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if report.get("name") != cell:
        raise ReportError(f"{path} is the report of {report.get('name')}, not of {cell}")

    notes = report.get("checks", {}).get("spec", {}).get("notes", [])
    skipped = {}
    for note in notes:
        match = NOT_MEASURED.match(note)
        if match:
            skipped[match.group(1)] = match.group(2)
    return {"verdict": report.get("verdict", ""), "version": report.get("version", ""),
            "not_measured": skipped}


# ---- lines -----------------------------------------------------------------
def bounds(row):
    return [(kind, float(row[kind])) for kind in ("min", "max") if kind in row]


def limit_text(row):
    signs = {"min": ">=", "max": "<="}
    return ", ".join(f"{signs[kind]} {value:g}" for kind, value in bounds(row))


def margin(row, value):
    """Least distance to a bound, as a fraction of that bound; negative when missed."""
    margins = []
    for kind, bound in bounds(row):
        if bound == 0:
            raise ReportError(f"row {row['name']} has a limit of 0, which gives no scale")
        distance = value - bound if kind == "min" else bound - value
        margins.append(distance / abs(bound))
    return min(margins)


def prediction_error(predicted, reference, unit):
    """Difference for levels in dB and degrees, relative difference otherwise."""
    if unit in LEVEL_UNITS:
        return predicted - reference
    if reference == 0:
        raise ReportError("a figure of 0 gives the prediction error no scale")
    return (predicted - reference) / abs(reference)


def pick(table, name, corner, bias, path):
    found = table[(table["row"] == name) & (table["corner"] == corner) & (table["bias"] == bias)]
    if found.empty:
        raise ReportError(f"row {name} has no value at {point_text(corner, bias)} in {path}")
    return found.iloc[0]


def results(source):
    """One line per row, corner and bias point, with every figure, the margin and the prediction error."""
    rows, corners = read_limits(source.limits)
    measured = read_values(source.values)
    schematic = read_values(source.schematic) if source.schematic else None
    predicted = read_sizing(source.sizing)["predicted"]
    signoff = read_report(source.report, source.cell)

    lines = []
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        bench, figure = row["figure"].split(".", 1)
        stretch = bool(row.get("stretch", False))
        found = measured[measured["row"] == name]
        if found.empty:
            if name not in signoff["not_measured"]:
                raise ReportError(f"row {name} is missing from {source.values}")
            lines.append({"row": name, "where": "", "limit": limit_text(row), "unit": unit,
                          "stretch": stretch, "status": "not measured",
                          "reason": signoff["not_measured"][name]})
            continue

        if bench == source.cell:
            places = list(found["corner"])
            if len(places) != 1:
                raise ReportError(f"row {name} is a cell figure but has {len(places)} values")
            points = [""]
        else:
            places = list(row.get("corners", corners))
            points = bias_points(row)
            strays = {point_text(corner, bias) for corner, bias in zip(found["corner"], found["bias"])
                      if corner not in places or bias not in points}
            if strays:
                raise ReportError(f"row {name} has values at {', '.join(sorted(strays))}, "
                                  f"which are not its corners and bias points, in {source.values}")
        statistic = f"{row['statistic']} of {row['samples']} samples" if "statistic" in row else ""
        key = PREDICTED_NAMES.get(row["figure"], figure)
        is_predicted = any(key in values for values in predicted.values())

        for corner, bias in itertools.product(places, points):
            place = point_text(corner, bias)
            line = pick(measured, name, corner, bias, source.values)
            if line["statistic"] != statistic:
                raise ReportError(f"row {name} at {place} is {line['statistic'] or 'one run'} "
                                  f"in {source.values}, expected {statistic or 'one run'}")
            if line["unit"] != unit:
                raise ReportError(f"row {name} is in {line['unit']} in {source.values}, "
                                  f"expected {unit}")
            if line["netlist"] not in NETLIST_COLUMNS:
                raise ReportError(f"row {name} at {place} has netlist {line['netlist']!r} "
                                  f"in {source.values}")
            entry = {"row": name, "where": line["where"], "corner": corner, "bias": bias,
                     "statistic": statistic, "nominal": is_nominal(bias),
                     "limit": limit_text(row), "unit": unit, "stretch": stretch,
                     "predicted": math.nan, "schematic": math.nan, "extracted": math.nan,
                     "measured": line["value"], "level": NETLIST_COLUMNS[line["netlist"]]}
            entry[entry["level"]] = line["value"]

            if schematic is not None and bench in SCHEMATIC_BENCHES:
                other = pick(schematic, name, corner, bias, source.schematic)
                if other["netlist"] != "schematic" or other["unit"] != unit:
                    raise ReportError(f"row {name} at {place} in {source.schematic} is not a "
                                      f"schematic figure in {unit}")
                entry["schematic"] = other["value"]

            # The sizing predicts at the nominal IBIAS only.
            if is_predicted and entry["nominal"]:
                if key not in predicted.get(corner, {}):
                    raise ReportError(f"{source.sizing} predicts {key}, but not at {corner}")
                entry["predicted"] = number(predicted[corner][key],
                                            f"{source.sizing} {key} at {corner}")
                reference = "schematic" if not math.isnan(entry["schematic"]) else entry["level"]
                entry["error"] = prediction_error(entry["predicted"], entry[reference], unit)
                entry["against"] = reference

            entry["margin"] = margin(row, line["value"])
            entry["status"] = "met" if entry["margin"] >= 0 else "missed"
            lines.append(entry)

    table = pd.DataFrame(lines)
    for column in ("predicted", "schematic", "extracted", "measured", "margin", "error"):
        if column not in table:
            table[column] = math.nan
    for column in ("corner", "bias", "statistic", "against", "reason"):
        if column not in table:
            table[column] = ""
    if "nominal" not in table:
        table["nominal"] = False
    return table.fillna({"corner": "", "bias": "", "statistic": "", "against": "", "reason": "",
                         "nominal": False})


def place_text(line):
    """Corner of a results line, with its statistic; the bias point has a column of its own."""
    if not line["corner"]:
        return "-"
    return f"{line['corner']}, {line['statistic']}" if line["statistic"] else line["corner"]


# ---- text ------------------------------------------------------------------
def figure_text(value, unit):
    """Four significant digits, and at least two decimals in dB; blank for no figure."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if value == 0:
        return "0"
    decimals = max(2 if unit == "dB" else 0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def error_text(line):
    if math.isnan(line["error"]):
        return ""
    if line["unit"] in LEVEL_UNITS:
        text = f"{line['error']:+.3f} {line['unit']}"
    else:
        text = f"{line['error'] * 100:+.1f} %"
    return text if line["against"] == "schematic" else f"{text} ({line['against']})"


def status_text(line):
    status = line["status"]
    if status == "not measured":
        return f"not measured, {line['reason']}"
    return f"{status} (stretch)" if line["stretch"] else status


def table_lines(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return lines


def schematic_command(cell):
    return f"signoff sim signoff/{cell}.toml {' '.join(SCHEMATIC_BENCHES)} --schematic --samples 0"


def render_results(source, run, table, signoff, sizing, schematic_date=None):
    cell = source.cell
    layout = source.schematic is not None
    measured = "extracted" if layout else "schematic"
    lines = [f"# {cell} results (generated by `domgm report {cell}`)", ""]

    if layout:
        lines += [f"The figures below are those of the sign-off of {cell} on its extracted "
                  f"layout, of its schematic simulated alone, and of the sizing's model."]
    else:
        lines += [f"{cell} has no layout, so its sign-off measures the schematic and every "
                  f"figure below is at schematic level."]
    lines[-1] += (f" The runs were made in the work tree at {run.tree}, and the sign-off "
                  f"report is dated {run.date}. signoff {signoff['version']} gave the verdict "
                  f"{signoff['verdict']}.")
    lines.append("")

    lines += ["## 1 Sources", "", "Each column of the results comes from the run below.", ""]
    sourced = [("Predicted", f"`{sizing.get('source', 'domgm size')}`, as committed in "
                             f"design/{cell}/sizing.json", "-")]
    if layout:
        sourced.append(("Schematic", f"`{schematic_command(cell)}`", schematic_date or ""))
        sourced.append(("Extracted", f"`signoff run signoff/{cell}.toml`, RC extraction of "
                                     f"the layout", run.date))
    else:
        sourced.append(("Schematic", f"`signoff run signoff/{cell}.toml` on the schematic",
                        run.date))
    lines += table_lines(("Column", "Run", "Date"), sourced) + [""]

    lines += ["## 2 Results", ""]
    against = ("the schematic's, or the extracted figure where the schematic was not "
               "simulated (named in parentheses)" if layout else "the schematic's")
    nominal = f"{BIAS_CURRENT * 1e6:g} uA"
    lines += [f"Each line below holds one row of the specification at one corner and bias "
              f"point. The margin is that of the {measured} figure, as a fraction of its "
              f"limit. The prediction error is the predicted figure against {against}. It is "
              f"a difference for figures in dB and degrees and relative otherwise. A blank "
              f"predicted figure is one that the sizing does not model. Stretch rows gate "
              f"nothing. The offset rows are the sigma of the Monte Carlo samples at each "
              f"corner.", ""]
    lines += [f"A row that is held at several bias points has a line for each, named in the "
              f"Bias column, and a dash there marks the bench's own IBIAS of {nominal}. The "
              f"sizing predicts at {nominal}, so the other bias points carry no prediction.", ""]

    header = ["Row", "Corner", "Bias", "Limit", "Unit", "Predicted", "Schematic"]
    header += ["Extracted"] if layout else []
    header += ["Margin", "Prediction error", "Status"]
    body = []
    for _, line in table.iterrows():
        unit = line["unit"]
        cells = [line["row"], place_text(line), line["bias"] or "-", line["limit"], unit,
                 figure_text(line["predicted"], unit), figure_text(line["schematic"], unit)]
        cells += [figure_text(line["extracted"], unit)] if layout else []
        cells += ["" if math.isnan(line["margin"]) else f"{line['margin'] * 100:+.1f} %",
                  error_text(line), status_text(line)]
        body.append(cells)
    lines += table_lines(header, body) + [""]

    judged = table[table["status"] != "not measured"]
    binding, stretch = judged[~judged["stretch"]], judged[judged["stretch"]]
    met = {name: int((part["status"] == "met").sum())
           for name, part in (("binding", binding), ("stretch", stretch))}
    if binding.empty:
        counted = (f"{cell} has no binding row. Of its {len(stretch)} lines of stretch rows, "
                   f"{met['stretch']} meet their limit.")
    else:
        counted = (f"Of the {len(binding)} lines of binding rows, {met['binding']} meet their "
                   f"limit, and of the {len(stretch)} lines of stretch rows, {met['stretch']}.")
    lines += [counted, ""]
    return "\n".join(lines)


def results_text(source, run):
    table = results(source)
    signoff = read_report(source.report, source.cell)
    sizing = read_sizing(source.sizing)
    schematic_date = file_date(source.schematic) if source.schematic else None
    return render_results(source, run, table, signoff, sizing, schematic_date)


def write_report(cell, root=".", out="doc"):
    """Write OUT/results_CELL.md from the sign-off run in the work tree; returns its path."""
    source = sources(cell, root)
    run = run_of(source.report, root)
    text = results_text(source, run)
    target = Path(out) / f"results_{cell}.md"
    files.write_atomically(target, text)
    return target


# ---- document check --------------------------------------------------------
# Only measured and predicted figures and the limits are compared. The margin
# and the prediction error follow from them, and near zero a relative
# tolerance on those would fail on noise.
def figures(text, name="document"):
    """Figures and limits of a generated document's tables, keyed by heading, row, corner, column."""
    found = {}
    heading = ""
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        if not line.startswith("|"):
            index += 1
            continue

        start = index
        while index < len(lines) and lines[index].startswith("|"):
            index += 1
        header = cells_of(lines[start])
        columns = [column for column in header if column in FIGURE_COLUMNS + TEXT_COLUMNS]
        if not any(column in FIGURE_COLUMNS for column in columns):
            continue
        if "Unit" not in header:
            raise FigureError(f"{name} line {start + 1}: a table of figures without a Unit column")
        keys = [column for column in header if column in KEY_COLUMNS]

        for place in range(start + 2, index):
            cells = cells_of(lines[place])
            if len(cells) != len(header):
                raise FigureError(f"{name} line {place + 1}: {len(cells)} cells under a header "
                                  f"of {len(header)}")
            named = dict(zip(header, cells))
            for column in columns:
                key = (heading, *(named[part] for part in keys), column)
                if key in found:
                    raise FigureError(f"{name} line {place + 1}: {' / '.join(key)} appears twice")
                value = named[column]
                if column in FIGURE_COLUMNS and value:
                    try:
                        value = float(value)
                    except ValueError:
                        raise FigureError(f"{name} line {place + 1}: {column} {value!r} "
                                          f"is not a number") from None
                found[key] = (value or None, named["Unit"])
    return found


def cells_of(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def moved(old, new, unit):
    if unit == "dB":
        return abs(new - old) > DB_TOLERANCE
    return abs(new - old) > TOLERANCE * abs(old)


def compare(committed, built, name="document"):
    """Every figure that moved past its tolerance or is in one document only, and every changed limit."""
    old = figures(committed, f"committed {name}")
    new = figures(built, f"built {name}")
    problems = []
    for key, (value, unit) in old.items():
        label = " / ".join(key)
        if key not in new or (value is None) != (new[key][0] is None):
            problems.append(f"{name}: {label} is missing from the built document")
        elif isinstance(value, str):
            if value != new[key][0]:
                problems.append(f"{name}: {label} changed from {value!r} to {new[key][0]!r}")
        elif value is not None and moved(value, new[key][0], unit):
            problems.append(f"{name}: {label} moved from {value:g} to {new[key][0]:g} {unit}")
    for key in sorted(new.keys() - old.keys()):
        problems.append(f"{name}: {' / '.join(key)} is missing from the committed document")
    return problems


def check_documents(committed, built, names):
    """Compare each named document of two folders; returns the problems and the figure count."""
    problems, count = [], 0
    for name in names:
        paths = (Path(committed) / name, Path(built) / name)
        for path in paths:
            if not path.is_file():
                raise ReportError(f"missing document {path}")
        old_text, new_text = (path.read_text() for path in paths)
        problems += compare(old_text, new_text, name)
        count += len(figures(old_text, name))
    return problems, count


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m domgm.report",
        description="compare the figures of generated documents with the committed ones")
    parser.add_argument("committed", help="folder of the committed documents")
    parser.add_argument("built", help="folder of the freshly built documents")
    parser.add_argument("names", nargs="+", help="document names")
    arguments = parser.parse_args(argv)

    try:
        problems, count = check_documents(arguments.committed, arguments.built, arguments.names)
    except ReportError as error:
        print(f"docscheck: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"docscheck: {problem}", file=sys.stderr)
    if problems:
        print(f"docscheck: {len(problems)} figures moved or missing; run make docs and "
              f"commit the documents", file=sys.stderr)
        return 1
    print(f"docscheck: {count} figures of {len(arguments.names)} documents within tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
