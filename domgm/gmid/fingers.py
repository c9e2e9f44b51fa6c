# ----------------------------------------------------------------------------
# fingers.py  capacitances per width at a device's own finger count
# ----------------------------------------------------------------------------
import hashlib
import json
import math
import numbers
import os
import shutil
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

import domgm
from domgm import files, spice
from domgm.gmid import build

SWEEP_TIMEOUT = 120
DEFAULT_JOBS = 3
CACHE_FOLDER = "fingers"

# PSP op-vars read from every instance, in column order
OPVARS = ("cgg", "cgs", "cgd", "cdg", "cgsol", "cgdol", "cdd", "cjd", "css", "cjs", "ids", "gm",
          "fug")

# Overlap (source, drain) and junction (source, drain) parts of each table
# capacitance; cdg_w is corrected only where the table holds it.
PARTS = {
    "cgg_w": (1, 1, 0, 0),
    "cgs_w": (1, 0, 0, 0),
    "cgd_w": (0, 1, 0, 0),
    "cdd_w": (0, 1, 0, 1),
    "css_w": (1, 0, 1, 0),
    "cjd_w": (0, 0, 0, 1),
    "cjs_w": (0, 0, 1, 0),
    "cdg_w": (0, 1, 0, 0),
}
OPTIONAL = ("cdg_w",)
REQUIRED = tuple(name for name in PARTS if name not in OPTIONAL) + ("ft",)
CORRECTED = tuple(PARTS) + ("ft",)

RATIOS = ("source_even", "source_odd", "drain_even", "drain_odd")


class FingerError(RuntimeError):
    pass


# ---- measurement definition ------------------------------------------------
@dataclass(frozen=True)
class Measurement:
    devices:      tuple = build.FULL_GRID.devices
    corners:      tuple = build.FULL_GRID.corners
    temperatures: tuple = build.FULL_GRID.temperatures
    lengths:      tuple = build.FULL_GRID.lengths
    fingers:      tuple = (1, 2, 3, 4, 5, 6, 30, 31, 199, 200)
    reference:    int = build.FULL_GRID.fingers
    finger_width: float = build.FULL_GRID.finger_width
    junction:     tuple = build._steps(0.0, 1.8, 0.1)
    vgs:          tuple = (0.0, 0.3, 0.6, 0.9, 1.2)
    vds:          tuple = (0.2, 0.7, 1.2)
    opvars:       tuple = OPVARS

    def jobs(self):
        return [Job(device, corner, temperature, length) for device in self.devices
                for corner in self.corners for temperature in self.temperatures
                for length in self.lengths]

    def definition(self):
        return {name: list(value) if isinstance(value, tuple) else value
                for name, value in asdict(self).items()}


MEASUREMENT = Measurement()


@dataclass(frozen=True)
class Job:
    device:      str
    corner:      str
    temperature: float
    length:      float

    @property
    def name(self):
        return f"{self.device} {self.corner} {self.temperature:g} C L {self.length:g} um"

    @property
    def folder(self):
        return f"{self.device}_{self.corner}_{self.temperature:g}C_L{self.length:g}"


# ---- cache key -------------------------------------------------------------
def model_digests(kit=None):
    try:
        return build.model_digests(kit)
    except build.BuildError as error:
        raise FingerError(str(error)) from None


def correction_key(definition=MEASUREMENT, kit=None):
    record = {
        "domgm": domgm.__version__,
        "code": hashlib.sha256(Path(__file__).read_bytes()).hexdigest(),
        "models": model_digests(kit),
        "definition": definition.definition(),
        "deck": DECK,
        "spiceinit": build.SPICEINIT_TAIL,
    }
    text = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def cache_path(key, cache=None):
    return build.cache_root(cache) / CACHE_FOLDER / f"{key}.json"


# ---- deck ------------------------------------------------------------------
# Every finger count of one length shares the deck's nodes. ngspice silently
# stops updating saved op-vars beyond about 1000 save entries, so a deck holds
# one length only (about 120 entries).
DECK = """* finger sweep {name}
.lib {library} {corner}
.temp {temperature}
Vd d 0 0
Vg g 0 0
Vs s 0 0
Vb b 0 0
{instances}
.control
set wr_singlescale
set wr_vecnames
save v(b) v(g) v(d) {saves}
dc Vb {junction}
wrdata junction.txt v(b) v(g) v(d) {saves}
dc Vg {gate} Vd {drain}
wrdata gate.txt v(b) v(g) v(d) {saves}
.endc
.end
"""


def sweep_range(values, sign):
    step = values[1] - values[0]
    for low, high in zip(values, values[1:]):
        if not math.isclose(high - low, step, abs_tol=1e-9):
            raise FingerError(f"sweep values {list(values)} are not evenly spaced")
    return " ".join(build.volts(sign * value) for value in (values[0], values[-1], step))


def saved_names(job, definition):
    return [f"@n.x{index}.n{job.device}[{name}]"
            for index in range(len(definition.fingers)) for name in definition.opvars]


def deck(job, definition, kit=None):
    sign = build.polarity(job.device)
    instances = "\n".join(
        f"X{index} d g s b {job.device} w={definition.finger_width * count:g}u "
        f"l={job.length:g}u ng={count}"
        for index, count in enumerate(definition.fingers))
    library = build.kit_root(kit) / build.MODEL_FILES[0]
    return DECK.format(name=job.name, library=library, corner=job.corner,
                       temperature=job.temperature, instances=instances,
                       saves=" ".join(saved_names(job, definition)),
                       junction=sweep_range(definition.junction, -sign),
                       gate=sweep_range(definition.vgs, sign),
                       drain=sweep_range(definition.vds, sign))


# ---- one deck --------------------------------------------------------------
def parse_output(text, job, definition, sweep):
    """Op-vars of one wrdata file as an array (op-var, finger count, point)."""
    label = f"{job.name} {sweep}"
    lines = text.splitlines()
    if not lines:
        raise FingerError(f"{label}: empty output")
    header = lines[0].split()
    found = {column: index for index, column in enumerate(header)}
    wanted = ["v(b)", "v(g)", "v(d)"] + saved_names(job, definition)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FingerError(f"{label}: output lacks {missing[0]}"
                          + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    try:
        rows = np.array([[float(value) for value in line.split()]
                         for line in lines[1:] if line.strip()])
    except ValueError:
        raise FingerError(f"{label}: unparsed output line") from None
    sign = build.polarity(job.device)
    if sweep == "junction":
        bulk = -sign * np.array(definition.junction)
        gate = drain = np.zeros_like(bulk)
    else:
        gate = sign * np.tile(definition.vgs, len(definition.vds))
        drain = sign * np.repeat(definition.vds, len(definition.vgs))
        bulk = np.zeros_like(gate)
    if rows.ndim != 2 or rows.shape != (len(bulk), len(header)):
        raise FingerError(f"{label}: {rows.shape[0] if rows.ndim == 2 else 0} rows of "
                          f"{len(header)} columns, expected {len(bulk)}")
    if not np.all(np.isfinite(rows)):
        raise FingerError(f"{label}: non-finite value in output")
    for node, expected in (("v(b)", bulk), ("v(g)", gate), ("v(d)", drain)):
        if not np.allclose(rows[:, found[node]], expected, atol=1e-6):
            raise FingerError(f"{label}: sweep points differ from the definition")
    columns = [found[name] for name in wanted[3:]]
    values = rows[:, columns].T.reshape(len(definition.fingers), len(definition.opvars), -1)
    return values.transpose(1, 0, 2)


def run_job(job, definition, kit, workroot):
    """Both sweeps of one deck: (junction array, gate array, seconds)."""
    started = time.perf_counter()
    folder = Path(workroot) / job.folder
    root = build.kit_root(kit)
    try:
        spiceinit = build.kit_spiceinit(kit)
        spice.run(folder, "fingers", deck(job, definition, kit), spiceinit, job.name, SWEEP_TIMEOUT,
                  {"PDK_ROOT": str(root.parent), "PDK": root.name})
    except (build.BuildError, spice.SpiceError) as error:
        raise FingerError(str(error)) from None

    arrays = []
    for sweep in ("junction", "gate"):
        path = folder / f"{sweep}.txt"
        if not path.is_file():
            raise FingerError(f"{job.name} wrote no {path.name}, see {folder}/fingers.log")
        arrays.append(parse_output(path.read_text(), job, definition, sweep))
    shutil.rmtree(folder)
    return arrays[0], arrays[1], time.perf_counter() - started


# ---- analysis --------------------------------------------------------------
def quantities(value):
    """Table quantities from op-vars per width, as build.derive forms them."""
    return {
        "cgg_w": value["cgg"] + value["cgsol"] + value["cgdol"],
        "cgs_w": value["cgs"] + value["cgsol"],
        "cgd_w": value["cgd"] + value["cgdol"],
        "cdd_w": value["cdd"] + value["cgdol"] + value["cjd"],
        "css_w": value["css"] + value["cgsol"] + value["cjs"],
        "cjd_w": value["cjd"],
        "cjs_w": value["cjs"],
        "cdg_w": value["cdg"] + value["cgdol"],
        "ft":    value["fug"],
    }


def per_width(arrays, width):
    """Op-vars with the finger axis last, divided by W except fug."""
    return {name: np.moveaxis(array, 3, -1) / (1.0 if name == "fug" else width)
            for name, array in arrays.items()}


def fit(values, design):
    """Least-squares coefficients over the last (finger) axis."""
    return values @ np.linalg.pinv(design).T


def spread(values, axis, scale=1.0):
    """Largest range along one axis, over every other index."""
    return float(np.max(np.ptp(values, axis=axis)) / scale)


def analyse(device, junction, gate, definition):
    """Correction and findings of one device.

    junction: {op-var: (corner, temperature, length, finger, junction voltage)}
    gate:     {op-var: (corner, temperature, length, finger, VDS, VGS)}
    """
    counts = np.array(definition.fingers, dtype=float)
    even = counts % 2 == 0
    width = definition.finger_width * counts
    junction, gate = per_width(junction, width), per_width(gate, width)

    # overlap: per width a + b/ng, b the same for every bias
    overlap = np.stack([np.ones_like(counts), 1 / counts], axis=1)
    ends, end_spread = {}, {}
    for side, name in (("source", "cgsol"), ("drain", "cgdol")):
        sweeps = np.concatenate([fit(junction[name], overlap)[..., 1],
                                 fit(gate[name], overlap)[..., 1]], axis=-1)
        scale = float(np.mean(np.abs(sweeps)))
        ends[side] = np.mean(sweeps, axis=(0, 1, 3))
        end_spread[side] = {"corner": spread(sweeps, 0, scale),
                            "temperature": spread(sweeps, 1, scale),
                            "bias": spread(sweeps, 3, scale),
                            "length": spread(ends[side], 0, scale)}

    # junction: per width A (1 + R/ng), R by terminal and finger parity
    parity = np.stack([np.ones_like(counts), even / counts, ~even / counts], axis=1)
    ratios, gate_ratios = {}, {}
    for side, name in (("source", "cjs"), ("drain", "cjd")):
        for sweeps, store in ((junction, ratios), (gate, gate_ratios)):
            terms = fit(sweeps[name], parity)
            store[f"{side}_even"] = terms[..., 1] / terms[..., 0]
            store[f"{side}_odd"] = terms[..., 2] / terms[..., 0]
    drain_points = [int(np.flatnonzero(np.isclose(definition.junction, vds))[0])
                    for vds in definition.vds]
    gate_bias = 0.0
    for name in RATIOS:
        by_bias = gate_ratios[name].reshape(gate_ratios[name].shape[:3]
                                            + (len(definition.vds), len(definition.vgs)))
        at_junction = ratios[name][..., drain_points if name.startswith("drain") else [0]]
        gate_bias = max(gate_bias, float(np.max(np.abs(by_bias - at_junction[..., None]))))
    findings = {
        "overlap_end_F_per_um": {side: float(np.mean(value)) for side, value in ends.items()},
        "overlap_end_spread": end_spread,
        "junction_ratio_spread": {
            "corner": max(spread(value, 0) for value in ratios.values()),
            "length": max(spread(value, 2) for value in ratios.values()),
            "gate_bias": gate_bias,
        },
        "junction_ratio_range": {
            "temperature": max(spread(value, 1) for value in ratios.values()),
            "junction_voltage": max(spread(value, 3) for value in ratios.values()),
        },
    }

    # finger count leaves the intrinsic and DC parts alone
    reference = definition.fingers.index(definition.reference)
    change = 0.0
    for intrinsic, total in (("cgg", "cgg_w"), ("cgs", "cgs_w"), ("cgd", "cgd_w"),
                             ("cdg", "cdg_w"), ("cdd", "cdd_w"), ("css", "css_w")):
        for sweeps in (junction, gate):
            table = quantities(sweeps)[total]
            difference = sweeps[intrinsic] - sweeps[intrinsic][..., reference:reference + 1]
            change = max(change, float(np.max(np.abs(difference) / np.abs(table))))
    current = gate["ids"][..., reference:reference + 1]
    conducting = np.broadcast_to(current > 1e-9, gate["ids"].shape)
    dc = max(float(np.max(np.abs(gate[name] / gate[name][..., reference:reference + 1] - 1)
                          [conducting])) for name in ("ids", "gm"))
    findings["intrinsic_change"] = change
    findings["dc_change"] = dc
    record = {
        "overlap_end": {side: [float(value) for value in values] for side, values in ends.items()},
        "junction_ratio": {name: np.mean(value, axis=0).tolist() for name, value in ratios.items()},
    }
    return record, findings


def prediction_errors(correction, device, junction, gate, definition):
    """Largest relative error of the corrected reference against every finger count."""
    reference = definition.fingers.index(definition.reference)
    counts = np.array(definition.fingers, dtype=float)
    width = definition.finger_width * counts
    voltages = np.array(definition.junction)
    vds = np.repeat(definition.vds, len(definition.vgs))
    conducting = np.tile(np.array(definition.vgs) > 0, len(definition.vds))
    errors = dict.fromkeys(CORRECTED, 0.0)
    for sweep, source, drain, fug in ((junction, voltages, voltages, None),
                                      (gate, np.zeros_like(vds), vds, conducting)):
        measured = quantities(per_width(sweep, width))
        for corner in range(len(definition.corners)):
            for step, temperature in enumerate(definition.temperatures):
                for row in range(len(definition.lengths)):
                    values = {name: array[corner, step, row].reshape(-1, len(counts))
                              for name, array in measured.items()}
                    base = {name: array[:, reference] for name, array in values.items()}
                    for index, count in enumerate(definition.fingers):
                        new = correction.correct(base, device, row, count, temperature,
                                                 source, drain)
                        for name in CORRECTED:
                            error = np.abs(new[name] / values[name][:, index] - 1)
                            if name == "ft":
                                if fug is None:
                                    continue
                                error = error[fug]
                            errors[name] = max(errors[name], float(np.max(error)))
    return errors


# ---- correction ------------------------------------------------------------
class FingerCorrection:
    """Capacitances per width of a device of any number of 5 um fingers."""

    def __init__(self, record):
        self.record = record
        self.key = record["key"]
        self.reference = int(record["reference_fingers"])
        self.lengths = np.array(record["lengths"], dtype=float)
        self.temperatures = np.array(record["temperatures"], dtype=float)
        self.voltages = np.array(record["junction_voltages"], dtype=float)
        self.devices = {}
        shape = (len(self.temperatures), len(self.lengths), len(self.voltages))
        for device, values in record["devices"].items():
            ends = {side: np.array(values["overlap_end"][side], dtype=float)
                    for side in ("source", "drain")}
            ratios = {name: np.array(values["junction_ratio"][name], dtype=float)
                      for name in RATIOS}
            if (any(end.shape != self.lengths.shape for end in ends.values())
                    or any(ratio.shape != shape for ratio in ratios.values())):
                raise ValueError(f"{device}: correction arrays do not match the axes")
            self.devices[device] = (ends, ratios)

    @property
    def findings(self):
        return self.record["findings"]

    def length_index(self, length):
        matches = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-6))
        if len(matches) == 0:
            raise FingerError(f"L {length:g} um was not measured "
                              f"({', '.join(f'{value:g}' for value in self.lengths)} um)")
        return int(matches[0])

    def ratio(self, device, name, row, temperature, voltage):
        """Junction end-term ratio R at one length row, temperature and junction voltage."""
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low - 1e-9 <= temperature <= high + 1e-9:
            raise FingerError(f"temperature {temperature:g} C is outside the measurement "
                              f"({low:g} to {high:g} C)")
        voltage = np.asarray(voltage, dtype=float)
        top = self.voltages[-1]
        if np.any(voltage < -1e-9) or np.any(voltage > top + 1e-9):
            raise FingerError(f"junction voltage outside the measurement (0 to {top:g} V)")
        curves = self.devices[device][1][name][:, row]
        if len(curves) == 1:
            return np.interp(voltage, self.voltages, curves[0])
        position = np.interp(temperature, self.temperatures, np.arange(len(curves)))
        low = min(int(position), len(curves) - 2)
        weight = position - low
        curve = (1 - weight) * curves[low] + weight * curves[low + 1]
        return np.interp(voltage, self.voltages, curve)

    def correct(self, values, device, row, fingers, temperature, vsb, vdb):
        """Corrected quantities from those of the reference finger count."""
        ends, _ = self.devices[device]
        change = 1 / fingers - 1 / self.reference
        source = ends["source"][row] * change
        drain = ends["drain"][row] * change
        parity, base = ("even" if fingers % 2 == 0 else "odd",
                        "even" if self.reference % 2 == 0 else "odd")

        def factor(side, voltage):
            own = self.ratio(device, f"{side}_{parity}", row, temperature, voltage)
            table = self.ratio(device, f"{side}_{base}", row, temperature, voltage)
            return (1 + own / fingers) / (1 + table / self.reference)

        shifts = (source, drain,
                  values["cjs_w"] * (factor("source", vsb) - 1),
                  values["cjd_w"] * (factor("drain", vdb) - 1))
        result = dict(values)
        for name, parts in PARTS.items():
            if name in values:
                result[name] = values[name] + sum(part * shift
                                                  for part, shift in zip(parts, shifts))
        result["ft"] = values["ft"] * values["cgg_w"] / result["cgg_w"]
        return result

    def apply(self, point, device, fingers, temperature=27.0):
        """A copy of a table point with its capacitances at that many 5 um fingers.

        The junction end terms change slightly with temperature, so the table's
        temperature should be passed when it is not 27 C (taking 27 C at -40 or
        85 C puts the junction parts up to 0.6 % off).
        """
        count = finger_count(fingers)
        if "fingers" in point:
            raise FingerError(f"table point is already corrected to {point['fingers']} fingers")
        if device not in self.devices:
            raise FingerError(f"device {device} was not measured "
                              f"({', '.join(self.devices)})")
        missing = [name for name in REQUIRED + ("length", "vds", "vsb") if name not in point]
        if missing:
            raise FingerError(f"table point lacks {', '.join(missing)}")
        row = self.length_index(point["length"])
        vsb, vds = float(point["vsb"]), float(point["vds"])
        values = {name: float(point[name]) for name in CORRECTED if name in point}
        corrected = self.correct(values, device, row, count, float(temperature), vsb, vsb + vds)
        result = dict(point)
        result.update({name: float(value) for name, value in corrected.items()})
        result["fingers"] = count
        return result


def finger_count(fingers):
    if (isinstance(fingers, bool) or not isinstance(fingers, numbers.Real)
            or not math.isfinite(fingers) or fingers != int(fingers) or fingers < 1):
        raise FingerError(f"finger count {fingers!r} is not an integer of 1 or more")
    return int(fingers)


# ---- measure or reuse ------------------------------------------------------
def measure(definition, kit, key, digests, jobs=None):
    started = time.perf_counter()
    tasks = definition.jobs()
    processes = max(1, min(jobs or min(DEFAULT_JOBS, os.cpu_count() or 1), len(tasks)))
    workroot = Path(tempfile.mkdtemp(prefix="domgm_fingers_"))
    results, seconds = {}, []
    with ProcessPoolExecutor(max_workers=processes) as pool:
        futures = {pool.submit(run_job, task, definition, kit, workroot): task for task in tasks}
        for future in as_completed(futures):
            error = future.exception()
            if error is not None:
                pool.shutdown(wait=True, cancel_futures=True)
                if isinstance(error, FingerError):
                    raise error
                raise FingerError(f"{futures[future].name} failed: {error}") from error
            junction, gate, elapsed = future.result()
            results[futures[future]] = (junction, gate)
            seconds.append(elapsed)
    if model_digests(kit) != digests:
        raise FingerError("a model file changed during the measurement")
    shutil.rmtree(workroot, ignore_errors=True)

    record = {
        "key": key,
        "domgm": domgm.__version__,
        "kit": str(build.kit_root(kit)),
        "models": digests,
        "definition": definition.definition(),
        "reference_fingers": definition.reference,
        "finger_width_um": definition.finger_width,
        "lengths": list(definition.lengths),
        "temperatures": list(definition.temperatures),
        "junction_voltages": list(definition.junction),
        "form": "per width: overlap a + b/ng on each side; junction A (1 + R/ng), R by "
                "terminal and finger parity; ft scaled by the inverse of cgg_w",
        "devices": {},
        "findings": {},
    }
    sweeps = {}
    for device in definition.devices:
        arrays = []
        for part in (0, 1):
            stacked = np.array([[[results[Job(device, corner, temperature, length)][part]
                                  for length in definition.lengths]
                                 for temperature in definition.temperatures]
                                for corner in definition.corners])
            arrays.append({name: stacked[:, :, :, index]
                           for index, name in enumerate(definition.opvars)})
        sweeps[device] = arrays
        correction, findings = analyse(device, arrays[0], arrays[1], definition)
        record["devices"][device] = correction
        record["findings"][device] = findings
    checker = FingerCorrection(record)
    for device, (junction, gate) in sweeps.items():
        record["findings"][device]["prediction_error"] = prediction_errors(
            checker, device, junction, gate, definition)
    record.update(decks=len(tasks), processes=processes, measure_s=time.perf_counter() - started,
                  mean_deck_s=sum(seconds) / len(seconds))
    return record




def load(kit=None, cache=None, jobs=None, definition=MEASUREMENT):
    """The correction of the current model files, measured when the cache lacks it."""
    key = correction_key(definition, kit)
    path = cache_path(key, cache)
    if path.is_file():
        try:
            record = json.loads(path.read_text())
            if record["key"] != key:
                raise ValueError("key differs from the file name")
            return FingerCorrection(record)
        except (ValueError, KeyError, TypeError, IndexError) as error:
            raise FingerError(f"unreadable {path} ({error}); remove it to measure "
                              "again") from None
    record = measure(definition, kit, key, model_digests(kit), jobs)
    files.write_atomically(path, json.dumps(record, indent=1) + "\n")
    return FingerCorrection(record)
