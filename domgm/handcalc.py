# ----------------------------------------------------------------------------
# handcalc.py  Miller op-amp hand calculation from device points
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from domgm import schematic

BOLTZMANN = 1.380649e-23
VDD = 1.2
VCM = 0.4
IBIAS = 10e-6
LOAD_R = 5e3
LOAD_C = 2e-12

# ---- corners ---------------------------------------------------------------
# name, MOS section, temperature, resistor and capacitor sections
CORNERS = [
    ("tt",      "tt", 27,  "typ", "typ"),
    ("ss_cold", "ss", -40, "wcs", "wcs"),
    ("ss_hot",  "ss", 85,  "wcs", "wcs"),
    ("ff_cold", "ff", -40, "bcs", "bcs"),
    ("ff_hot",  "ff", 85,  "bcs", "bcs"),
]
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_HEAD = 35e-6
CMIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
# cap_cmim takes w and l in um, so both coefficients are per um
CMIM_EDGE = 40e-18

# ngspice starts two OpenMP threads unless num_threads is set before the deck is read
SINGLE_THREAD = "\nset num_threads=1\n"

QUANTITIES = ["ids", "gm", "gds", "vth", "vdss", "cgs", "cgsol", "cgd",
              "cgdol", "cdd", "cjd", "sid", "sfl"]


class CalcError(RuntimeError):
    pass


# ---- single-device sweep ---------------------------------------------------
def sweep_deck(device, corner, bias):
    """Deck sweeping VGS of one device at fixed VDS and VSB (magnitudes)."""
    polarity = 1 if device["model"] == "sg13_lv_nmos" else -1
    width = device["fingers"] * device["width_um"]
    instance = "n.x1.n" + device["model"]
    saves = " ".join(f"@{instance}[{q}]" for q in QUANTITIES)
    columns = " ".join(f"@{instance}[{q}]" for q in QUANTITIES)
    return f"""* single-device sweep {device['name']} {corner[0]}
.lib cornerMOSlv.lib mos_{corner[1]}
.temp {corner[2]}
Vd d 0 {polarity * bias['vds']}
Vg g 0 0
Vs s 0 0
Vb b 0 {-polarity * bias['vsb']}
X1 d g s b {device['model']} w={width}u l={device['l_um']}u ng={device['fingers']}
.control
set wr_singlescale
set wr_vecnames
save {saves}
dc Vg 0 {polarity * VDD} {polarity * 0.001}
wrdata sweep.txt {columns}
.endc
.end
"""


def run_sweep(device, corner, bias, workdir):
    os.makedirs(workdir, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    spiceinit = kit / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.exists():
        raise CalcError(f"missing {spiceinit}")
    Path(workdir, ".spiceinit").write_text(spiceinit.read_text() + SINGLE_THREAD)
    Path(workdir, "sweep.sp").write_text(sweep_deck(device, corner, bias))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    Path(workdir, "sweep.log").write_text(log)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise CalcError(f"ngspice failed on {device['name']} at {corner[0]}, see {workdir}/sweep.log")
    return parse_sweep(Path(workdir, "sweep.txt").read_text(), f"{device['name']} at {corner[0]}")


def parse_sweep(text, label):
    rows = []
    for line in text.split("\n")[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != len(QUANTITIES) + 1:
                raise ValueError
            values = [abs(float(x)) for x in fields]
        except ValueError:
            raise CalcError(f"unparsed sweep line for {label}: {line!r}") from None
        rows.append(dict(zip(["vgs"] + QUANTITIES, values)))
    if len(rows) < 100:
        raise CalcError(f"short sweep for {label}")
    return rows


def at_current(rows, current):
    """Operating point at a drain current, linear between sweep points."""
    for low, high in zip(rows, rows[1:]):
        if low["ids"] <= current <= high["ids"]:
            t = (current - low["ids"]) / (high["ids"] - low["ids"])
            return {k: low[k] + t * (high[k] - low[k]) for k in low}
    raise CalcError(f"current {current:.3e} A is outside the sweep")


# ---- operating points ------------------------------------------------------
def device_points(sizing, corner, workroot):
    """Each device at its own bias, found one device at a time."""
    devices = {d["name"]: dict(d, width_um=sizing["finger_width_um"]) for d in sizing["devices"]}
    ratio = IBIAS / devices["M8"]["fingers"]
    tail = ratio * devices["M5"]["fingers"]
    output = ratio * devices["M7"]["fingers"]
    points = {}

    def solve(name, current, vds, vsb=0.0):
        rows = run_sweep(devices[name], corner, {"vds": vds, "vsb": vsb},
                         os.path.join(workroot, f"{corner[0]}_{name}"))
        points[name] = at_current(rows, current)
        points[name]["vds"] = vds
        return points[name]

    # reference diode, iterated once for VDS = VGS
    guess = solve("M8", IBIAS, 0.6)
    solve("M8", IBIAS, guess["vgs"])

    # first stage
    load = solve("M3", tail / 2, 0.45)
    load = solve("M3", tail / 2, load["vgs"])
    pair = solve("M1", tail / 2, 0.5)
    source = VCM + pair["vgs"]
    pair = solve("M1", tail / 2, source - load["vgs"])
    points["M2"] = dict(pair)
    points["M4"] = dict(load)

    # sources and output stage
    solve("M5", tail, VDD - source)
    solve("M7", output, VDD - VCM)
    solve("M6", output, VCM)
    return points, tail, output


# ---- figures ---------------------------------------------------------------
def resistor_value(rz, corner):
    return (RPPD_SHEET[corner[3]] * rz["l_um"] / rz["w_um"]
            + 2 * RPPD_HEAD / (rz["w_um"] * 1e-6))


def capacitor_value(cc, corner):
    return (CMIM_AREA[corner[4]] * cc["w_um"] * cc["l_um"]
            + CMIM_EDGE * 2 * (cc["w_um"] + cc["l_um"]))


def figures(sizing, corner, points, tail, output):
    p = points
    rz = resistor_value(sizing["rz"], corner)
    cc = capacitor_value(sizing["cc"], corner)

    def drain_cap(point):
        return point["cdd"] + point["cjd"] + point["cgdol"]

    gm1, gm3, gm6 = p["M2"]["gm"], p["M3"]["gm"], p["M6"]["gm"]
    stage1 = gm1 / (p["M2"]["gds"] + p["M4"]["gds"])
    stage2 = gm6 / (p["M6"]["gds"] + p["M7"]["gds"] + 1 / LOAD_R)
    c1 = drain_cap(p["M2"]) + drain_cap(p["M4"]) + p["M6"]["cgs"] + p["M6"]["cgsol"]
    c2 = LOAD_C + drain_cap(p["M6"]) + drain_cap(p["M7"])
    cm = (p["M3"]["cgs"] + p["M3"]["cgsol"] + p["M4"]["cgs"] + p["M4"]["cgsol"]
          + drain_cap(p["M1"]) + drain_cap(p["M3"]))
    gbw = gm1 / (2 * math.pi * cc)
    output_pole = gm6 * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2)))
    mirror_pole = gm3 / (2 * math.pi * cm)
    zero_resistance = rz - 1 / gm6
    zero = 1 / (2 * math.pi * cc * zero_resistance) if zero_resistance != 0 else math.inf

    # unity-gain frequency of the pole-zero model, found by bisection
    a0 = stage1 * stage2
    dominant = gbw / a0

    def magnitude(f):
        value = a0 / abs(1 + 1j * f / dominant) / abs(1 + 1j * f / output_pole)
        value *= abs(1 + 1j * f / (2 * mirror_pole)) / abs(1 + 1j * f / mirror_pole)
        return value * abs(1 + 1j * f / zero)

    low, high = dominant, 100 * gbw
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    ugb = low
    phase = (-math.degrees(math.atan(ugb / dominant)) - math.degrees(math.atan(ugb / output_pole))
             - math.degrees(math.atan(ugb / mirror_pole)) + math.degrees(math.atan(ugb / (2 * mirror_pole)))
             + math.degrees(math.atan(ugb / zero)))
    frequency = 1e6
    noise = 2 * (p["M2"]["sid"] + p["M4"]["sid"] + (p["M2"]["sfl"] + p["M4"]["sfl"]) / frequency) / gm1 ** 2
    return {
        "corner": corner[0],
        "dc_gain_db": 20 * math.log10(a0),
        "stage1_db": 20 * math.log10(stage1),
        "stage2_db": 20 * math.log10(stage2),
        "gbw_mhz": gbw / 1e6,
        "ugb_mhz": ugb / 1e6,
        "output_pole_mhz": output_pole / 1e6,
        "mirror_pole_mhz": mirror_pole / 1e6,
        "zero_mhz": zero / 1e6,
        "pm_deg": 180 + phase,
        "en_1mhz_nv": math.sqrt(noise) * 1e9,
        "idd_ua": (IBIAS + tail + output) * 1e6,
        "rz_ohm": rz,
        "cc_pf": cc * 1e12,
        "tail_v": VCM + p["M1"]["vgs"],
        "tail_headroom_mv": (VDD - VCM - p["M1"]["vgs"] - p["M5"]["vdss"]) * 1e3,
    }


def operating_table(points):
    rows = []
    for name in sorted(points):
        q = points[name]
        rows.append({"device": name, "id_ua": q["ids"] * 1e6, "vgs_v": q["vgs"], "vds_v": q["vds"],
                     "vth_v": q["vth"], "vdsat_v": q["vdss"], "gm_ms": q["gm"] * 1e3,
                     "gm_id": q["gm"] / q["ids"], "gds_us": q["gds"] * 1e6})
    return rows


# ---- command ---------------------------------------------------------------
def load_sizing(path):
    try:
        return schematic.load_sizing(path)
    except schematic.SizingError as error:
        raise CalcError(str(error)) from None


def calculate(sizing_path, workroot, jobs, corners=CORNERS):
    sizing = load_sizing(sizing_path)

    def one(corner):
        points, tail, output = device_points(sizing, corner, workroot)
        return figures(sizing, corner, points, tail, output), operating_table(points)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, corners))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m domgm.handcalc")
    parser.add_argument("sizing", nargs="?", default="design/miller_ota/sizing.json")
    parser.add_argument("--jobs", type=int, default=min(5, os.cpu_count() or 1))
    parser.add_argument("--corner", action="append", choices=[c[0] for c in CORNERS],
                        help="one corner; repeat for more (default: all five)")
    parser.add_argument("--json", help="write the results here")
    args = parser.parse_args(argv)
    corners = [c for c in CORNERS if not args.corner or c[0] in args.corner]
    workroot = tempfile.mkdtemp(prefix="handcalc_")
    try:
        results = calculate(args.sizing, workroot, args.jobs, corners)
    except CalcError as error:
        print(f"handcalc: {error}", file=sys.stderr)
        return 1
    names = ["dc_gain_db", "stage1_db", "stage2_db", "gbw_mhz", "ugb_mhz", "output_pole_mhz",
             "mirror_pole_mhz", "zero_mhz", "pm_deg", "en_1mhz_nv", "idd_ua", "rz_ohm", "cc_pf",
             "tail_v", "tail_headroom_mv"]
    print("| figure | " + " | ".join(r[0]["corner"] for r in results) + " |")
    print("|---|" + "---|" * len(results))
    for name in names:
        print(f"| {name} | " + " | ".join(f"{r[0][name]:.2f}" for r in results) + " |")
    for figure_row, table in results:
        print(f"\nOperating points at {figure_row['corner']}:\n")
        print("| device | ID uA | VGS V | VDS V | VT V | Vdsat V | gm mS | gm/ID | gds uS |")
        print("|---|---|---|---|---|---|---|---|---|")
        for row in table:
            print(f"| {row['device']} | {row['id_ua']:.1f} | {row['vgs_v']:.3f} | {row['vds_v']:.3f} | "
                  f"{row['vth_v']:.3f} | {row['vdsat_v']:.3f} | {row['gm_ms']:.3f} | {row['gm_id']:.1f} | "
                  f"{row['gds_us']:.2f} |")
    if args.json:
        Path(args.json).write_text(json.dumps([r[0] for r in results], indent=1))
    shutil.rmtree(workroot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
