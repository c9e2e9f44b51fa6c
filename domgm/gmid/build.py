# ----------------------------------------------------------------------------
# build.py  gm/ID tables from ngspice sweeps
# ----------------------------------------------------------------------------
import hashlib
import json
import math
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

import domgm
from domgm import files, spice

KIT_NAME = "ihp-sg13g2"
SWEEP_TIMEOUT = 300

MODEL_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
)
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# ngspice's OpenMP device load starts two threads unless num_threads is set
# before the circuit is read; OMP_NUM_THREADS alone does not stop it.
SPICEINIT_TAIL = "\nset num_threads=1\n"

# PSP op-vars read from every point, in column order
OPVARS = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cgsol", "cgdol",
          "cdd", "cjd", "css", "cjs", "fug", "sid", "sfl", "cdg")

# Stored quantities, per width where the unit says um
QUANTITIES = {
    "id_w":   ("A/um",        "ids / W"),
    "gm_id":  ("1/V",         "gm / ids"),
    "gds_id": ("1/V",         "gds / ids"),
    "gmb_id": ("1/V",         "gmb / ids"),
    "vt":     ("V",           "vth"),
    "vdsat":  ("V",           "vdss"),
    "cgg_w":  ("F/um",        "(cgg + cgsol + cgdol) / W"),
    "cgs_w":  ("F/um",        "(cgs + cgsol) / W"),
    "cgd_w":  ("F/um",        "(cgd + cgdol) / W"),
    "cdd_w":  ("F/um",        "(cdd + cgdol + cjd) / W"),
    "css_w":  ("F/um",        "(css + cgsol + cjs) / W"),
    "cjd_w":  ("F/um",        "cjd / W"),
    "cjs_w":  ("F/um",        "cjs / W"),
    "ft":     ("Hz",          "fug"),
    "sid_w":  ("A^2/Hz/um",   "sid / W"),
    "sfl_w":  ("A^2/Hz/um",   "sfl / W, at 1 Hz"),
    "cdg_w":  ("F/um",        "(cdg + cgdol) / W"),
}

ERROR_LINE = spice.ERROR_LINE


class BuildError(RuntimeError):
    pass


# ---- sweep definition ------------------------------------------------------
def _steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


@dataclass(frozen=True)
class Grid:
    devices:      tuple = ("sg13_lv_nmos", "sg13_lv_pmos")
    corners:      tuple = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
    temperatures: tuple = (-40, 27, 85)
    lengths:      tuple = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0)
    vgs:          tuple = field(default_factory=lambda: _steps(0.0, 1.2, 0.01))
    vds:          tuple = field(default_factory=lambda: (0.01,) + _steps(0.05, 1.2, 0.05))
    vsb:          tuple = field(default_factory=lambda: _steps(0.0, 0.6, 0.1))
    finger_width: float = 5.0
    fingers:      int = 2
    opvars:       tuple = OPVARS

    @property
    def width(self):
        return self.finger_width * self.fingers

    def tables(self):
        return [(device, corner, temperature) for device in self.devices
                for corner in self.corners for temperature in self.temperatures]

    def sweeps(self):
        return [Sweep(device, corner, temperature, length, vsb)
                for device, corner, temperature in self.tables()
                for length in self.lengths for vsb in self.vsb]

    def definition(self):
        return {name: list(value) if isinstance(value, tuple) else value
                for name, value in asdict(self).items()}


FULL_GRID = Grid()


@dataclass(frozen=True)
class Sweep:
    device:      str
    corner:      str
    temperature: float
    length:      float
    vsb:         float

    @property
    def name(self):
        return (f"{self.device} {self.corner} {self.temperature:g} C "
                f"L {self.length:g} um VSB {self.vsb:g} V")

    @property
    def folder(self):
        return (f"{self.device}_{self.corner}_{self.temperature:g}C_"
                f"L{self.length:g}_VSB{self.vsb:g}")


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature:g}C.npy"


# ---- cache key -------------------------------------------------------------
def kit_root(kit=None):
    if kit is not None:
        return Path(kit)
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_NAME


def cache_root(cache=None):
    if cache is not None:
        return Path(cache)
    base = os.environ.get("XDG_CACHE_HOME") or os.path.join(os.path.expanduser("~"), ".cache")
    return Path(base) / "domgm"


def kit_spiceinit(kit=None):
    """The kit's .spiceinit with ngspice held to one thread."""
    path = kit_root(kit) / SPICEINIT
    if not path.is_file():
        raise BuildError(f"missing {path}")
    return path.read_text() + SPICEINIT_TAIL


def model_digests(kit=None):
    try:
        return files.digests(kit_root(kit), MODEL_FILES)
    except FileNotFoundError as error:
        raise BuildError(str(error)) from None


def table_key(grid=FULL_GRID, kit=None):
    record = {
        "domgm": domgm.__version__,
        "code": hashlib.sha256(Path(__file__).read_bytes()).hexdigest(),
        "models": model_digests(kit),
        "grid": grid.definition(),
        "deck": DECK,
        "spiceinit": SPICEINIT_TAIL,
        "quantities": QUANTITIES,
    }
    text = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# ---- deck ------------------------------------------------------------------
DECK = """* gm/ID sweep {name}
.lib {library} {corner}
.temp {temperature}
Vd d 0 0
Vg g 0 0
Vs s 0 0
Vb b 0 {bulk}
X1 d g s b {device} w={width}u l={length}u ng={fingers}
.control
set wr_singlescale
set wr_vecnames
save v(d) {saves}
{runs}
.endc
.end
"""


def vds_runs(values):
    """Split the VDS grid into uniform runs, each one nested dc or a single dc."""
    runs, start = [], 0
    while start < len(values):
        stop = start + 1
        if stop < len(values):
            step = values[stop] - values[start]
            while stop + 1 < len(values) and math.isclose(values[stop + 1] - values[stop], step,
                                                          abs_tol=1e-9):
                stop += 1
        if stop - start >= 2:
            runs.append(values[start:stop + 1])
            start = stop + 1
        else:
            runs.append(values[start:start + 1])
            start += 1
    return runs


def volts(value):
    return f"{round(value, 9) + 0.0:g}"


def polarity(device):
    return -1 if device.endswith("pmos") else 1


def deck(sweep, grid, kit=None):
    sign = polarity(sweep.device)
    instance = f"@n.x1.n{sweep.device}"
    saves = " ".join(f"{instance}[{name}]" for name in grid.opvars)
    vgs = grid.vgs
    gate = f"Vg {volts(sign * vgs[0])} {volts(sign * vgs[-1])} {volts(sign * (vgs[1] - vgs[0]))}"
    lines = []
    for index, run in enumerate(vds_runs(list(grid.vds))):
        if len(run) == 1:
            lines.append(f"alter Vd dc = {volts(sign * run[0])}")
            lines.append(f"dc {gate}")
        else:
            lines.append(f"dc {gate} Vd {volts(sign * run[0])} {volts(sign * run[-1])} "
                         f"{volts(sign * (run[1] - run[0]))}")
        lines.append(f"wrdata run{index}.txt v(d) {saves}")
    library = kit_root(kit) / MODEL_FILES[0]
    return DECK.format(name=sweep.name, library=library, corner=sweep.corner,
                       temperature=sweep.temperature, bulk=volts(-sign * sweep.vsb),
                       device=sweep.device, width=f"{grid.width:g}", length=f"{sweep.length:g}",
                       fingers=grid.fingers, saves=saves, runs="\n".join(lines))


# ---- one sweep -------------------------------------------------------------
def parse_run(text, grid, vds, sign, label):
    """Rows of one wrdata file as an array (VDS, VGS, op-var)."""
    lines = text.splitlines()
    if not lines:
        raise BuildError(f"{label}: empty sweep output")
    header = lines[0].split()
    wanted = list(grid.opvars)
    found = {re.sub(r"^@n\.x1\.n\w+\[(\w+)\]$", r"\1", column): index
             for index, column in enumerate(header)}
    missing = [name for name in wanted if name not in found]
    if missing or "v(d)" not in found:
        raise BuildError(f"{label}: output lacks {', '.join(missing or ['v(d)'])}")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BuildError(f"{label}: unparsed sweep line") from None
    points = len(vds) * len(grid.vgs)
    if rows.ndim != 2 or rows.shape != (points, len(header)):
        raise BuildError(f"{label}: {rows.shape[0] if rows.ndim == 2 else 0} rows of "
                         f"{len(header)} columns, expected {points}")
    if not np.all(np.isfinite(rows)):
        raise BuildError(f"{label}: non-finite value in sweep output")
    rows = rows.reshape(len(vds), len(grid.vgs), len(header))
    gate = np.abs(rows[:, :, 0])
    drain = np.abs(rows[:, :, found["v(d)"]])
    if (not np.allclose(gate, np.array(grid.vgs)[None, :], atol=1e-6)
            or not np.allclose(drain, np.array(vds)[:, None], atol=1e-6)
            or np.any(sign * rows[:, :, found["v(d)"]] < 0)):
        raise BuildError(f"{label}: sweep points differ from the grid")
    return rows[:, :, [found[name] for name in wanted]]


def run_sweep(sweep, grid, kit, workroot):
    """Run one sweep in its own folder; returns (op-var array, seconds)."""
    started = time.perf_counter()
    folder = Path(workroot) / sweep.folder
    root = kit_root(kit)
    environment = {"PDK_ROOT": str(root.parent), "PDK": root.name}
    try:
        spice.run(folder, "sweep", deck(sweep, grid, kit), kit_spiceinit(kit), f"sweep {sweep.name}",
                  SWEEP_TIMEOUT, environment)
    except spice.SpiceError as error:
        raise BuildError(str(error)) from None

    blocks = []
    for index, run in enumerate(vds_runs(list(grid.vds))):
        path = folder / f"run{index}.txt"
        if not path.is_file():
            raise BuildError(f"sweep {sweep.name} wrote no {path.name}, see {folder}/sweep.log")
        blocks.append(parse_run(path.read_text(), grid, run, polarity(sweep.device),
                                 f"sweep {sweep.name}"))
    raw = np.concatenate(blocks, axis=0)
    shutil.rmtree(folder)
    return raw, time.perf_counter() - started


def derive(raw, grid, label):
    """Stored quantities from the op-vars of one sweep (..., op-var)."""
    value = {name: raw[..., index] for index, name in enumerate(grid.opvars)}
    ids = value["ids"]
    if np.any(ids <= 0):
        raise BuildError(f"{label}: drain current is not positive at every point")
    width = grid.width
    return np.stack([
        ids / width,
        value["gm"] / ids,
        value["gds"] / ids,
        value["gmb"] / ids,
        value["vth"],
        value["vdss"],
        (value["cgg"] + value["cgsol"] + value["cgdol"]) / width,
        (value["cgs"] + value["cgsol"]) / width,
        (value["cgd"] + value["cgdol"]) / width,
        (value["cdd"] + value["cgdol"] + value["cjd"]) / width,
        (value["css"] + value["cgsol"] + value["cjs"]) / width,
        value["cjd"] / width,
        value["cjs"] / width,
        value["fug"],
        value["sid"] / width,
        value["sfl"] / width,
        (value["cdg"] + value["cgdol"]) / width,
    ])


def _sweep_job(sweep, grid, kit, workroot):
    raw, seconds = run_sweep(sweep, grid, kit, workroot)
    return derive(raw, grid, f"sweep {sweep.name}").astype(np.float32), seconds


# ---- build -----------------------------------------------------------------
@dataclass
class Result:
    key:       str
    folder:    Path
    built:     bool
    sweeps:    int
    processes: int
    seconds:   float
    mean:      float

    @property
    def ideal(self):
        return ideal_time(self.sweeps, self.mean, self.processes)


def ideal_time(sweeps, mean, processes):
    return sweeps * mean / processes if processes else 0.0


def _report(done, total, sweep, stream):
    if stream is None:
        return
    if stream.isatty():
        stream.write(f"\rsweep {done}/{total}  {sweep.name:<52}")
        if done == total:
            stream.write("\n")
    elif done == total or done % max(1, total // 10) == 0:
        stream.write(f"sweep {done}/{total}  {sweep.name}\n")
    stream.flush()


def build_tables(grid=FULL_GRID, kit=None, cache=None, jobs=None, progress=sys.stderr):
    """Build the tables of a grid, or reuse them when the key is in the cache."""
    started = time.perf_counter()
    key = table_key(grid, kit)
    target = cache_root(cache) / key
    manifest = target / "manifest.json"
    if manifest.is_file():
        try:
            mean = float(json.loads(manifest.read_text())["mean_sweep_s"])
        except (ValueError, KeyError, TypeError):
            raise BuildError(f"unreadable {manifest}; remove {target} to rebuild") from None
        return Result(key, target, False, 0, 0, time.perf_counter() - started, mean)
    digests = model_digests(kit)

    sweeps = grid.sweeps()
    processes = max(1, min(jobs or os.cpu_count() or 1, len(sweeps)))
    target.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{key[:16]}.", dir=target.parent))
    workroot = Path(tempfile.mkdtemp(prefix="domgm_gmid_"))
    shape = (len(QUANTITIES), len(grid.lengths), len(grid.vsb), len(grid.vds), len(grid.vgs))
    arrays = {table: np.empty(shape, dtype=np.float32) for table in grid.tables()}
    seconds = []
    try:
        with ProcessPoolExecutor(max_workers=processes) as pool:
            futures = {pool.submit(_sweep_job, sweep, grid, kit, workroot): sweep for sweep in sweeps}
            for future in as_completed(futures):
                sweep = futures[future]
                error = future.exception()
                if error is not None:
                    pool.shutdown(wait=True, cancel_futures=True)
                    if isinstance(error, BuildError):
                        raise error
                    raise BuildError(f"sweep {sweep.name} failed: {error}") from error
                values, elapsed = future.result()
                table = arrays[(sweep.device, sweep.corner, sweep.temperature)]
                table[:, grid.lengths.index(sweep.length), grid.vsb.index(sweep.vsb)] = values
                seconds.append(elapsed)
                _report(len(seconds), len(sweeps), sweep, progress)

        if model_digests(kit) != digests:
            raise BuildError("a model file changed during the build")
        for (device, corner, temperature), table in arrays.items():
            np.save(staging / table_name(device, corner, temperature), table)
        mean = sum(seconds) / len(seconds)
        elapsed = time.perf_counter() - started
        record = {
            "key": key,
            "command": "python3 -m domgm tables",
            "domgm": domgm.__version__,
            "kit": str(kit_root(kit)),
            "models": digests,
            "grid": grid.definition(),
            "quantities": {name: {"unit": unit, "from": source}
                           for name, (unit, source) in QUANTITIES.items()},
            "layout": ["quantity", "length", "vsb", "vds", "vgs"],
            "tables": {table_name(*table): list(table) for table in grid.tables()},
            "sweeps": len(sweeps),
            "processes": processes,
            "build_s": elapsed,
            "mean_sweep_s": mean,
            "ideal_s": ideal_time(len(sweeps), mean, processes),
        }
        (staging / "manifest.json").write_text(json.dumps(record, indent=1) + "\n")
        try:
            staging.rename(target)
        except OSError:
            # another build of the same key finished first; its tables are identical
            if not manifest.is_file():
                raise
            shutil.rmtree(staging)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    shutil.rmtree(workroot, ignore_errors=True)
    return Result(key, target, True, len(sweeps), processes, elapsed, mean)
