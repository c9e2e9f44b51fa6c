# ----------------------------------------------------------------------------
# datasheet.py  datasheet of a cell from its sign-off run
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
import pandas as pd

from domgm import files
from domgm import report

TYPICAL = "tt"
DPI     = 110

CIRCUITS = {
    "miller_ota": (
        "miller_ota is the two-stage Miller op-amp of the receiver's baseband TIA. A PMOS "
        "input pair at VCM = 0.4 V drives an NMOS mirror load, and an NMOS common-source "
        "stage with a PMOS current source drives OUT. Cc in series with Rz compensates the "
        "loop from the first stage's output to OUT. A PMOS reference diode takes the 10 uA "
        "drawn from IBIAS and sets the tail and output sources by finger count."),
    "folded_ota": (
        "folded_ota is a PMOS-input folded cascode, the single-stage rival of miller_ota on "
        "the same ports and bench conditions. The pair folds into NMOS sinks under NMOS "
        "cascodes, and a wide-swing PMOS cascode mirror turns the two branches into the "
        "single-ended output. The 10 uA drawn from IBIAS sets the tail source and three "
        "bias branches for the cascode gates."),
}

# direction and bench condition of each port
PORTS = {
    "INP":   ("input",  "non-inverting input, VCM = 0.4 V"),
    "INN":   ("input",  "inverting input, tied to OUT in the follower benches"),
    "OUT":   ("output", "2 pF parallel 5 kohm to VCM"),
    "IBIAS": ("input",  "10 uA drawn out of the cell to VSS"),
    "VDD":   ("supply", "1.2 V"),
    "VSS":   ("supply", "0 V"),
}

PLOTS = {
    "loop":    "loop gain and phase of the unity-gain follower",
    "noise":   "input-referred noise density",
    "step":    "step response of the slew bench",
    "corners": "figures against corner",
    "offset":  "Monte Carlo histogram of the offset",
}


class DatasheetError(report.ReportError):
    pass


# ---- bench data ------------------------------------------------------------
# signoff empties build/signoff/CELL before every run, so each file found in
# its run folders was written by the run that wrote report.json.
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one scale and value pair for each vector."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing bench data {path}; the bench's wrdata line did not run")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names) or len(data) < 2:
        raise DatasheetError(f"{path} has {data.shape[1]} columns and {len(data)} lines, "
                             f"expected {2 * len(names)} columns ({', '.join(names)})")
    if not np.isfinite(data).all():
        raise DatasheetError(f"{path} holds a value that is not a finite number")
    scale = data[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(data[:, 2 * index], scale):
            raise DatasheetError(f"{path}: {names[index]} is on another scale than {names[0]}")
    return pd.DataFrame({"scale": scale, **{name: data[:, 2 * index + 1]
                                            for index, name in enumerate(names)}})


def typical_line(table, name):
    """Line of a row at the typical corner and the nominal bias point, or None."""
    found = table[(table["row"] == name) & (table["corner"] == TYPICAL)
                  & table["nominal"].astype(bool)]
    if len(found) > 1:
        raise DatasheetError(f"row {name} has {len(found)} lines at {TYPICAL} and the nominal bias")
    return None if found.empty else found.iloc[0]


def typical(table, name):
    line = typical_line(table, name)
    return None if line is None else float(line["measured"])


def curve_path(source, table, bench, name, file, required=True):
    """Bench data of the run that measured a row at tt and the nominal bias point."""
    line = typical_line(table, name)
    if line is None and required:
        raise DatasheetError(f"no {name} at {TYPICAL} to find the run that wrote {file}")
    bias = "" if line is None else line["bias"]
    return source.runs / bench / report.run_folder(report.point_text(TYPICAL, bias)) / file


def loop_curve(source, table):
    return read_wrdata(curve_path(source, table, "ac", "dc_gain", "loop.dat"),
                       ["gain_db", "phase_deg"])


def noise_curve(source, table):
    return read_wrdata(curve_path(source, table, "noise", "noise_1mhz", "noise.dat"), ["density"])


def step_curve(source, table):
    # Nothing is checked against the step, so a run without the slew row
    # still draws it from the run at the bench's own bias.
    return read_wrdata(curve_path(source, table, "slew", "slew_rate", "step.dat", required=False),
                       ["input", "output"])


def offset_samples(source, row, corner=TYPICAL, bias=""):
    """Values the offset bench printed in each sample's run folder."""
    bench, figure = row["figure"].split(".", 1)
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)$", re.MULTILINE)
    values = []
    for sample in range(1, int(row["samples"]) + 1):
        log = source.runs / bench / report.run_folder(report.point_text(corner, bias, sample)) / "run.log"
        if not log.is_file():
            raise DatasheetError(f"missing sample log {log}")
        found = pattern.findall(log.read_text())
        if len(found) != 1:
            raise DatasheetError(f"{log} prints {figure} {len(found)} times, expected once")
        values.append(report.number(found[0], f"{log} {figure}"))
    return np.array(values)


def check_sigma(samples, sigma, row, corner):
    """The samples must give the sign-off's own sigma, or they are of another run."""
    if row.get("statistic") != "sigma":
        raise DatasheetError(f"row {row['name']} is judged by {row.get('statistic')}, "
                             "and only sigma is drawn")
    found = float(np.std(samples, ddof=1))
    if not math.isclose(found, sigma, rel_tol=1e-6):
        raise DatasheetError(f"the {len(samples)} samples of {row['name']} at {corner} give a "
                             f"sigma of {found:.6g}, the sign-off {sigma:.6g}")
    return found


def check_loop(curve, table):
    """The first point of the curve is the bench's DC gain at 1 Hz."""
    gain = typical(table, "dc_gain")
    if gain is None:
        raise DatasheetError(f"no dc_gain at {TYPICAL} to check the loop curve against")
    if abs(curve["gain_db"].iloc[0] - gain) > 0.01:
        raise DatasheetError(f"the loop curve starts at {curve['gain_db'].iloc[0]:.3f} dB, "
                             f"the bench measured {gain:.3f} dB")


def check_noise(curve, table, frequency=1e6, tolerance=0.01):
    """The density swept for the plot must give the bench's own figure at 1 MHz."""
    measured = typical(table, "noise_1mhz")
    if measured is None:
        raise DatasheetError(f"no noise_1mhz at {TYPICAL} to check the noise curve against")
    scale = curve["scale"].to_numpy()
    if not scale[0] <= frequency <= scale[-1]:
        raise DatasheetError(f"the noise curve spans {scale[0]:g} to {scale[-1]:g} Hz and "
                             f"misses {frequency:g} Hz")
    found = float(np.exp(np.interp(np.log(frequency), np.log(scale),
                                   np.log(curve["density"].to_numpy())))) * 1e9
    if abs(found / measured - 1) > tolerance:
        raise DatasheetError(f"the noise curve gives {found:.4g} nV/rtHz at {frequency:g} Hz, "
                             f"the bench measured {measured:.4g} nV/rtHz")
    return found


# ---- figures ---------------------------------------------------------------
def summary(table):
    """Typical, least and greatest measured figure of each row, over its corners and bias points."""
    lines = []
    for name, group in table.groupby("row", sort=False):
        first = group.iloc[0]
        line = {"row": name, "unit": first["unit"], "limit": first["limit"],
                "stretch": first["stretch"], "status": first["status"],
                "typical": math.nan, "minimum": math.nan, "maximum": math.nan,
                "statistic": "", "reason": first["reason"]}
        if first["status"] != "not measured":
            typical = group[(group["corner"] == TYPICAL) & group["nominal"].astype(bool)]
            line["typical"] = (typical if not typical.empty else group)["measured"].iloc[0]
            if len(group) > 1:
                line["minimum"] = group["measured"].min()
                line["maximum"] = group["measured"].max()
            line["statistic"] = first["statistic"]
            line["status"] = "met" if (group["status"] == "met").all() else "missed"
        lines.append(line)
    return pd.DataFrame(lines)


def plotted_rows(rows, table):
    """Binding rows with a figure at each corner; every such row for a cell of stretch rows only."""
    per_corner = [row for row in rows if (table["row"] == row["name"]).sum() > 1]
    binding = [row for row in per_corner if not row.get("stretch", False)]
    return binding or per_corner


# ---- plots -----------------------------------------------------------------
def footer(figure, run, source):
    figure.text(0.01, 0.005, f"signoff run signoff/{source.cell}.toml, {run}",
                fontsize=7, color="0.4", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_loop(curve, table, level, source, run, path):
    ugb, margin = typical(table, "ugb"), typical(table, "phase_margin")
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.6))
    gain.semilogx(curve["scale"], curve["gain_db"], color="C0")
    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title(f"{source.cell} follower loop gain at {TYPICAL}, {level}")
    phase.semilogx(curve["scale"], curve["phase_deg"], color="C1")
    phase.axhline(-180, color="0.5", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    if ugb is not None:
        for axes in (gain, phase):
            axes.axvline(ugb * 1e6, color="C3", linestyle="--", linewidth=0.8)
        gain.annotate(f"UGB {ugb:.1f} MHz", (ugb * 1e6, 0), textcoords="offset points",
                      xytext=(6, 8), fontsize=8, color="C3")
        if margin is not None:
            phase.annotate(f"phase margin {margin:.1f} deg", (ugb * 1e6, -180 + margin),
                           textcoords="offset points", xytext=(6, 8), fontsize=8, color="C3")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, run, source)
    save(figure, path)


def plot_noise(curve, table, level, source, run, path):
    measured = typical(table, "noise_1mhz")
    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.loglog(curve["scale"], curve["density"] * 1e9, color="C0")
    if measured is not None:
        axes.plot([1e6], [measured], marker="o", color="C3")
        axes.annotate(f"{measured:.2f} nV/rtHz at 1 MHz", (1e6, measured),
                      textcoords="offset points", xytext=(6, 8), fontsize=8, color="C3")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title(f"{source.cell} input-referred noise density at {TYPICAL}, {level}",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, run, source)
    save(figure, path)


def plot_step(curve, table, level, source, run, path):
    slew = typical(table, "slew_rate")
    figure = plt.figure(figsize=(7, 6))
    whole = figure.add_subplot(2, 1, 1)
    edges = [figure.add_subplot(2, 2, 3), figure.add_subplot(2, 2, 4)]
    time, stimulus = curve["scale"].to_numpy() * 1e9, curve["input"].to_numpy()

    # whole run, then each edge from 10 ns before to 60 ns after its step
    for axes in [whole, *edges]:
        axes.plot(time, curve["input"], color="0.5", label="INP")
        axes.plot(time, curve["output"], color="C0", label="OUT")
        axes.grid(True, linewidth=0.3)
        axes.set_xlabel("time (ns)")
    high = stimulus > (stimulus.min() + stimulus.max()) / 2
    crossings = time[1:][np.diff(high.astype(int)) != 0]
    if len(crossings) != 2:
        raise DatasheetError(f"the slew bench's input crosses its middle {len(crossings)} times, "
                             "expected a rising and a falling edge")
    for axes, start, name in zip(edges, crossings, ("rising", "falling")):
        axes.set_xlim(start - 10, start + 60)
        axes.set_title(f"{name} edge", fontsize=9)
    whole.set_ylabel("voltage (V)")
    edges[0].set_ylabel("voltage (V)")
    whole.legend(loc="upper right", fontsize=8)
    title = f"{source.cell} follower step response at {TYPICAL}, {level}"
    if slew is not None:
        title += f", slew rate {slew:.1f} V/us"
    whole.set_title(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, run, source)
    save(figure, path)


def plot_corners(rows, table, corners, level, source, run, path):
    count = len(rows)
    columns = 3 if count > 4 else 2
    lines = math.ceil(count / columns)
    figure, grid = plt.subplots(lines, columns, figsize=(3.3 * columns, 2.6 * lines), squeeze=False)
    for axes, row in zip(grid.flat, rows):
        lines = table[table["row"] == row["name"]]
        order = [corner for corner in corners if corner in set(lines["corner"])]
        places = np.arange(len(order))
        points = list(dict.fromkeys(lines["bias"]))
        for index, bias in enumerate(points):
            group = lines[lines["bias"] == bias].set_index("corner").reindex(order)
            axes.plot(places, group["measured"], marker="o", color=f"C{index}",
                      label=bias or None)
        for kind, bound in report.bounds(row):
            axes.axhline(bound, color="C3", linestyle="--", linewidth=0.8,
                         label=f"{kind} {bound:g}")
        if len(points) > 1:
            axes.legend(fontsize=6)
        axes.set_xticks(places, order, rotation=45, fontsize=7, ha="right")
        axes.set_title(f"{row['name']} ({row.get('unit', '')})", fontsize=9)
        axes.tick_params(axis="y", labelsize=7)
        axes.grid(True, linewidth=0.3)
    for axes in list(grid.flat)[count:]:
        axes.set_visible(False)
    figure.suptitle(f"{source.cell} figures against corner, {level}, limits dashed", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, run, source)
    save(figure, path)


def plot_offset(samples, row, level, source, run, path):
    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    figure, axes = plt.subplots(figsize=(7, 4.2))
    axes.hist(samples, bins=12, color="C0", edgecolor="white")
    axes.axvline(mean, color="C3", linewidth=1)
    for side in (-1, 1):
        axes.axvline(mean + side * sigma, color="C3", linestyle="--", linewidth=0.8)
    axes.set_xlabel(f"input offset ({row.get('unit', '')})")
    axes.set_ylabel("samples")
    axes.set_title(f"{source.cell} offset at {TYPICAL}, {level}, {len(samples)} samples, "
                   f"mean {mean:.3f}, sigma {sigma:.3f} {row.get('unit', '')}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, run, source)
    save(figure, path)


# ---- document --------------------------------------------------------------
def device_lines(sizing):
    width = sizing["finger_width_um"]
    body = [[device["name"], device["role"], device["model"], f"{device['l_um']:g}",
             str(device["fingers"]), f"{device['fingers'] * width:g}"]
            for device in sizing["devices"]]
    for key in ("rz", "cc"):
        if key in sizing:
            part = sizing[key]
            role = "zero resistor" if key == "rz" else "Miller capacitor"
            body.append([part["name"], role, part["model"], f"{part['l_um']:g}", "",
                         f"{part['w_um']:g}"])
    return report.table_lines(("Device", "Role", "Type", "L (um)", "Fingers", "W (um)"), body)


def corner_lines(path):
    settings = report.read_toml(path)
    body = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typ"), corner.get("cap", "typ")]
            for corner in settings.get("corner", [])]
    return report.table_lines(("Corner", "MOS", "VDD (V)", "Temperature (C)", "rppd", "cap_cmim"),
                              body)


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def bias_lines(rows):
    """Sentences that name the bias points of the rows held at more than one."""
    groups = {}
    for row in rows:
        points = report.bias_points(row)
        if points != [""]:
            groups.setdefault(tuple(points), []).append(row["name"])
    if not groups:
        return []
    sentences = [f"The rows {words(names)} hold at each of the bias points {words(points)}."
                 for points, names in groups.items()]
    sentences.append(f"The other rows are measured at the bench's own IBIAS of "
                     f"{report.BIAS_CURRENT * 1e6:g} uA.")
    return [" ".join(sentences), ""]


def datasheet_text(source, run, folder):
    """Write the plots into folder and return the datasheet's text."""
    cell = source.cell
    if cell not in CIRCUITS:
        raise DatasheetError(f"no circuit description of {cell}")
    rows, corners = report.read_limits(source.limits)
    sizing = report.read_sizing(source.sizing)
    signoff = report.read_report(source.report, cell)
    table = report.results(source)
    if list(sizing["ports"]) != list(PORTS):
        raise DatasheetError(f"{source.sizing} has the ports {', '.join(sizing['ports'])}, "
                             f"the datasheet {', '.join(PORTS)}")

    layout = source.schematic is not None
    level = "extracted" if layout else "schematic"
    statistic_rows = [row for row in rows if "statistic" in row]
    if len(statistic_rows) != 1:
        raise DatasheetError(f"{source.limits} has {len(statistic_rows)} Monte Carlo rows, "
                             "expected one")
    offset_row = statistic_rows[0]
    offset_sigma = typical_line(table, offset_row["name"])
    if offset_sigma is None:
        raise DatasheetError(f"row {offset_row['name']} has no sigma at {TYPICAL}")
    samples = offset_samples(source, offset_row, TYPICAL, offset_sigma["bias"])
    check_sigma(samples, offset_sigma["measured"], offset_row, TYPICAL)

    loop = loop_curve(source, table)
    check_loop(loop, table)
    noise = noise_curve(source, table)
    check_noise(noise, table)
    step = step_curve(source, table)
    shown = plotted_rows(rows, table)

    # plots
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = {key: f"datasheet_{cell}_{key}.png" for key in PLOTS}
    plot_loop(loop, table, level, source, run, folder / names["loop"])
    plot_noise(noise, table, level, source, run, folder / names["noise"])
    plot_step(step, table, level, source, run, folder / names["step"])
    plot_corners(shown, table, corners, level, source, run, folder / names["corners"])
    plot_offset(samples, offset_row, level, source, run, folder / names["offset"])

    # text
    netlist = ("the extracted layout (RC)" if layout
               else "the schematic, because the cell has no layout yet")
    lines = [f"# {cell} datasheet (generated by `domgm datasheet {cell}`)", "",
             CIRCUITS[cell], "",
             f"Every figure of this datasheet was measured by `signoff run signoff/{cell}.toml` "
             f"on {netlist}. The run was made in the work tree at {run.tree}, and its report "
             f"is dated {run.date}. signoff {signoff['version']} gave the verdict "
             f"{signoff['verdict']}.", ""]

    lines += ["## 1 Circuit", "",
              f"The devices below are those of the committed sizing, chosen by "
              f"`{sizing.get('source', 'domgm size')}`. Every transistor is built from fingers "
              f"of {sizing['finger_width_um']:g} um width.", ""]
    lines += device_lines(sizing) + [""]

    lines += ["## 2 Ports", "", "The ports and the conditions of every bench are listed below.", ""]
    lines += report.table_lines(("Port", "Direction", "Bench condition"),
                                [[port, *PORTS[port]] for port in sizing["ports"]]) + [""]

    lines += ["## 3 Conditions", "",
              f"The figures hold at the corners below. The offset is "
              f"measured on {offset_row['samples']} mismatch samples of fixed seed at each of "
              f"{', '.join(offset_row.get('corners', corners))}.", ""]
    lines += corner_lines(source.limits) + [""]
    lines += bias_lines(rows)

    nominal = f"{report.BIAS_CURRENT * 1e6:g} uA"
    figures = summary(table)
    lines += ["## 4 Figures", "",
              f"The table below gives each row of the specification with its figure at "
              f"{TYPICAL} and {nominal}, and the least and greatest over its corners and bias "
              f"points. The offset row is the sigma of the Monte Carlo samples. Stretch rows "
              f"gate nothing.", ""]
    body = []
    for _, line in figures.iterrows():
        if line["status"] == "not measured":
            continue
        unit = line["unit"]
        status = f"{line['status']} (stretch)" if line["stretch"] else line["status"]
        row = next(row for row in rows if row["name"] == line["row"])
        about = row.get("about", "")
        if line["statistic"]:
            about = f"{about}, {line['statistic']}"
        body.append([line["row"], about, report.figure_text(line["minimum"], unit),
                     report.figure_text(line["typical"], unit),
                     report.figure_text(line["maximum"], unit), unit, line["limit"], status])
    lines += report.table_lines(("Row", "Conditions", "Minimum", "Typical", "Maximum", "Unit",
                                 "Limit", "Status"), body) + [""]
    for _, line in figures[figures["status"] == "not measured"].iterrows():
        lines += [f"The row {line['row']} was not measured, since {line['reason']}.", ""]

    lines += ["The sigma of the offset samples at each corner is given below.", ""]
    spread = table[table["row"] == offset_row["name"]]
    unit = offset_row.get("unit", "")
    lines += report.table_lines(("Corner", "Samples", "Sigma", "Unit"),
                                [[report.point_text(line["corner"], line["bias"]),
                                  str(offset_row["samples"]),
                                  report.figure_text(line["measured"], unit), unit]
                                 for _, line in spread.iterrows()]) + [""]
    lines += [f"At {TYPICAL} the samples have a mean of {np.mean(samples):.3f} {unit}.", ""]

    lines += ["## 5 Plots", "",
              f"The curves were written by the benches at {TYPICAL} and {nominal} in the same "
              f"sign-off run, "
              f"and the histogram holds the values that the offset bench printed for each "
              f"sample.", ""]
    captions = {
        "loop":    "The loop gain is that of the unity-gain follower with its load, broken "
                   "by the loop probe at INN. The dashed line marks the unity-gain frequency.",
        "noise":   "The density is the noise at OUT over the open-loop gain from INN to "
                   "OUT, with the loop closed for DC only, under the bench's load. The dot "
                   "is the figure of the row noise_1mhz.",
        "step":    "The input is stepped between 0.2 and 0.6 V, each edge from its own "
                   "operating point. The slew rate is the smaller of the rising and falling "
                   "20 to 80 % slopes of OUT, 0.24 V over the time between the 0.28 V and "
                   "0.52 V crossings.",
        "corners": ("Each binding row is drawn against corner, a line for each bias point, "
                    "with its limit dashed."
                    if any(not row.get("stretch", False) for row in shown) else
                    f"{cell} carries stretch rows only, so every row measured at each corner "
                    f"is drawn, with its limit dashed."),
        "offset":  f"The solid line is the mean of the {len(samples)} samples at {TYPICAL}, "
                   f"the dashed lines one sigma either side.",
    }
    for number, key in enumerate(PLOTS, start=1):
        title = PLOTS[key][0].upper() + PLOTS[key][1:]
        lines += [f"### 5.{number} {title}", "", captions[key], "",
                  f"![{cell} {PLOTS[key]}]({names[key]})", ""]
    return "\n".join(lines)


def write_datasheet(cell, root=".", out="doc"):
    """Write OUT/datasheet_CELL.md and its plots from the sign-off run; returns its path."""
    source = report.sources(cell, root)
    run = report.run_of(source.report, root)
    text = datasheet_text(source, run, out)
    target = Path(out) / f"datasheet_{cell}.md"
    files.write_atomically(target, text)
    return target
