# ----------------------------------------------------------------------------
# passives.py  rppd and cap_cmim values measured by ngspice
# ----------------------------------------------------------------------------
import argparse
import hashlib
import json
import math
import numbers
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import domgm
from domgm import files, spice
from domgm.gmid.build import cache_root, kit_root

RUN_TIMEOUT = 120
PROCESSES = 3
TOLERANCE = 0.002

# ngspice reads every file that a corner library includes, in any section
RESISTOR_LIBRARY = "libs.tech/ngspice/models/cornerRES.lib"
CAPACITOR_LIBRARY = "libs.tech/ngspice/models/cornerCAP.lib"
OSDI = "libs.tech/ngspice/osdi/r3_cmc.osdi"
MODEL_FILES = (
    RESISTOR_LIBRARY,
    "libs.tech/ngspice/models/resistors_mod.lib",
    "libs.tech/ngspice/models/resistors_mod_mismatch.lib",
    "libs.tech/ngspice/models/resistors_stat.lib",
    CAPACITOR_LIBRARY,
    "libs.tech/ngspice/models/capacitors_mod.lib",
    "libs.tech/ngspice/models/capacitors_mod_mismatch.lib",
    "libs.tech/ngspice/models/capacitors_stat.lib",
    OSDI,
)

SECTIONS = ("typ", "bcs", "wcs")
TEMPERATURES = (-40, 27, 85)



class PassiveError(RuntimeError):
    pass


# ---- measurement definition ------------------------------------------------
# rppd is read at 1 Hz with both ends held at 0.4 V above the grounded bulk,
# the bias of CC_A and CC_B, so the depletion term of r3_cmc is taken at the
# working point and no DC current heats the body.
RPPD_INSTANCE = """Vp{index} p{index} 0 dc 0.4 ac 1
Vm{index} m{index} 0 dc 0.4
X{index} p{index} m{index} 0 rppd w={w}u l={l}u m=1 b=0"""

# cap_cmim is read at 1 MHz, where the 55 mohm series resistor gives omega R C
# below 4e-6 up to 75 um sides. C is taken from the imaginary part of the
# impedance, which that resistor does not enter at all.
CMIM_INSTANCE = """Vp{index} p{index} 0 dc 0 ac 1
Vm{index} m{index} 0 dc 0
X{index} p{index} m{index} cap_cmim w={w}u l={l}u m=1"""

DECK = """* {device} {section} {temperature} C
.lib {library} {library_section}
.temp {temperature}
{instances}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 1 {frequency} {frequency}
wrdata values.txt {vectors}
.endc
.end
"""

# Only the resistor model is loaded, so the run needs no other kit file.
SPICEINIT = """osdi '{osdi}'
set num_threads=1
"""


@dataclass(frozen=True)
class Device:
    name:      str
    library:   str
    prefix:    str
    instance:  str
    frequency: float
    width:     tuple
    length:    tuple
    fit:       tuple
    check:     tuple
    terms:     tuple

    def definition(self):
        return {"library": self.library, "prefix": self.prefix, "instance": self.instance,
                "frequency": self.frequency, "width": list(self.width),
                "length": list(self.length), "fit": [list(point) for point in self.fit],
                "check": [list(point) for point in self.check], "terms": list(self.terms)}


RPPD = Device(
    name="rppd", library=RESISTOR_LIBRARY, prefix="res_", instance=RPPD_INSTANCE,
    frequency=1.0, width=(0.5, 10.0), length=(0.5, 50.0),
    fit=tuple((w, l) for w in (0.5, 1.0, 2.0, 5.0, 10.0) for l in (0.5, 5.0, 50.0)),
    check=((3.0, 17.0),),
    terms=("sheet_ohm", "width_offset_um", "head_ohm_um"),
)
CMIM = Device(
    name="cap_cmim", library=CAPACITOR_LIBRARY, prefix="cap_", instance=CMIM_INSTANCE,
    frequency=1e6, width=(7.0, 75.0), length=(7.0, 75.0),
    fit=((7.0, 7.0), (7.0, 75.0), (75.0, 7.0), (25.0, 25.0), (40.0, 70.0), (75.0, 75.0)),
    check=((33.0, 61.0),),
    terms=("area_f_um2", "edge_f_um"),
)
DEVICES = {device.name: device for device in (RPPD, CMIM)}


def definition():
    return {
        "devices": {name: device.definition() for name, device in DEVICES.items()},
        "sections": list(SECTIONS),
        "temperatures": list(TEMPERATURES),
        "deck": DECK,
        "spiceinit": SPICEINIT,
        "tolerance": TOLERANCE,
    }


# ---- cache key -------------------------------------------------------------
def model_digests(kit=None):
    try:
        return files.digests(kit_root(kit), MODEL_FILES)
    except FileNotFoundError as error:
        raise PassiveError(str(error)) from None


def passive_key(kit=None):
    record = {
        "domgm": domgm.__version__,
        "code": hashlib.sha256(Path(__file__).read_bytes()).hexdigest(),
        "models": model_digests(kit),
        "definition": definition(),
    }
    text = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def cache_file(key, cache=None):
    return cache_root(cache) / "passives" / f"{key}.json"


# ---- value forms -----------------------------------------------------------
# The rppd subcircuit widens w by 6 nm and r3_cmc adds its own xw of 6 nm, so
# the fitted width offset comes out near 12 nm. Each head is rzspec / w with
# its own temperature coefficient, so it is fitted apart from the sheet.
def resistor_value(terms, w_um, l_um):
    """Body over the effective width plus one head resistance at each end."""
    return (terms["sheet_ohm"] * l_um / (w_um + terms["width_offset_um"])
            + 2 * terms["head_ohm_um"] / w_um)


def capacitor_value(terms, w_um, l_um):
    return terms["area_f_um2"] * w_um * l_um + terms["edge_f_um"] * 2 * (w_um + l_um)


VALUE = {"rppd": resistor_value, "cap_cmim": capacitor_value}


# ---- one run ---------------------------------------------------------------
def deck(device, geometries, section, temperature, kit=None):
    instances = "\n".join(device.instance.format(index=index, w=f"{w:g}", l=f"{l:g}")
                          for index, (w, l) in enumerate(geometries, start=1))
    vectors = " ".join(f"i(vm{index})" for index in range(1, len(geometries) + 1))
    return DECK.format(device=device.name, section=section, temperature=temperature,
                       library=kit_root(kit) / device.library,
                       library_section=device.prefix + section, instances=instances,
                       frequency=f"{device.frequency:g}", vectors=vectors)


def parse_values(text, count, frequency, label):
    """Complex currents of Vm1..Vm<count> from one wrdata file."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise PassiveError(f"{label}: empty ngspice output")
    header = lines[0].split()
    expected = ["frequency"] + [f"i(vm{index})" for index in range(1, count + 1)
                                for _ in ("real", "imaginary")]
    if header != expected:
        raise PassiveError(f"{label}: ngspice output header {' '.join(header[:4])} ... "
                           f"differs from the deck")
    if len(lines) != 2:
        raise PassiveError(f"{label}: {len(lines) - 1} value lines in ngspice output, expected 1")
    try:
        row = [float(value) for value in lines[1].split()]
    except ValueError:
        raise PassiveError(f"{label}: unparsed ngspice value line {lines[1][:60]!r}") from None
    if len(row) != len(expected):
        raise PassiveError(f"{label}: {len(row)} values in ngspice output, "
                           f"expected {len(expected)}")
    if not all(math.isfinite(value) for value in row):
        raise PassiveError(f"{label}: non-finite value in ngspice output")
    if not math.isclose(row[0], frequency, rel_tol=1e-9):
        raise PassiveError(f"{label}: ngspice ran at {row[0]:g} Hz, expected {frequency:g} Hz")
    values = np.array(row[1::2]) + 1j * np.array(row[2::2])
    if np.any(values == 0):
        raise PassiveError(f"{label}: zero current in ngspice output")
    return values


def convert(device, currents, label):
    """Resistance in ohm or capacitance in F from the currents of 1 V sources."""
    impedance = 1 / currents
    if device is RPPD:
        values = impedance.real
    else:
        values = -1 / (2 * math.pi * device.frequency * impedance.imag)
    if np.any(values <= 0):
        raise PassiveError(f"{label}: non-positive {device.name} value in ngspice output")
    return values


def run_label(device, section, temperature):
    return f"{device.name} {device.prefix}{section} {temperature} C"


def measure(device, geometries, section, temperature, kit=None, folder=None):
    """Direct ngspice values of a device at (w, l) geometries in um."""
    label = run_label(device, section, temperature)
    root = kit_root(kit)
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="domgm_passives_") if own else folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        spice.run(folder, "deck", deck(device, geometries, section, temperature, kit),
                  SPICEINIT.format(osdi=root / OSDI), f"{label}: ngspice", RUN_TIMEOUT)
    except spice.SpiceError as error:
        raise PassiveError(str(error)) from None
    output = folder / "values.txt"
    if not output.is_file():
        raise PassiveError(f"{label}: ngspice wrote no values.txt, see {folder}/deck.log")
    try:
        currents = parse_values(output.read_text(), len(geometries), device.frequency, label)
    except PassiveError as error:
        raise PassiveError(f"{error}, see {folder}") from None
    values = convert(device, currents, label)
    if own:
        shutil.rmtree(folder)
    return values


# ---- fits ------------------------------------------------------------------
def _resistor_solve(offset, width, length, value):
    columns = np.column_stack([length / (width + offset), 2 / width]) / value[:, None]
    coefficients = np.linalg.lstsq(columns, np.ones_like(value), rcond=None)[0]
    return coefficients, columns @ coefficients - 1


def fit_resistor(geometries, values):
    """Sheet, width offset and head terms, least squares in relative error."""
    width, length = (np.array(axis, dtype=float) for axis in zip(*geometries))
    value = np.asarray(values, dtype=float)

    def cost(offset):
        return float(np.sum(_resistor_solve(offset, width, length, value)[1] ** 2))

    # width offset by golden section, the other two terms are linear
    low, high = -0.25, 0.25
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    for _ in range(100):
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = cost(right)
    offset = (low + high) / 2
    (sheet, head), _ = _resistor_solve(offset, width, length, value)
    return {"sheet_ohm": float(sheet), "width_offset_um": float(offset), "head_ohm_um": float(head)}


def fit_capacitor(geometries, values):
    """Area and edge terms, least squares in relative error."""
    width, length = (np.array(axis, dtype=float) for axis in zip(*geometries))
    value = np.asarray(values, dtype=float)
    columns = np.column_stack([width * length, 2 * (width + length)]) / value[:, None]
    area, edge = np.linalg.lstsq(columns, np.ones_like(value), rcond=None)[0]
    return {"area_f_um2": float(area), "edge_f_um": float(edge)}


FIT = {"rppd": fit_resistor, "cap_cmim": fit_capacitor}


def worst_error(device, terms, geometries, values):
    model = np.array([VALUE[device.name](terms, w, l) for w, l in geometries])
    return float(np.max(np.abs(model / np.asarray(values) - 1)))


def fit_run(device, section, temperature, kit, workroot):
    """Measure, fit and hold the fit to the unfitted check geometries."""
    label = run_label(device, section, temperature)
    folder = Path(workroot) / f"{device.name}_{section}_{temperature}C"
    values = measure(device, device.fit + device.check, section, temperature, kit, folder)
    fitted, checked = values[:len(device.fit)], values[len(device.fit):]
    terms = FIT[device.name](device.fit, fitted)
    if not all(math.isfinite(value) for value in terms.values()):
        raise PassiveError(f"{label}: fit gave a non-finite term")
    fit_error = worst_error(device, terms, device.fit, fitted)
    check_error = worst_error(device, terms, device.check, checked)
    for name, error in (("fitted points", fit_error), ("check point", check_error)):
        if error > TOLERANCE:
            raise PassiveError(f"{label}: fit misses the {name} by {100 * error:.3f} % "
                               f"(limit {100 * TOLERANCE:g} %)")
    return dict(terms, fit_error=fit_error, check_error=check_error)


# ---- measurement -----------------------------------------------------------
def measure_all(key, kit=None, jobs=PROCESSES):
    started = time.perf_counter()
    runs = [(device, section, temperature) for device in DEVICES.values()
            for section in SECTIONS for temperature in TEMPERATURES]
    processes = max(1, min(jobs or PROCESSES, len(runs)))
    workroot = Path(tempfile.mkdtemp(prefix="domgm_passives_"))
    with ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [pool.submit(fit_run, *run, kit, workroot) for run in runs]
        results = []
        for future in futures:
            error = future.exception()
            if error is not None:
                pool.shutdown(wait=True, cancel_futures=True)
                if isinstance(error, PassiveError):
                    raise error
                raise PassiveError(f"passive measurement failed: {error}") from error
            results.append(future.result())
    if passive_key(kit) != key:
        raise PassiveError("a model file changed during the measurement")
    shutil.rmtree(workroot, ignore_errors=True)

    record = {
        "key": key,
        "command": "python3 -m domgm.passives",
        "domgm": domgm.__version__,
        "kit": str(kit_root(kit)),
        "models": model_digests(kit),
        "definition": definition(),
        "processes": processes,
        "measure_s": time.perf_counter() - started,
        "devices": {name: {section: {} for section in SECTIONS} for name in DEVICES},
    }
    for (device, section, temperature), terms in zip(runs, results):
        record["devices"][device.name][section][str(temperature)] = terms
    return record




# ---- requests --------------------------------------------------------------
def check_section(section):
    if not isinstance(section, str) or section not in SECTIONS:
        raise PassiveError(f"section {section!r} is not measured; use one of {', '.join(SECTIONS)}")
    return section


def check_temperature(temperature):
    allowed = ", ".join(f"{value:g}" for value in TEMPERATURES)
    if (isinstance(temperature, numbers.Real) and not isinstance(temperature, bool)
            and temperature in TEMPERATURES):
        return int(temperature)
    raise PassiveError(f"temperature {temperature!r} C is not measured; use one of {allowed} C")


def check_bends(bends):
    if isinstance(bends, numbers.Real) and not isinstance(bends, bool) and bends == 0:
        return
    raise PassiveError(f"rppd with bends={bends!r} is not measured; only b = 0 is fitted")


def check_side(device, name, value, bounds):
    if (not isinstance(value, numbers.Real) or isinstance(value, bool)
            or not math.isfinite(value) or not bounds[0] <= value <= bounds[1]):
        raise PassiveError(f"{device.name} {name} {value!r} um is outside the measured range "
                           f"{bounds[0]:g} to {bounds[1]:g} um")
    return float(value)


class Passives:
    """Fitted rppd and cap_cmim terms at every section and temperature."""

    def __init__(self, record, path=None, measured=False):
        self.path = path
        self.measured = measured
        where = path or "passive record"
        try:
            self.key = record["key"]
            self.seconds = float(record["measure_s"])
            self.processes = int(record["processes"])
            self.fits = {}
            for name, device in DEVICES.items():
                for section in SECTIONS:
                    for temperature in TEMPERATURES:
                        entry = record["devices"][name][section][str(temperature)]
                        terms = {term: float(entry[term]) for term in device.terms}
                        if not all(math.isfinite(value) for value in terms.values()):
                            raise ValueError
                        self.fits[name, section, temperature] = terms
        except (KeyError, TypeError, ValueError):
            raise PassiveError(f"unreadable {where}; remove it to measure again") from None

    def terms(self, device, section, temperature):
        if device not in DEVICES:
            raise PassiveError(f"device {device!r} is not measured; use one of "
                               f"{', '.join(DEVICES)}")
        return dict(self.fits[device, check_section(section), check_temperature(temperature)])

    def resistance(self, w_um, l_um, section, temperature, bends=0):
        """rppd resistance in ohm at small signal, nodes 0.4 V above the bulk."""
        check_bends(bends)
        w_um = check_side(RPPD, "w", w_um, RPPD.width)
        l_um = check_side(RPPD, "l", l_um, RPPD.length)
        return resistor_value(self.terms("rppd", section, temperature), w_um, l_um)

    def capacitance(self, w_um, l_um, section, temperature):
        """cap_cmim capacitance in F."""
        w_um = check_side(CMIM, "w", w_um, CMIM.width)
        l_um = check_side(CMIM, "l", l_um, CMIM.length)
        return capacitor_value(self.terms("cap_cmim", section, temperature), w_um, l_um)


def load(kit=None, cache=None, jobs=PROCESSES):
    """Passive values of the kit, from the cache or measured anew."""
    key = passive_key(kit)
    path = cache_file(key, cache)
    if path.is_file():
        try:
            record = json.loads(path.read_text())
        except (OSError, ValueError):
            raise PassiveError(f"unreadable {path}; remove it to measure again") from None
        if not isinstance(record, dict) or record.get("key") != key:
            raise PassiveError(f"unreadable {path}; remove it to measure again")
        return Passives(record, path, measured=False)

    record = measure_all(key, kit, jobs)
    files.write_atomically(path, json.dumps(record, indent=1) + "\n")
    return Passives(record, path, measured=True)


# ---- command ---------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m domgm.passives",
                                     description="rppd and cap_cmim values at every section "
                                                 "and temperature")
    parser.add_argument("--rz", nargs=2, type=float, default=(2.0, 6.0), metavar=("W", "L"),
                        help="rppd width and length in um")
    parser.add_argument("--cc", nargs=2, type=float, default=(48.0, 48.0), metavar=("W", "L"),
                        help="cap_cmim width and length in um")
    parser.add_argument("--kit", help="kit folder, default $PDK_ROOT/ihp-sg13g2")
    parser.add_argument("--cache", help="cache folder, default ${XDG_CACHE_HOME:-~/.cache}/domgm")
    arguments = parser.parse_args(argv)
    try:
        passives = load(arguments.kit, arguments.cache)
        rows = [(section, temperature,
                 passives.resistance(*arguments.rz, section, temperature),
                 passives.capacitance(*arguments.cc, section, temperature))
                for section in SECTIONS for temperature in TEMPERATURES]
    except PassiveError as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    state = "measured" if passives.measured else "reused"
    print(f"{state} {passives.path}")
    print(f"{'section':<8}{'T (C)':>7}{'Rz (ohm)':>11}{'Cc (pF)':>10}")
    for section, temperature, resistance, capacitance in rows:
        print(f"{section:<8}{temperature:>7}{resistance:>11.2f}{capacitance * 1e12:>10.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
