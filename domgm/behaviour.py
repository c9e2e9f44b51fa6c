# ----------------------------------------------------------------------------
# behaviour.py  Verilog-A model of miller_ota from sign-off
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy import optimize

from domgm import files, spice
from domgm.report import ReportError, bias_current, bias_settings, read_values, spice_value
from domgm.gmid import build
from domgm.sizing.miller import BIAS_CURRENT

CELL      = "miller_ota"
CORNER    = "tt"
ROOT      = Path(__file__).resolve().parents[1]
TEMPLATE  = ROOT / "templates" / "miller_ota.va.j2"
MODEL     = ROOT / "va" / "miller_ota.va"
RUN       = ROOT / "build" / "signoff" / "miller_ota"
OSDI      = ROOT / "build" / "va" / "miller_ota.osdi"
BENCHES   = ROOT / "design" / "miller_ota" / "benches"
TIMEOUT   = 300
PROCESSES = 3

# Rows of spec/values.csv that the model is fitted to: unit, factor to SI
ROWS = {
    "dc_gain":        ("dB",      1.0),
    "ugb":            ("MHz",     1e6),
    "phase_margin":   ("deg",     1.0),
    "noise_1mhz":     ("nV/rtHz", 1e-9),
    "supply_current": ("uA",      1e-6),
    "dc_error":       ("mV",      1e-3),
}

# Bench figures held between the model and the extracted netlist: bench,
# unit, limit, and whether the limit is a fraction of the extracted value
TOLERANCES = {
    "dc_gain_db": ("ac",    "dB",      1.0,  False),
    "ugb_mhz":    ("ac",    "MHz",     0.10, True),
    "pm_deg":     ("ac",    "deg",     5.0,  False),
    "en_1mhz_nv": ("noise", "nV/rtHz", 0.10, True),
}

# The extracted netlist rerun by domgm must read the figures of values.csv
# this closely (dB, fraction, deg), or the run folder did not write them.
RERUN_TOLERANCES = {"dc_gain": 0.05, "ugb": 0.005, "phase_margin": 0.5}

# fit band and zero search, in multiples of the UGB
FIT_BAND   = (0.1, 2.0)
ZERO_RANGE = (0.1, 1000.0)
ZERO_STEPS = 41

# differential input span of the swing sweep, and the change allowed over the
# last five steps at either end
SWEEP_SPAN = 50e-3
SETTLED    = 5e-3

NOISE_FREQUENCY = 1e6

ANSI     = re.compile(r"\x1b\[[0-9;]*m")
FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAM    = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)
SETTING  = re.compile(r"(\w+)\s*=\s*(\S+)")


class BehaviourError(RuntimeError):
    pass


# ---- measured figures ------------------------------------------------------
def read_figures(values_path, corner=CORNER, rows=ROWS, current=None):
    """Figures of the extracted netlist at one corner and IBIAS, in SI units, by row name."""
    try:
        table = read_values(values_path)
        table = table[(table["corner"] == corner) & (table["statistic"] == "")
                      & (table["sample"] == "")]
        table = table[[set(bias_settings(bias)) <= {"ibias"} for bias in table["bias"]]]
        currents = [bias_current(bias) for bias in table["bias"]]
    except ReportError as error:
        raise BehaviourError(f"cannot read the measured figures: {error}") from None
    current = BIAS_CURRENT if current is None else current
    table = table[[math.isclose(value, current, rel_tol=1e-9) for value in currents]]
    place = f"{corner} and {current * 1e6:g} uA"

    figures = {}
    for row, (unit, factor) in rows.items():
        found = table[table["row"] == row]
        if found.empty:
            continue
        if len(found) > 1:
            raise BehaviourError(f"{values_path}: {row} is given {len(found)} times at {place}")
        record = found.iloc[0]
        if record["unit"] != unit:
            raise BehaviourError(f"{values_path}: {row} at {place} is in "
                                 f"{record['unit']!r}, expected {unit}")
        if record["netlist"] != "layout":
            raise BehaviourError(f"{values_path}: {row} at {place} is from the "
                                 f"{record['netlist']!r} netlist, not the extracted one")
        figures[row] = record["value"] * factor

    missing = [row for row in rows if row not in figures]
    if missing:
        raise BehaviourError(f"{values_path}: no {', '.join(missing)} at {place}")
    return figures


def spice_number(text, name="value"):
    try:
        return spice_value(text, name)
    except ReportError as error:
        raise BehaviourError(str(error)) from None


def printed(log, names, label):
    """Figures that ngspice printed as NAME = VALUE; every name must be there."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BehaviourError(f"{label}: unparsed figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BehaviourError(f"{label}: {match.group(1)} is {value}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BehaviourError(f"{label}: ngspice printed no {', '.join(missing)}")
    return found


def table(path, columns, label):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BehaviourError(f"{label}: cannot read {path} ({error})") from None
    if data.shape[1] < columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BehaviourError(f"{label}: {path} does not hold {columns} finite columns")
    return data


# ---- run folder ------------------------------------------------------------
@dataclass(frozen=True)
class Bench:
    vdd: float
    vcm: float
    bias: float
    load_resistance: float
    load_capacitance: float


@dataclass(frozen=True)
class Cell:
    """Netlist lines that define miller_ota, and the .spiceinit they need."""
    lines: tuple
    spiceinit: str


def bench_run(run, bench):
    path = Path(run) / "spec" / bench / CORNER / "run.sp"
    if not path.is_file():
        raise BehaviourError(f"missing {path}; run signoff on {CELL} first")
    return path


def split_run(run):
    """Header, cells file and bench body of the ac run at tt."""
    path = bench_run(run, "ac")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if re.match(r'^\s*\.include\s+"?cells\.spice"?\s*$', line, re.IGNORECASE):
            cells = path.parent / "cells.spice"
            if not cells.is_file():
                raise BehaviourError(f"{path}: the cells file {cells} is missing")
            header = lines[:index]
            if not any(re.match(r"^\s*\.param\s+vdd\s*=", line, re.I) for line in header):
                raise BehaviourError(f"{path}: no .param vdd before the cells")
            return header, cells, lines[index + 1:]
    raise BehaviourError(f"{path}: no .include of the cells")


def parameters_of(text):
    """Value of each .param of a deck; signoff appends its own, and the last one wins."""
    found = {}
    for line in PARAM.findall(text):
        for name, value in SETTING.findall(line):
            found[name.lower()] = value
    return found


def resolve(text, settings, name):
    """A number, or a {param} of the deck resolved through its .param lines."""
    match = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if match:
        key = match.group(1).lower()
        if key not in settings:
            raise BehaviourError(f"{name} is {text}, and the deck has no .param {key}")
        text = settings[key]
    return spice_number(text, name)


def bench_conditions(run):
    """Supply, common mode, bias current and load of the ac run at tt."""
    header, _, body = split_run(run)
    text = "\n".join(header + body)
    settings = parameters_of(text)
    patterns = {
        "bias":             r"^\s*Ibias\s+\S+\s+\S+\s+(?:dc\s+)?(\S+)",
        "load_resistance":  r"^\s*Rload\s+\S+\s+\S+\s+(\S+)",
        "load_capacitance": r"^\s*Cload\s+\S+\s+\S+\s+(\S+)",
    }
    found = {name: f"{{{name}}}" for name in ("vdd", "vcm")}
    for name, pattern in patterns.items():
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise BehaviourError(f"{bench_run(run, 'ac')}: no {name} in the ac bench")
        found[name] = match.group(1)
    values = {}
    for name in ("vdd", "vcm", *patterns):
        values[name] = resolve(found[name], settings, name)
        if values[name] <= 0:
            raise BehaviourError(f"{bench_run(run, 'ac')}: {name} is {values[name]:g}")
    return Bench(**values)


def kit_spiceinit():
    try:
        return build.kit_spiceinit()
    except build.BuildError as error:
        raise BehaviourError(str(error)) from None


def extracted_cell(run):
    _, cells, _ = split_run(run)
    return Cell(lines=(f".include {cells.resolve()}",), spiceinit=kit_spiceinit())


def model_cell(osdi):
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise BehaviourError(f"missing {osdi}; run make va first")
    lines = (f".subckt {CELL} INP INN OUT IBIAS VDD VSS",
             f"Nmodel INP INN OUT IBIAS VDD VSS {CELL}_va",
             f".ends {CELL}",
             f".model {CELL}_va {CELL}")
    return Cell(lines=lines, spiceinit=kit_spiceinit() + f"osdi '{osdi}'\n")


def deck(header, cell, body):
    return "\n".join([*header, *cell.lines, *body]) + "\n"


def simulate(jobs):
    """Run (folder, deck, spiceinit, label) jobs, three at a time; returns the logs."""
    environment = {"PDK": build.KIT_NAME,
                   "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}

    def one(job):
        folder, text, spiceinit, label = job
        return spice.run(folder, "run", text, spiceinit, label, TIMEOUT, environment)

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = [pool.submit(one, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except spice.SpiceError as error:
            raise BehaviourError(str(error)) from None


# ---- characterisation decks ------------------------------------------------
def loop_deck(bench):
    return f"""\
Vdd    vdd    0      {bench.vdd:.6g}
Vcm    vcm    0      {bench.vcm:.6g}
Ibias  ibias  0      {bench.bias:.6g}
Xdut   vcm inn out ibias vdd 0 {CELL}
Vprobe inn    out    dc 0 ac 1
Iprobe 0      out    dc 0 ac 0
Rload  out    vcm    {bench.load_resistance:.6g}
Cload  out    vcm    {bench.load_capacitance:.6g}
.control
ac dec 100 1 1G
set voltage_plot = "$curplot"
let v_out = v(out)
let v_inn = v(inn)
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 100 1 1G
let v_out = {{$voltage_plot}}.v_out
let v_inn = {{$voltage_plot}}.v_inn
let i_inn = -i(Vprobe)
let loop  = -(v_out * (1 - i_inn) + i_inn * v_inn) / (v_inn + i_inn * (v_inn - v_out))
wrdata loop.txt loop
.endc
.end
""".splitlines()


def swing_deck(bench):
    step = SWEEP_SPAN / 50
    return f"""\
Vdd     vdd    0      {bench.vdd:.6g}
Vcm     vcm    0      {bench.vcm:.6g}
Ibias1  ibias1 0      {bench.bias:.6g}
Xfollow vcm out1 out1 ibias1 vdd 0 {CELL}
Rload1  out1   vcm    {bench.load_resistance:.6g}
Ibias2  ibias2 0      {bench.bias:.6g}
Vdiff   inp2   vcm    0
Xopen   inp2 vcm out2 ibias2 vdd 0 {CELL}
Rload2  out2   vcm    {bench.load_resistance:.6g}
.control
op
let follower_error = v(out1) - v(vcm)
let ibias_level = v(ibias1)
print follower_error
print ibias_level
dc Vdiff {-SWEEP_SPAN:.6g} {SWEEP_SPAN:.6g} {step:.6g}
wrdata swing.txt v(out2)
.endc
.end
""".splitlines()


def output_deck(bench, frequency):
    return f"""\
Vdd    vdd    0      {bench.vdd:.6g}
Vcm    vcm    0      {bench.vcm:.6g}
Vin    ain    0      dc {bench.vcm:.6g} ac 0
Ibias  ibias  0      {bench.bias:.6g}
Xdut   vcm inn out ibias vdd 0 {CELL}
Lfb    out    inn    1G
Cin    inn    ain    1
Iout   0      out    dc 0 ac 1
.control
ac lin 1 1 1
let zout_dc = real(v(out))
print zout_dc
ac lin 1 {frequency:.6g} {frequency:.6g}
let zout_hf = real(v(out))
print zout_hf
.endc
.end
""".splitlines()


def noise_deck(bench):
    return f"""\
Vdd    vdd    0      {bench.vdd:.6g}
Vcm    vcm    0      {bench.vcm:.6g}
Vin    ain    0      dc {bench.vcm:.6g} ac 1
Ibias  ibias  0      {bench.bias:.6g}
Xdut   vcm inn out ibias vdd 0 {CELL}
Lfb    out    inn    1G
Cin    inn    ain    1
Rload  out    vcm    {bench.load_resistance:.6g}
Cload  out    vcm    {bench.load_capacitance:.6g}
.control
noise v(out) Vin dec 10 1 {NOISE_FREQUENCY:.6g}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
""".splitlines()


@dataclass
class Characterisation:
    frequency: np.ndarray
    loop: np.ndarray
    follower_error: float
    ibias_level: float
    sweep: np.ndarray
    zout_dc: float
    zout_hf: float
    noise_frequency: np.ndarray
    noise_density: np.ndarray


def characterise(header, cell, bench, ugb, work):
    """Loop gain, swing, output resistance and noise spectrum of a cell at tt."""
    work = Path(work)
    decks = {"loop": loop_deck(bench), "swing": swing_deck(bench),
             "output": output_deck(bench, ugb / 10), "noise": noise_deck(bench)}
    jobs = [(work / name, deck(header, cell, body), cell.spiceinit, f"{name} deck")
            for name, body in decks.items()]
    for name in decks:
        (work / name / f"{name}.txt").unlink(missing_ok=True)
    logs = dict(zip(decks, simulate(jobs)))

    loop = table(work / "loop" / "loop.txt", 3, "loop deck")
    swing = table(work / "swing" / "swing.txt", 2, "swing deck")
    noise = table(work / "noise" / "noise.txt", 2, "noise deck")
    levels = printed(logs["swing"], ("follower_error", "ibias_level"), "swing deck")
    output = printed(logs["output"], ("zout_dc", "zout_hf"), "output deck")
    return Characterisation(
        frequency=loop[:, 0], loop=loop[:, 1] + 1j * loop[:, 2],
        follower_error=levels["follower_error"], ibias_level=levels["ibias_level"],
        sweep=swing[:, :2], zout_dc=output["zout_dc"], zout_hf=output["zout_hf"],
        noise_frequency=noise[:, 0], noise_density=noise[:, 1])


# ---- loop gain -------------------------------------------------------------
@dataclass(frozen=True)
class Load:
    resistance: float
    capacitance: float


@dataclass(frozen=True)
class Output:
    """Output resistance at DC and above the dominant pole (ohm)."""
    dc: float
    high: float


@dataclass(frozen=True)
class Poles:
    gain: float
    pole1: float
    pole2: float
    zero: float


def divider(frequency, pole1, output, load):
    """Share of the internal source that reaches the loaded OUT."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    impedance = output.high + (output.dc - output.high) / (1 + s / (2 * np.pi * pole1))
    return 1 / (1 + impedance * (1 / load.resistance + s * load.capacitance))


def loop_gain(frequency, poles, output, load):
    """Follower loop gain of the model as Tian's probe reads it, load included."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    shape = (1 + s / (2 * np.pi * poles.zero)) / ((1 + s / (2 * np.pi * poles.pole1))
                                                  * (1 + s / (2 * np.pi * poles.pole2)))
    return poles.gain * shape * divider(frequency, poles.pole1, output, load)


def loop_phase(frequency, poles, output, load):
    """Phase of loop_gain in degrees, continuous from 0 at DC."""
    frequency = np.asarray(frequency, dtype=float)
    radians = (np.arctan(frequency / poles.zero) - np.arctan(frequency / poles.pole1)
               - np.arctan(frequency / poles.pole2)
               + np.angle(divider(frequency, poles.pole1, output, load)))
    return np.degrees(radians)


def dc_gain(dc_gain_db, output, load):
    """Internal gain that gives the bench's DC gain through the output divider."""
    return 10 ** (dc_gain_db / 20) * (load.resistance + output.dc) / load.resistance


def fit_poles(dc_gain_db, ugb, phase_margin, zero, output, load):
    """Poles that give exactly the UGB (Hz) and margin (deg) with a given zero (Hz)."""
    gain = dc_gain(dc_gain_db, output, load)

    def residuals(logs):
        poles = Poles(gain, *np.exp(logs), zero)
        magnitude = abs(loop_gain(ugb, poles, output, load))
        margin = 180 + loop_phase(ugb, poles, output, load) - loop_phase(1.0, poles, output, load)
        return [math.log(magnitude), math.radians(margin - phase_margin)]

    lag = math.radians(90 - phase_margin)
    start = np.log([ugb / 10 ** (dc_gain_db / 20), ugb / math.tan(max(lag, 0.05))])
    result = optimize.root(residuals, start, method="hybr")
    pole1, pole2 = np.exp(result.x)
    if (not result.success or max(abs(value) for value in residuals(result.x)) > 1e-9
            or not pole1 < pole2):
        raise BehaviourError(f"no poles give a UGB of {ugb / 1e6:.4g} MHz and a margin of "
                             f"{phase_margin:.4g} deg with a zero at {zero / 1e6:.4g} MHz")
    return Poles(gain, float(pole1), float(pole2), float(zero))


def fit_zero(frequency, loop, dc_gain_db, ugb, phase_margin, output, load):
    """Poles and zero that meet the figures and best follow a measured loop gain.

    The figures fix the gain and two of the three frequencies, so the zero is
    chosen by least squares on log T between UGB/10 and 2 UGB, with both poles
    solved again at every trial zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= FIT_BAND[0] * ugb) & (frequency <= FIT_BAND[1] * ugb)
    if band.sum() < 5:
        raise BehaviourError(f"the loop gain has {band.sum()} points between "
                             f"{FIT_BAND[0]:g} and {FIT_BAND[1]:g} times the UGB")
    measured = np.asarray(loop)[band]

    def error(log_zero):
        try:
            poles = fit_poles(dc_gain_db, ugb, phase_margin, math.exp(log_zero), output, load)
        except BehaviourError:
            return math.inf
        return float(np.sum(np.abs(np.log(loop_gain(frequency[band], poles, output, load)
                                          / measured)) ** 2))

    # coarse grid first, then a bounded search around its best point
    grid = np.linspace(math.log(ZERO_RANGE[0] * ugb), math.log(ZERO_RANGE[1] * ugb), ZERO_STEPS)
    errors = [error(value) for value in grid]
    best = int(np.argmin(errors))
    if not math.isfinite(errors[best]):
        raise BehaviourError(f"no zero between {ZERO_RANGE[0]:g} and {ZERO_RANGE[1]:g} "
                             "times the UGB meets the UGB and phase margin")
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    result = optimize.minimize_scalar(error, bounds=(low, high), method="bounded",
                                      options={"xatol": 1e-6})
    log_zero = result.x if result.fun <= errors[best] else grid[best]
    return fit_poles(dc_gain_db, ugb, phase_margin, math.exp(log_zero), output, load)


def loop_figures(frequency, loop):
    """DC gain (dB), UGB (Hz) and margin (deg) of a loop gain as the ac bench reads them."""
    frequency = np.asarray(frequency, dtype=float)
    decibels = 20 * np.log10(np.abs(loop))
    degrees = np.degrees(np.unwrap(np.angle(loop)))
    falling = np.flatnonzero((decibels[:-1] >= 0) & (decibels[1:] < 0))
    if len(falling) == 0:
        raise BehaviourError("the loop gain never falls through 0 dB")
    index = falling[0]
    weight = decibels[index] / (decibels[index] - decibels[index + 1])
    ugb = frequency[index] + weight * (frequency[index + 1] - frequency[index])
    phase = degrees[index] + weight * (degrees[index + 1] - degrees[index])
    low = float(np.interp(1.0, frequency, decibels))
    margin = 180 + phase - float(np.interp(1.0, frequency, degrees))
    return {"dc_gain": low, "ugb": float(ugb), "phase_margin": float(margin)}


# ---- noise, swing and output -----------------------------------------------
def flicker_corner(frequency, density, highest=NOISE_FREQUENCY):
    """Corner (Hz) of S = white (1 + corner / f) fitted to a density up to highest."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = (frequency > 0) & (frequency <= highest * (1 + 1e-9)) & (power > 0)
    if keep.sum() < 3:
        raise BehaviourError(f"the noise spectrum has {keep.sum()} points up to "
                             f"{highest:g} Hz, three are needed")
    frequency, power = frequency[keep], power[keep]

    def residuals(logs):
        white, flicker = np.exp(logs)
        return np.log(white + flicker / frequency) - np.log(power)

    start = np.log([power[-1], power[0] * frequency[0]])
    result = optimize.least_squares(residuals, start)
    if not result.success:
        raise BehaviourError(f"the flicker fit did not converge ({result.message})")
    white, flicker = np.exp(result.x)
    return float(flicker / white)


def swing(sweep):
    """Lowest and highest OUT (V) of the open-loop sweep; both ends must be settled."""
    sweep = np.asarray(sweep, dtype=float)
    order = np.argsort(sweep[:, 0])
    out = sweep[order, 1]
    if len(out) < 12:
        raise BehaviourError(f"the swing sweep has {len(out)} points")
    for name, ends in (("low", out[:6]), ("high", out[-6:])):
        if np.ptp(ends) > SETTLED:
            raise BehaviourError(f"OUT moves {np.ptp(ends) * 1e3:.3g} mV over the last five "
                                 f"steps of the sweep at its {name} end, so it is not clamped")
    return float(out.min()), float(out.max())


# ---- model parameters ------------------------------------------------------
def parameters(figures, bench, measured):
    """Every parameter of the Verilog-A model, in SI units."""
    output = Output(dc=measured.zout_dc, high=measured.zout_hf)
    if not 0 < output.high < output.dc:
        raise BehaviourError(f"the output resistance is {output.dc:.4g} ohm at DC and "
                             f"{output.high:.4g} ohm at UGB/10; the model needs 0 < high < DC")
    load = Load(bench.load_resistance, bench.load_capacitance)

    rerun = loop_figures(measured.frequency, measured.loop)
    for name, limit in RERUN_TOLERANCES.items():
        difference = rerun[name] - figures[name]
        if name == "ugb":
            difference /= figures[name]
        if abs(difference) > limit:
            raise BehaviourError(f"the extracted netlist reruns with {name} {rerun[name]:.6g} "
                                 f"where values.csv has {figures[name]:.6g}")

    poles = fit_zero(measured.frequency, measured.loop, figures["dc_gain"], figures["ugb"],
                     figures["phase_margin"], output, load)

    corner = flicker_corner(measured.noise_frequency, measured.noise_density)
    white = figures["noise_1mhz"] ** 2 / (1 + corner / NOISE_FREQUENCY)

    out_low, out_high = swing(measured.sweep)
    rest = bench.vcm
    if not out_low < rest < out_high:
        raise BehaviourError(f"the swing {out_low:.4g} to {out_high:.4g} V does not include VCM")
    reach = 2 * (load.resistance + output.dc) / load.resistance

    # The follower reads the offset times A/(1 + A). values.csv gives its size
    # and the follower deck its sign.
    loaded = 10 ** (figures["dc_gain"] / 20)
    offset = math.copysign(figures["dc_error"] * (1 + loaded) / loaded, measured.follower_error)

    quiescent = figures["supply_current"] - bench.bias
    if quiescent <= 0 or not measured.ibias_level < bench.vdd:
        raise BehaviourError(f"supply current {figures['supply_current'] * 1e6:.4g} uA and "
                             f"IBIAS at {measured.ibias_level:.4g} V leave no bias path")

    return {
        "offset": offset, "white": white, "flicker": corner,
        "gain": poles.gain, "pole1": poles.pole1, "pole2": poles.pole2, "zero": poles.zero,
        "rout_dc": output.dc, "rout_hf": output.high, "rest": rest,
        "out_high": out_high, "out_low": out_low,
        "source_high": rest + reach * (out_high - rest),
        "source_low": rest - reach * (rest - out_low),
        "quiescent": quiescent,
        "rbias": (bench.vdd - measured.ibias_level) / bench.bias,
    }


def setting(value):
    """A parameter value and its semicolon, padded to the comment column."""
    if not math.isfinite(value):
        raise BehaviourError(f"model parameter {value} is not finite")
    return f"{value:.6g};".ljust(15)


def render(values, figures, bench, command, source, template=TEMPLATE):
    loader = jinja2.FileSystemLoader(str(Path(template).parent))
    environment = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, autoescape=False)
    environment.filters["setting"] = setting
    try:
        return environment.get_template(Path(template).name).render(
            command=command, source=source, corner=CORNER, figures=figures,
            load_resistance=bench.load_resistance, load_capacitance=bench.load_capacitance,
            **values)
    except jinja2.TemplateError as error:
        raise BehaviourError(f"template {template}: {error}") from None


def write(run=RUN, out=MODEL, work=None, command=None):
    """Fit the model to a signoff run and write the Verilog-A file; returns the parameters."""
    run = Path(run)
    values_path = run / "spec" / "values.csv"
    if not values_path.is_file():
        raise BehaviourError(f"cannot read the measured figures: missing values file {values_path}")
    bench = bench_conditions(run)
    figures = read_figures(values_path, current=bench.bias)
    header, _, _ = split_run(run)
    work = Path(work) if work else ROOT / "build" / "va" / "fit"
    measured = characterise(header, extracted_cell(run), bench, figures["ugb"], work)
    values = parameters(figures, bench, measured)
    command = command or f"python3 -m domgm.behaviour write --run {run}"
    text = render(values, figures, bench, command, f"{run}/spec/values.csv at {CORNER}")
    files.write_atomically(out, text)
    return values


# ---- compile ---------------------------------------------------------------
def compile_model(source=MODEL, target=OSDI):
    source, target = Path(source), Path(target)
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise BehaviourError("openvaf is not on PATH")
    if not source.is_file():
        raise BehaviourError(f"missing {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f".{target.name}.part")
    partial.unlink(missing_ok=True)
    try:
        result = subprocess.run([openvaf, str(source), "-o", str(partial)],
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BehaviourError(f"openvaf timed out on {source}") from None
    if result.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        text = ANSI.sub("", result.stderr + result.stdout)
        errors = [line.strip() for line in text.splitlines() if line.lstrip().startswith("error")]
        reason = " | ".join(errors[:2]) or f"exit {result.returncode}"
        raise BehaviourError(f"openvaf failed on {source}: {reason}")
    os.replace(partial, target)
    return target


# ---- comparison ------------------------------------------------------------
@dataclass(frozen=True)
class Comparison:
    figure: str
    model: float
    extracted: float
    difference: float
    limit: float
    unit: str
    relative: bool

    @property
    def passed(self):
        return abs(self.difference) <= self.limit


def compare(model, extracted, tolerances=TOLERANCES):
    """One row per figure, and the figures outside their tolerance."""
    rows = []
    for figure, (_, unit, limit, relative) in tolerances.items():
        for side, values in (("model", model), ("extracted netlist", extracted)):
            if figure not in values:
                raise BehaviourError(f"no {figure} from the {side}")
        difference = model[figure] - extracted[figure]
        if relative:
            if extracted[figure] <= 0:
                raise BehaviourError(f"{figure} of the extracted netlist is {extracted[figure]}")
            difference /= extracted[figure]
        rows.append(Comparison(figure, model[figure], extracted[figure], difference,
                               limit, unit, relative))
    return rows, [row.figure for row in rows if not row.passed]


def bench_body(benches, bench):
    path = Path(benches) / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise BehaviourError(f"cannot read the bench {path} ({error.strerror})") from None
    return text.splitlines()[1:]


def bench_figures(header, cells, benches, work, tolerances=TOLERANCES):
    """Printed figures of each bench that tolerances names, for each cell by label."""
    wanted = {}
    for figure, (bench, *_) in tolerances.items():
        wanted.setdefault(bench, []).append(figure)
    jobs, keys = [], []
    for label, cell in cells.items():
        for bench in wanted:
            jobs.append((Path(work) / f"{label}_{bench}",
                         deck(header, cell, bench_body(benches, bench)),
                         cell.spiceinit, f"{bench} bench on the {label}"))
            keys.append((label, bench))
    results = {label: {} for label in cells}
    for (label, bench), log in zip(keys, simulate(jobs)):
        results[label].update(printed(log, wanted[bench], f"{bench} bench on the {label}"))
    return results


def check(run=RUN, osdi=OSDI, benches=BENCHES, work=None):
    header, _, _ = split_run(run)
    work = Path(work) if work else ROOT / "build" / "va" / "check"
    cells = {"model": model_cell(osdi), "extracted": extracted_cell(run)}
    results = bench_figures(header, cells, benches, work)
    return compare(results["model"], results["extracted"])


def report(rows):
    lines = [f"{'figure':<12}{'model':>10}{'extracted':>11}{'difference':>13}{'limit':>7}"]
    for row in rows:
        if row.relative:
            difference, limit = f"{row.difference * 100:+.4f} %", f"{row.limit * 100:g} %"
        else:
            difference, limit = f"{row.difference:+.4f}", f"{row.limit:g}"
        lines.append(f"{row.figure:<12}{row.model:>10.4f}{row.extracted:>11.4f}"
                     f"{difference:>13}{limit:>7}  {row.unit}")
    return "\n".join(lines)


# ---- command ---------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m domgm.behaviour",
                                     description="Fit, compile and check the Verilog-A model "
                                                 f"of {CELL}.")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("write", help="fit the model to a signoff run and write it")
    fit.add_argument("--run", default=str(RUN), help=f"signoff folder of {CELL}")
    fit.add_argument("--out", default=str(MODEL))
    fit.add_argument("--work", default=None, help="folder for the ngspice runs")

    build_model = commands.add_parser("compile", help="compile the model with OpenVAF")
    build_model.add_argument("source", nargs="?", default=str(MODEL))
    build_model.add_argument("target", nargs="?", default=str(OSDI))

    hold = commands.add_parser("check", help="hold the model to the extracted netlist at tt")
    hold.add_argument("--run", default=str(RUN), help=f"signoff folder of {CELL}")
    hold.add_argument("--osdi", default=str(OSDI))
    hold.add_argument("--benches", default=str(BENCHES))
    hold.add_argument("--work", default=None, help="folder for the ngspice runs")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            command = f"python3 -m domgm.behaviour write --run {arguments.run}"
            values = write(arguments.run, arguments.out, arguments.work, command)
            for name, value in values.items():
                print(f"{name:<12}{value:.6g}")
            print(f"wrote {arguments.out}")
        elif arguments.command == "compile":
            print(f"wrote {compile_model(arguments.source, arguments.target)}")
        else:
            rows, failed = check(arguments.run, arguments.osdi, arguments.benches, arguments.work)
            print(f"{CELL} model {arguments.osdi} against the extracted netlist of "
                  f"{arguments.run} at {CORNER}")
            print(report(rows))
            if failed:
                print(f"va check failed: {', '.join(failed)} outside tolerance", file=sys.stderr)
                return 1
            print("within tolerance on every figure")
    except BehaviourError as error:
        print(f"va {arguments.command} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
