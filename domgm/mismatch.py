# ----------------------------------------------------------------------------
# mismatch.py  Pelgrom coefficients of the core devices by a fixed-seed Monte Carlo
# ----------------------------------------------------------------------------
"""Pelgrom coefficients of sg13_lv_nmos and sg13_lv_pmos, measured in ngspice.

How the kit draws mismatch
    cornerMOSlv.lib section mos_<corner>_mismatch includes sg13g2_moslv_mismatch.lib
    (the one-sigma constants delvto_mm, factuo_mm, dw_mm, dl_mm of each device) and
    sg13g2_moslv_mod_mismatch.lib, whose subcircuits give every PSP instance
        w      = agauss(w, dw_mm, 1)                      absolute, per instance
        l      = agauss(l, dl_mm, 1)                      absolute, per instance
        delvto = agauss(0, delvto_mm / sqrt(m l w / um^2), 1)
        factuo = agauss(1, factuo_mm / sqrt(m l w / um^2), 1)
    while the subcircuit parameter mm_ok is 1 (its default); mm_ok=0 draws nothing.
    ngspice evaluates each agauss once per subcircuit instance, from the random
    stream that `.option seed=N` starts.

How signoff draws its samples
    A row with samples = N runs its deck N times, sample k with `.option seed=k`
    (k = 1..N for signoff's default --seed 0) and the mos_<corner>_mismatch
    section. Its offset bench runs on the extracted netlist, where every 5 um finger
    is an instance of its own (w=5u, ng=1), so each finger draws its own delvto,
    factuo, w and l.

What is measured here
    The same sections, the same subcircuits and `.option seed`. A device of F
    fingers is built as the extraction builds it: F instances of w=5u l=L in
    parallel. One deck holds `pairs` such pairs (independent draws, one random
    stream started by a fixed seed of its own) and one mm_ok=0 copy of a finger
    that fixes the nominal operating points. A DC sweep of the common gate at
    |VDS| = 0.4 V gives every device's ID(VGS); at each gm/ID point of the nominal
    finger, each device's |VGS| at the nominal current is found by inverting its
    curve, and the pair's dVGS is the difference.

    Each pair's dVGS over the gm/ID points is split as dVT + c / (gm/ID), c being the
    relative current-factor mismatch. Over the pairs this gives the variances of dVT
    and c, scaled to one um^2 by the area W L = 5 um x fingers x L:
        A_VT^2       = W L var(dVT)                        one constant per device
        A_beta(L)^2  = W L var(c)
                     = A_beta^2 + 2 sdl^2 Wf / L + 2 sdw^2 L / Wf
    the last two terms being the per-finger draws of l and w (Wf = 5 um), which an area
    law alone does not hold: sdl and sdw are effective one-sigma edge draws, near the
    kit's dl_mm and dw_mm. Then
        sigma(dVGS)^2 = (A_VT^2 + A_beta(L)^2 / (gm/ID)^2) / (W L)
    The covariance of dVT and c is recorded per case; it is small (a correlation of
    0.2 at most, at the shortest L) and stays out of the form.

    The schematic netlist writes a device as one instance w=5F u ng=F instead, which
    draws l and w once for all its fingers: at L = 0.5 um and gm/ID 18 a pair of such
    40-finger PMOS devices spreads about 17 % more than the extracted pair measured
    here. signoff samples the extracted netlist.
"""
import hashlib
import json
import math
import numbers
import shutil
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

import domgm
from domgm import files, spice
from domgm.gmid import build

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
FINGER_WIDTH = 5.0
JOBS = 3
CASE_TIMEOUT = 300

MODEL_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
)
SPICEINIT = build.SPICEINIT
SPICEINIT_TAIL = build.SPICEINIT_TAIL



class MismatchError(RuntimeError):
    pass


# ---- measurement definition ------------------------------------------------
@dataclass(frozen=True)
class Case:
    """One geometry at one corner: `pairs` pairs of devices of `fingers` fingers."""
    device:      str
    corner:      str
    temperature: float
    length:      float
    fingers:     int

    @property
    def name(self):
        return (f"{self.device} {self.corner} {self.temperature:g} C "
                f"L {self.length:g} um {self.fingers} fingers")

    @property
    def folder(self):
        return (f"{self.device}_{self.corner}_{self.temperature:g}C_"
                f"L{self.length:g}_F{self.fingers}")

    @property
    def seed(self):
        """A fixed seed of the case's own, so that no two cases share their draws."""
        return 1 + int(hashlib.sha256(self.name.encode()).hexdigest()[:8], 16) % 999_999_999

    def area(self, finger_width=FINGER_WIDTH):
        return finger_width * self.fingers * self.length


def _cases(corner, temperature, geometries):
    return tuple(Case(device, corner, temperature, length, fingers)
                 for device in DEVICES for length, fingers in geometries)


FIT_GEOMETRIES = ((0.35, 1), (0.5, 1), (1.0, 1), (2.0, 1), (5.0, 1), (1.0, 2), (0.5, 4), (2.0, 4))
CHECK_GEOMETRIES = ((0.5, 1), (2.0, 1))


@dataclass(frozen=True)
class Plan:
    pairs:        int = 200
    vds:          float = 0.4
    vgs:          tuple = field(default_factory=lambda: build._steps(0.1, 1.1, 0.01))
    gm_id:        tuple = (4.0, 5.0, 8.0, 11.0, 14.0, 17.0, 20.0)
    finger_width: float = FINGER_WIDTH
    fit:          tuple = _cases("mos_tt", 27, FIT_GEOMETRIES)
    checks:       tuple = (_cases("mos_ss", -40, CHECK_GEOMETRIES)
                           + _cases("mos_ff", 85, CHECK_GEOMETRIES))

    def cases(self):
        return self.fit + self.checks

    def definition(self):
        record = {name: list(value) if isinstance(value, tuple) else value
                  for name, value in asdict(self).items()}
        record["seeds"] = {case.name: case.seed for case in self.cases()}
        return record


PLAN = Plan()


# ---- cache key -------------------------------------------------------------
def model_digests(kit=None):
    try:
        return files.digests(build.kit_root(kit), MODEL_FILES)
    except FileNotFoundError as error:
        raise MismatchError(str(error)) from None


def pelgrom_key(plan=PLAN, kit=None):
    record = {
        "domgm": domgm.__version__,
        "code": hashlib.sha256(Path(__file__).read_bytes()).hexdigest(),
        "models": model_digests(kit),
        "plan": plan.definition(),
        "deck": DECK,
        "spiceinit": SPICEINIT_TAIL,
    }
    text = json.dumps(record, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# ---- deck ------------------------------------------------------------------
DECK = """* mismatch pairs {name}
.lib {library} {corner}_mismatch
.option seed={seed}
.temp {temperature}
Vg g 0 0
Vn n 0 {drain}
Xn n g 0 0 {device} w={finger}u l={length}u mm_ok=0
{pairs}
.control
set wr_singlescale
set wr_vecnames
save {saves}
dc Vg {start} {stop} {step}
wrdata pairs.txt {saves}
.endc
.end
"""


def columns(case, plan):
    """Saved vectors: the nominal finger's current, gm and ids, then each device's current."""
    nominal = f"@n.xn.n{case.device}"
    return (["i(vn)", f"{nominal}[gm]", f"{nominal}[ids]"]
            + [f"i(vd{pair}{side})" for pair in range(plan.pairs) for side in "ab"])


def deck(case, plan=PLAN, kit=None):
    sign = build.polarity(case.device)
    lines = []
    for pair in range(plan.pairs):
        for side in "ab":
            node = f"d{pair}{side}"
            lines.append(f"Vd{pair}{side} {node} 0 {build.volts(sign * plan.vds)}")
            lines += [f"X{pair}{side}{finger} {node} g 0 0 {case.device} "
                      f"w={plan.finger_width:g}u l={case.length:g}u"
                      for finger in range(case.fingers)]
    vgs = plan.vgs
    return DECK.format(name=case.name, library=build.kit_root(kit) / MODEL_FILES[0],
                       corner=case.corner, seed=case.seed, temperature=case.temperature,
                       drain=build.volts(sign * plan.vds), device=case.device,
                       finger=f"{plan.finger_width:g}", length=f"{case.length:g}",
                       pairs="\n".join(lines), saves=" ".join(columns(case, plan)),
                       start=build.volts(sign * vgs[0]), stop=build.volts(sign * vgs[-1]),
                       step=build.volts(sign * (vgs[1] - vgs[0])))


# ---- output ----------------------------------------------------------------
def parse(text, case, plan=PLAN):
    """The sweep of one deck: (|VGS|, nominal |ID|, nominal gm/ID, device |ID| columns)."""
    label = f"case {case.name}"
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MismatchError(f"{label}: empty ngspice output")
    header = [name.lower() for name in lines[0].split()]
    wanted = columns(case, plan)
    if header[1:] != wanted:
        missing = [name for name in wanted if name not in header[1:]]
        raise MismatchError(f"{label}: garbled output header"
                            + (f", lacks {', '.join(missing[:3])}" if missing else ""))
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise MismatchError(f"{label}: garbled output, unparsed line") from None
    if rows.ndim != 2 or rows.shape != (len(plan.vgs), len(header)):
        found = rows.shape[0] if rows.ndim == 2 else 0
        raise MismatchError(f"{label}: garbled output, {found} rows of {len(header)} columns, "
                            f"expected {len(plan.vgs)}")
    if not np.all(np.isfinite(rows)):
        raise MismatchError(f"{label}: garbled output, non-finite value")
    gate = np.abs(rows[:, 0])
    if gate.shape != (len(plan.vgs),) or not np.allclose(gate, plan.vgs, atol=1e-6):
        raise MismatchError(f"{label}: garbled output, gate points differ from the sweep")
    current = np.abs(rows[:, 1])
    gm_id = np.abs(rows[:, 2]) / np.maximum(np.abs(rows[:, 3]), 1e-30)
    devices = np.abs(rows[:, 4:])
    if np.any(devices <= 0) or np.any(current <= 0):
        raise MismatchError(f"{label}: a drain current is zero")
    return gate, current, gm_id, devices


def invert(gate, log_current, target):
    """|VGS| at which each column of log_current reaches target, by cubic Hermite steps."""
    slope = np.gradient(log_current, gate, axis=0, edge_order=2)
    below = np.sum(log_current < target, axis=0) - 1
    if np.any(below < 0) or np.any(below >= len(gate) - 1):
        raise MismatchError("target current outside the sweep")
    column = np.arange(log_current.shape[1])
    step = gate[below + 1] - gate[below]
    y0, y1 = log_current[below, column], log_current[below + 1, column]
    m0, m1 = slope[below, column] * step, slope[below + 1, column] * step
    u = (target - y0) / (y1 - y0)
    for _ in range(8):
        u2, u3 = u * u, u * u * u
        value = ((2 * u3 - 3 * u2 + 1) * y0 + (u3 - 2 * u2 + u) * m0
                 + (-2 * u3 + 3 * u2) * y1 + (u3 - u2) * m1)
        rate = ((6 * u2 - 6 * u) * y0 + (3 * u2 - 4 * u + 1) * m0
                + (-6 * u2 + 6 * u) * y1 + (3 * u2 - 2 * u) * m1)
        u = np.clip(u - (value - target) / rate, 0.0, 1.0)
    return gate[below] + u * step


def analyse(gate, current, gm_id, devices, case, plan=PLAN):
    """Statistics of one case: dVGS sigma at each gm/ID point and the dVT, c split."""
    label = f"case {case.name}"
    peak = int(np.argmax(gm_id))
    branch_gate, branch_gmid = gate[peak:], gm_id[peak:]
    if np.any(np.diff(np.log(devices[peak:]), axis=0) <= 0):
        raise MismatchError(f"{label}: a drain current does not rise with |VGS| above "
                            f"{gate[peak]:.3g} V")
    points = []
    for target in plan.gm_id:
        if not branch_gmid[-1] <= target <= branch_gmid[0]:
            raise MismatchError(f"{label}: gm/ID {target:g} is outside the sweep "
                                f"({branch_gmid[-1]:.3g} to {branch_gmid[0]:.3g})")
        # gm/ID falls along the branch; interpolate the gate voltage where it meets target
        vgs = float(np.interp(-target, -branch_gmid, branch_gate))
        nominal = float(np.exp(invert_value(gate, np.log(current), vgs)))
        points.append((target, vgs, nominal))
    log_devices = np.log(devices[peak:])
    dvgs = np.empty((plan.pairs, len(points)))
    for index, (target, vgs, nominal) in enumerate(points):
        try:
            found = invert(branch_gate, log_devices, math.log(nominal * case.fingers))
        except MismatchError:
            raise MismatchError(f"{label}: a device misses the current of gm/ID {target:g} "
                                f"inside the sweep") from None
        dvgs[:, index] = found[0::2] - found[1::2]
    inverse = 1.0 / np.array([target for target, _, _ in points])
    design = np.stack([np.ones_like(inverse), inverse], axis=1)
    solution, *_ = np.linalg.lstsq(design, dvgs.T, rcond=None)
    fitted = (design @ solution).T
    covariance = np.cov(solution)
    area = case.area(plan.finger_width)
    return {
        "case": case.name, "device": case.device, "corner": case.corner,
        "temperature": case.temperature, "length_um": case.length, "fingers": case.fingers,
        "area_um2": area, "seed": case.seed, "pairs": plan.pairs,
        "gm_id": [target for target, _, _ in points],
        "vgs_v": [vgs for _, vgs, _ in points],
        "id_a": [nominal * case.fingers for _, _, nominal in points],
        "sigma_dvgs_v": list(np.std(dvgs, axis=0, ddof=1)),
        "mean_dvgs_v": list(np.mean(dvgs, axis=0)),
        "var_dvt_v2": float(covariance[0, 0]),
        "var_c": float(covariance[1, 1]),
        "cov_dvt_c_v": float(covariance[0, 1]),
        "residual_rms_v": float(np.sqrt(np.mean((dvgs - fitted) ** 2))),
        "peak_gm_id": float(gm_id[peak]),
    }


def invert_value(gate, log_current, vgs):
    """log_current at one gate voltage, on the same cubic Hermite pieces as invert."""
    slope = np.gradient(log_current, gate, edge_order=2)
    index = int(np.clip(np.searchsorted(gate, vgs, side="right") - 1, 0, len(gate) - 2))
    step = gate[index + 1] - gate[index]
    u = (vgs - gate[index]) / step
    u2, u3 = u * u, u * u * u
    return ((2 * u3 - 3 * u2 + 1) * log_current[index] + (u3 - 2 * u2 + u) * slope[index] * step
            + (-2 * u3 + 3 * u2) * log_current[index + 1] + (u3 - u2) * slope[index + 1] * step)


# ---- one case --------------------------------------------------------------
def run_case(case, plan, kit, workroot):
    """Run one deck in its own folder; returns (statistics, seconds)."""
    started = time.perf_counter()
    folder = Path(workroot) / case.folder
    root = build.kit_root(kit)
    try:
        spiceinit = build.kit_spiceinit(kit)
        spice.run(folder, "pairs", deck(case, plan, kit), spiceinit, f"case {case.name}", CASE_TIMEOUT,
                  {"PDK_ROOT": str(root.parent), "PDK": root.name})
    except (build.BuildError, spice.SpiceError) as error:
        raise MismatchError(str(error)) from None
    output = folder / "pairs.txt"
    if not output.is_file():
        raise MismatchError(f"case {case.name} wrote no pairs.txt, see {folder}/pairs.log")
    try:
        statistics = analyse(*parse(output.read_text(), case, plan), case, plan)
    except MismatchError as error:
        raise MismatchError(f"{error}; see {output}") from None
    shutil.rmtree(folder)
    return statistics, time.perf_counter() - started


def measure(plan=PLAN, kit=None, jobs=JOBS):
    """Statistics of every case of the plan, in the plan's order."""
    cases = plan.cases()
    processes = max(1, min(jobs or 1, len(cases)))
    workroot = Path(tempfile.mkdtemp(prefix="domgm_mismatch_"))
    results = {}
    with ProcessPoolExecutor(max_workers=processes) as pool:
        # the largest decks first, so that no long one starts last
        order = sorted(cases, key=lambda case: -case.fingers)
        futures = {pool.submit(run_case, case, plan, kit, workroot): case for case in order}
        for future in as_completed(futures):
            case = futures[future]
            error = future.exception()
            if error is not None:
                pool.shutdown(wait=True, cancel_futures=True)
                if isinstance(error, MismatchError):
                    raise error
                raise MismatchError(f"case {case.name} failed: {error}") from error
            statistics, seconds = future.result()
            results[case] = dict(statistics, seconds=seconds)
    shutil.rmtree(workroot, ignore_errors=True)
    return [results[case] for case in cases]


# ---- fit -------------------------------------------------------------------
# Above the highest measured point the 1/(gm/ID) term only shrinks, and the form holds to
# first order into weak inversion, whose gm/ID stays below about 41 even at -40 C.
GM_ID_CEILING = 42.0


def _nonnegative_fit(basis, values, weights):
    """Least squares of values on the basis columns with every coefficient >= 0."""
    best = None
    count = basis.shape[1]
    for mask in range(1, 1 << count):
        chosen = [index for index in range(count) if mask >> index & 1]
        matrix = basis[:, chosen] * weights[:, None]
        solution, *_ = np.linalg.lstsq(matrix, values * weights, rcond=None)
        if np.any(solution < 0):
            continue
        coefficients = np.zeros(count)
        coefficients[chosen] = solution
        cost = float(np.sum(((basis @ coefficients - values) * weights) ** 2))
        if best is None or cost < best[0]:
            best = (cost, coefficients)
    if best is None:
        raise MismatchError("no non-negative fit of the current-factor term")
    return best[1]


def fit(statistics, plan=PLAN):
    """Coefficients of each device from the statistics of the plan's fit cases."""
    fit_names = {case.name for case in plan.fit}
    coefficients = {}
    for device in DEVICES:
        rows = [row for row in statistics if row["device"] == device and row["case"] in fit_names]
        if not rows:
            raise MismatchError(f"no fit case of {device}")
        area = np.array([row["area_um2"] for row in rows])
        length = np.array([row["length_um"] for row in rows])
        vt2 = area * np.array([row["var_dvt_v2"] for row in rows])
        beta2 = area * np.array([row["var_c"] for row in rows])
        if np.any(beta2 <= 0) or np.any(vt2 <= 0):
            raise MismatchError(f"{device}: a fit case has no spread")
        # A_beta(L)^2 = A_beta^2 + 2 sdl^2 Wf / L + 2 sdw^2 L / Wf; every W L var(c) carries
        # the same relative sampling error, so each is weighed by its inverse
        basis = np.stack([np.ones_like(length), 2 * plan.finger_width / length,
                          2 * length / plan.finger_width], axis=1)
        terms = _nonnegative_fit(basis, beta2, 1.0 / beta2)
        coefficients[device] = {
            "a_vt_mv_um":    1e3 * math.sqrt(float(np.mean(vt2))),
            "a_beta_pct_um": 100 * math.sqrt(terms[0]),
            "sigma_dl_nm":   1e3 * math.sqrt(terms[1]),
            "sigma_dw_nm":   1e3 * math.sqrt(terms[2]),
            "finger_width_um": plan.finger_width,
            "lengths_um":    [float(length.min()), float(length.max())],
            "gm_id":         [float(min(plan.gm_id)), GM_ID_CEILING],
        }
    return coefficients


# ---- coefficients ----------------------------------------------------------
@dataclass(frozen=True)
class Pelgrom:
    """Fitted coefficients of each device, read from or written to the cache."""
    key:          str
    path:         Path
    coefficients: dict
    built:        bool = False
    record:       dict = field(default=None, compare=False, repr=False)

    @property
    def devices(self):
        return tuple(self.coefficients)

    def _device(self, device):
        if device not in self.coefficients:
            raise MismatchError(f"unknown device {device!r} (known: {', '.join(self.devices)})")
        return self.coefficients[device]

    def a_beta(self, device, length_um):
        """The current-factor coefficient at one length, in % um."""
        row = self._device(device)
        width = row["finger_width_um"]
        square = ((row["a_beta_pct_um"] / 100) ** 2
                  + 2 * (row["sigma_dl_nm"] / 1e3) ** 2 * width / length_um
                  + 2 * (row["sigma_dw_nm"] / 1e3) ** 2 * length_um / width)
        return 100 * math.sqrt(square)

    def sigma_vgs(self, device, fingers, length_um, gm_id):
        """Sigma in V of the gate-voltage difference of two such devices at equal current."""
        row = self._device(device)
        if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
            raise MismatchError(f"{device}: fingers must be a whole number of 1 or more, "
                                f"not {fingers!r}")
        low, high = row["lengths_um"]
        if not (isinstance(length_um, numbers.Real) and low - 1e-9 <= length_um <= high + 1e-9):
            raise MismatchError(f"{device}: L {length_um!r} um is outside the measured lengths "
                                f"({low:g} to {high:g} um)")
        low, high = row["gm_id"]
        if not (isinstance(gm_id, numbers.Real) and low - 1e-9 <= gm_id <= high):
            raise MismatchError(f"{device}: gm/ID {gm_id!r} is outside {low:g} to {high:g}")
        area = row["finger_width_um"] * fingers * length_um
        avt = row["a_vt_mv_um"] / 1e3
        abeta = self.a_beta(device, length_um) / 100
        return math.sqrt((avt ** 2 + (abeta / gm_id) ** 2) / area)


def offset_sigma(pelgrom, pair, load, gm_pair, gm_load):
    """Input-referred offset sigma in V of a differential pair and its mirror load.

    pair and load are (device, fingers, length_um, gm_id); gm_pair and gm_load are the
    transconductances of one pair device and one load device."""
    for name, value in (("pair", pair), ("load", load)):
        if not isinstance(value, (tuple, list)) or len(value) != 4:
            raise MismatchError(f"{name} must be (device, fingers, length_um, gm_id), "
                                f"not {value!r}")
    for name, value in (("gm_pair", gm_pair), ("gm_load", gm_load)):
        if not isinstance(value, numbers.Real) or not value > 0 or not math.isfinite(value):
            raise MismatchError(f"{name} must be a positive transconductance, not {value!r}")
    sigma_pair = pelgrom.sigma_vgs(*pair)
    sigma_load = pelgrom.sigma_vgs(*load)
    return math.sqrt(sigma_pair ** 2 + (gm_load / gm_pair * sigma_load) ** 2)


# ---- cache -----------------------------------------------------------------
def _checks(pelgrom, statistics):
    """Predicted over measured sigma at every gm/ID point of every case."""
    rows = []
    for row in statistics:
        predicted = [pelgrom.sigma_vgs(row["device"], row["fingers"], row["length_um"], point)
                     for point in row["gm_id"]]
        rows.append({"case": row["case"],
                     "ratio": [p / m for p, m in zip(predicted, row["sigma_dvgs_v"])]})
    return rows




def _read(path, key):
    try:
        record = json.loads(path.read_text())
        coefficients = record["coefficients"]
        if record["key"] != key or sorted(coefficients) != sorted(DEVICES):
            raise ValueError
        for row in coefficients.values():
            for name in ("a_vt_mv_um", "a_beta_pct_um", "sigma_dl_nm", "sigma_dw_nm",
                         "finger_width_um"):
                float(row[name])
            low, high = row["lengths_um"]
            low, high = row["gm_id"]
    except (OSError, ValueError, KeyError, TypeError):
        raise MismatchError(f"unreadable {path}; remove it to measure again") from None
    return Pelgrom(key, path, coefficients, False, record)


def load(kit=None, cache=None, plan=PLAN, jobs=JOBS):
    """The coefficients of the kit's models, measured here when the cache lacks them."""
    started = time.perf_counter()
    key = pelgrom_key(plan, kit)
    path = build.cache_root(cache) / f"pelgrom_{key}.json"
    if path.is_file():
        return _read(path, key)
    digests = model_digests(kit)
    statistics = measure(plan, kit, jobs)
    coefficients = fit(statistics, plan)
    if model_digests(kit) != digests:
        raise MismatchError("a model file changed during the measurement")
    pelgrom = Pelgrom(key, path, coefficients, True)
    checks = _checks(pelgrom, statistics)
    record = {
        "key": key,
        "command": "python3 -m domgm.mismatch",
        "domgm": domgm.__version__,
        "kit": str(build.kit_root(kit)),
        "models": digests,
        "plan": plan.definition(),
        "form": "sigma(dVGS)^2 = (A_VT^2 + A_beta(L)^2 / (gm/ID)^2) / (W L), "
                "A_beta(L)^2 = A_beta^2 + 2 sdl^2 Wf / L + 2 sdw^2 L / Wf",
        "coefficients": coefficients,
        "cases": statistics,
        "checks": checks,
        "processes": max(1, min(jobs or 1, len(plan.cases()))),
        "seconds": time.perf_counter() - started,
    }
    files.write_atomically(path, json.dumps(record, indent=1) + "\n")
    return Pelgrom(key, path, coefficients, True, record)


# ---- report ----------------------------------------------------------------
def main():
    pelgrom = load()
    print(f"{'built' if pelgrom.built else 'reused'} {pelgrom.path}")
    for device, row in pelgrom.coefficients.items():
        print(f"{device}: A_VT {row['a_vt_mv_um']:.3f} mV um, "
              f"A_beta {row['a_beta_pct_um']:.3f} % um, "
              f"sdl {row['sigma_dl_nm']:.2f} nm, sdw {row['sigma_dw_nm']:.2f} nm; "
              f"A_beta(0.5 um) {pelgrom.a_beta(device, 0.5):.3f}, "
              f"A_beta(3 um) {pelgrom.a_beta(device, 3.0):.3f} % um")
    if pelgrom.record and "checks" in pelgrom.record:
        for row in pelgrom.record["checks"]:
            print(f"  {row['case']:<46} predicted/measured "
                  + " ".join(f"{ratio:.3f}" for ratio in row["ratio"]))


if __name__ == "__main__":
    main()
