# ----------------------------------------------------------------------------
# slice.py  mixer and TIA slice sizing, prediction and check
# ----------------------------------------------------------------------------
import argparse
import cmath
import json
import math
import sys
from pathlib import Path

from scipy.optimize import brentq

from domgm import files, mixer, passives
from domgm import switch as switch_table
from domgm import spec as receiver
from domgm.report import ReportError, is_nominal, read_values

CELL          = "tia_slice"
GENERATOR     = "python3 -m domgm.slice size"
LIMITS        = Path(__file__).resolve().parents[1] / "signoff" / "tia_slice.limits.toml"
PHASES        = (0, 90, 180, 270)
RPPD_WIDTH    = 2.0
CMIM_SIDE_MAX = 75.0
GRID          = 0.005
S11_AGREEMENT = 2.0

# ---- bench -----------------------------------------------------------------
LO_HZ       = 900e6
OFFSET_HZ   = 0.5e6
AMPLITUDE_V = 4e-3
STEP_S      = 10e-12
WINDOW_S    = 2e-6
SETTLE_TAUS = 10
BIAS_A      = 10e-6


class SliceError(Exception):
    pass


def ports():
    return (["RF"] + [f"LO{phase}" for phase in PHASES] + ["VCM"]
            + [f"IB{phase}" for phase in PHASES] + [f"OUT{phase}" for phase in PHASES]
            + ["VDD", "VSS"])


# ---- inputs ----------------------------------------------------------------
def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise SliceError(f"cannot read the {what} {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SliceError(f"the {what} {path} is not valid JSON ({error})") from None


def read_corners(path=LIMITS):
    """Corners of the slice's locked limits, with their passive sections."""
    try:
        found = switch_table.read_corners(path)
    except switch_table.SwitchError as error:
        raise SliceError(str(error)) from None
    corners = {corner.name: {"process": corner.process, "temperature": int(corner.temperature),
                             "res": corner.res, "cap": corner.cap} for corner in found}
    if "tt" not in corners:
        raise SliceError(f"{path} names no tt corner")
    return corners


def switch_ron(switch, corner):
    try:
        value = float(switch["r_on_ohm"][corner])
    except (KeyError, TypeError, ValueError):
        raise SliceError(f"the switch table gives no r_on at {corner}") from None
    if not value > 0:
        raise SliceError(f"the switch table's r_on at {corner} is {value!r}")
    return value


def switch_drain(switch, corner, paths):
    """Capacitance at the RF node: one switch conducting, the others off."""
    try:
        on = float(switch["c_drain_on_ff_um"][corner])
        off = float(switch["c_drain_off_ff_um"][corner])
        width = float(switch["w_um"])
    except (KeyError, TypeError, ValueError):
        raise SliceError(f"the switch table gives no drain capacitance at {corner}") from None
    return width * (on + (paths - 1) * off) * 1e-15


def opamp_gain(opamp, corner):
    try:
        figures = opamp["predicted"][corner]
        return 10 ** (float(figures["dc_gain_db"]) / 20), float(figures["ugb_mhz"]) * 1e6
    except (KeyError, TypeError, ValueError):
        raise SliceError(f"the op-amp sizing predicts no dc_gain_db and ugb_mhz at {corner}") from None


# ---- passives --------------------------------------------------------------
def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rppd_for(values, ohm):
    """rppd of RPPD_WIDTH whose length gives ohm at typical, 27 C."""
    def excess(length):
        return values.resistance(RPPD_WIDTH, length, "typ", 27) - ohm
    low, high = passives.RPPD.length
    if excess(low) > 0 or excess(high) < 0:
        raise SliceError(f"no rppd of {RPPD_WIDTH:g} um width gives {ohm:.4g} ohm")
    length = snap(brentq(excess, low, high, xtol=1e-6))
    return {"w_um": RPPD_WIDTH, "l_um": length, "ohm": values.resistance(RPPD_WIDTH, length, "typ", 27)}


def cmim_for(values, farad):
    """Square cap_cmim devices in parallel (m of them) that give farad at typical."""
    largest = values.capacitance(CMIM_SIDE_MAX, CMIM_SIDE_MAX, "typ", 27)
    count = math.ceil(farad / largest * (1 - 1e-9))

    def excess(side):
        return count * values.capacitance(side, side, "typ", 27) - farad
    low = passives.CMIM.width[0]
    if excess(low) > 0:
        raise SliceError(f"{farad * 1e12:.4g} pF is below one cap_cmim of {low:g} um")
    side = snap(brentq(excess, low, CMIM_SIDE_MAX, xtol=1e-6))
    return {"w_um": side, "l_um": side, "m": count,
            "pf": count * values.capacitance(side, side, "typ", 27) * 1e12}


# ---- prediction ------------------------------------------------------------
def predict(frequency, lo, source, r_on, paths, c_rf, c_bb, r_series, r_f, c_f, a0, gbw):
    """S11 and the differential transimpedance of the slice at one RF frequency.

    The baseband node carries C_BB beside R_series into the TIA, whose input
    is Z_F/(1 + A). The switches' drain capacitance C_RF shunts the port. Of
    the current that enters the switches, one path's baseband node receives
    sqrt(gamma)/M of the share in the gamma Z_BB/M branch of Z_RF, the rest
    going to the harmonic shunt."""
    offset = frequency - lo
    omega = 2 * math.pi * offset
    gain = a0 / (1 + 1j * offset * a0 / gbw)
    z_f = r_f / (1 + 1j * omega * r_f * c_f)
    z_tia = r_series + z_f / (1 + gain)
    z_bb = 1 / (1j * omega * c_bb + 1 / z_tia)

    g = mixer.gamma(paths)
    branch = g * z_bb / paths
    shunt = g * (source + r_on) / (1 - g)
    z_rf = branch * shunt / (branch + shunt)
    z_mixer = r_on + z_rf
    z_port = 1 / (1 / z_mixer + 2j * math.pi * frequency * c_rf)
    reflection = (z_port - source) / (z_port + source)

    current_bb = z_port / z_mixer * math.sqrt(g) / paths * shunt / (branch + shunt)
    current_tia = current_bb * z_bb / z_tia
    out = current_tia * z_f * gain / (1 + gain)
    return {"s11_db": 20 * math.log10(abs(reflection)),
            "zt_dbohm": 20 * math.log10(2 * abs(out)),
            "z_port_ohm": [z_port.real, z_port.imag]}


def settling_time(c_bb, r_src, r_series, r_f, c_f, a0):
    """Longest time constant of the baseband network, C_BB across R_src and
    the TIA branch, or R_F C_F."""
    branch = r_series + r_f / (1 + a0)
    return max(c_bb * r_src * branch / (r_src + branch), r_f * c_f)


# ---- sizing ----------------------------------------------------------------
def size(spec_path, switch_path, opamp_path, limits=LIMITS, values=None):
    loaded = receiver.load(spec_path)
    inputs, baseband = loaded.values, loaded.baseband
    if inputs["differential"]:
        raise SliceError("the slice is drawn single-ended; the spec asks for a differential mixer")
    paths = inputs["paths"]
    if paths != len(PHASES):
        raise SliceError(f"the slice is drawn with {len(PHASES)} paths; the spec asks for {paths}")

    switch = read_json(switch_path, "switch table")
    opamp = read_json(opamp_path, "op-amp sizing")
    if opamp.get("cell") != "miller_ota":
        raise SliceError(f"{opamp_path} is not the sizing of miller_ota")
    corners = read_corners(limits)
    values = values or passives.load()

    r_series = rppd_for(values, baseband["r_series"])
    r_f = rppd_for(values, inputs["tia_feedback_ohm"])
    c_bb = cmim_for(values, baseband["c_bb"])
    c_f = cmim_for(values, baseband["c_f"])
    source = inputs["source_resistance_ohm"]
    rf_hz = LO_HZ + OFFSET_HZ

    predicted = {}
    for name, corner in corners.items():
        temperature = corner["temperature"]
        a0, gbw = opamp_gain(opamp, name)
        parts = {
            "c_bb":     c_bb["m"] * values.capacitance(c_bb["w_um"], c_bb["l_um"], corner["cap"], temperature),
            "r_series": values.resistance(RPPD_WIDTH, r_series["l_um"], corner["res"], temperature),
            "r_f":      values.resistance(RPPD_WIDTH, r_f["l_um"], corner["res"], temperature),
            "c_f":      c_f["m"] * values.capacitance(c_f["w_um"], c_f["l_um"], corner["cap"], temperature),
        }
        r_on = switch_ron(switch, name)
        c_rf = switch_drain(switch, name, paths)
        figures = predict(rf_hz, LO_HZ, source, r_on, paths, c_rf=c_rf, a0=a0, gbw=gbw, **parts)
        predicted[name] = {"r_on_ohm": r_on, "c_rf_pf": c_rf * 1e12, **figures}

    a0, _ = opamp_gain(opamp, "tt")
    tau = settling_time(baseband["c_bb"], baseband["r_src"], baseband["r_series"],
                        inputs["tia_feedback_ohm"], baseband["c_f"], a0)
    settle = math.ceil(SETTLE_TAUS * tau / WINDOW_S * 4) * WINDOW_S / 4
    return {
        "cell": CELL,
        "source": f"{GENERATOR} {loaded.path}",
        "ports": ports(),
        "paths": paths,
        "phases": list(PHASES),
        "finger_width_um": switch["finger_width_um"],
        "switch": {key: switch[key] for key in ("model", "l_um", "fingers", "w_um")},
        "r_series": r_series,
        "r_f": r_f,
        "c_bb": c_bb,
        "c_f": c_f,
        "opamp": "miller_ota",
        "bench": {
            "lo_hz": LO_HZ, "rf_hz": rf_hz, "source_ohm": source, "amplitude_v": AMPLITUDE_V,
            "vcm_v": inputs["vcm_v"], "bias_a": BIAS_A, "step_s": STEP_S, "tau_s": tau,
            "settle_s": settle, "window_s": WINDOW_S, "stop_s": settle + WINDOW_S,
        },
        "predicted": predicted,
    }


# ---- check -----------------------------------------------------------------
def read_figures(path, corner="tt"):
    try:
        table = read_values(path)
        table = table[(table["corner"] == corner) & (table["statistic"] == "")
                      & (table["sample"] == "")]
        table = table[[is_nominal(bias) for bias in table["bias"]]]
    except ReportError as error:
        raise SliceError(f"cannot read the simulated figures: {error}") from None
    figures = {}
    for row in ("s11", "transimpedance"):
        found = table[table["row"] == row]["value"]
        if len(found) != 1:
            raise SliceError(f"{path} gives no single {row} at {corner}")
        figures[row] = float(found.iloc[0])
    return figures


def check(sizing_path, values_path, corner="tt"):
    """Prediction beside simulation; True when S11 agrees within S11_AGREEMENT."""
    sizing = read_json(sizing_path, "slice sizing")
    try:
        predicted = sizing["predicted"][corner]
    except (KeyError, TypeError):
        raise SliceError(f"{sizing_path} predicts nothing at {corner}") from None
    simulated = read_figures(values_path, corner)
    rows = [("s11", "S11 (dB)", predicted["s11_db"], simulated["s11"]),
            ("transimpedance", "transimpedance (dBohm)", predicted["zt_dbohm"], simulated["transimpedance"])]
    print(f"{'figure':<24}{'predicted':>11}{'simulated':>11}{'difference':>12}")
    for _, title, guess, value in rows:
        print(f"{title:<24}{guess:>11.2f}{value:>11.2f}{value - guess:>+12.2f}")
    difference = simulated["s11"] - predicted["s11_db"]
    agrees = abs(difference) <= S11_AGREEMENT
    verdict = "within" if agrees else "outside"
    print(f"slice check: S11 {verdict} {S11_AGREEMENT:g} dB of the prediction at {corner} "
          f"({difference:+.2f} dB)")
    return agrees


# ---- command ---------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m domgm.slice",
                                     description="Size the mixer and TIA slice, or check its prediction.")
    commands = parser.add_subparsers(dest="command", required=True)
    sizer = commands.add_parser("size", help="write the slice's sizing.json")
    sizer.add_argument("spec", help="receiver spec (YAML)")
    sizer.add_argument("--switch", required=True, help="switch.json of python3 -m domgm.switch")
    sizer.add_argument("--opamp", required=True, help="sizing.json of miller_ota")
    sizer.add_argument("--out", required=True, help="sizing.json to write")
    checker = commands.add_parser("check", help="compare the predicted and simulated figures at tt")
    checker.add_argument("sizing", help="sizing.json of the slice")
    checker.add_argument("values", help="spec/values.csv of the slice's sign-off run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "size":
            record = size(arguments.spec, arguments.switch, arguments.opamp)
            files.write_atomically(Path(arguments.out), json.dumps(record, indent=2) + "\n")
            print(f"slice: wrote {arguments.out}")
            return 0
        return 0 if check(arguments.sizing, arguments.values) else 1
    except (SliceError, receiver.SpecError, passives.PassiveError) as error:
        print(f"slice: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
