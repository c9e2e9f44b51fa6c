# ----------------------------------------------------------------------------
# miller.py  two-stage Miller op-amp: bias point and predictions
# ----------------------------------------------------------------------------
import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import root

from domgm.sizing.devices import DeviceError, curves
from domgm.sizing.network import Network

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

FINGER_WIDTH = 5.0
REFERENCE_FINGERS = 2
BIAS_CURRENT = 10e-6
VDD = 1.2
VCM = 0.4
LOAD_RESISTANCE = 5e3
LOAD_CAPACITANCE = 2e-12
HEADROOM = 0.05
BOLTZMANN = 1.380649e-23

FREQUENCIES = np.logspace(0, 10, 1001)
NOISE_FREQUENCY = 1e6
RIPPLE_FREQUENCY = 1e6


class ModelError(ValueError):
    pass


# ---- sizes -----------------------------------------------------------------
@dataclass(frozen=True)
class Design:
    """Sizes of miller_ota in unit fingers of 5 um and microns."""

    pair_fingers:   int
    pair_length:    float
    load_fingers:   int
    load_length:    float
    output_fingers: int
    output_length:  float
    tail_fingers:   int
    source_fingers: int
    source_length:  float
    cc_side:        float
    rz_length:      float
    rz_width:       float = 2.0

    def width(self, fingers):
        return FINGER_WIDTH * fingers

    def devices(self):
        """(name, model, role, L, fingers, d, g, s, b), as the schematic draws them."""
        return [
            ("M8", PMOS, "reference diode",      self.source_length, REFERENCE_FINGERS,   "IBIAS", "IBIAS", "VDD",  "VDD"),
            ("M5", PMOS, "tail source",          self.source_length, self.tail_fingers,   "TAIL",  "IBIAS", "VDD",  "VDD"),
            ("M7", PMOS, "output source",        self.source_length, self.source_fingers, "OUT",   "IBIAS", "VDD",  "VDD"),
            ("M1", PMOS, "input pair, INN side", self.pair_length,   self.pair_fingers,   "N1",    "INN",   "TAIL", "TAIL"),
            ("M2", PMOS, "input pair, INP side", self.pair_length,   self.pair_fingers,   "CC_A",  "INP",   "TAIL", "TAIL"),
            ("M3", NMOS, "load diode",           self.load_length,   self.load_fingers,   "N1",    "N1",    "VSS",  "VSS"),
            ("M4", NMOS, "load mirror",          self.load_length,   self.load_fingers,   "CC_A",  "N1",    "VSS",  "VSS"),
            ("M6", NMOS, "output stage",         self.output_length, self.output_fingers, "OUT",   "CC_A",  "VSS",  "VSS"),
        ]


@dataclass(frozen=True)
class Corner:
    name:        str
    process:     str
    temperature: float
    res:         str = "typ"
    cap:         str = "typ"

    @property
    def section(self):
        return f"mos_{self.process}"


# ---- bias point ------------------------------------------------------------
@dataclass
class OperatingPoint:
    corner:   Corner
    voltages: dict
    currents: dict
    points:   dict

    @property
    def supply_current(self):
        return self.currents["M5"] + self.currents["M7"] + self.currents["M8"]

    def headroom(self):
        """VDS - Vdsat - 50 mV of every device; negative breaks the rule."""
        return {name: point["vds"] - point["vdsat"] - HEADROOM for name, point in self.points.items()}


def operating_point(design, corner):
    """Bias of the unity-gain follower at VCM, solved on the table curves."""
    def device(model, length):
        return curves(model, corner.section, corner.temperature, length)

    source = device(PMOS, design.source_length)
    pair = device(PMOS, design.pair_length)
    load = device(NMOS, design.load_length)
    output = device(NMOS, design.output_length)
    width = design.width

    vsg8 = source.diode_vgs(BIAS_CURRENT / width(REFERENCE_FINGERS))

    def currents(x):
        tail, n1, cc_a, out = x
        return {
            "M5": width(design.tail_fingers) * source.id_w(vsg8, VDD - tail),
            "M7": width(design.source_fingers) * source.id_w(vsg8, VDD - out),
            "M1": width(design.pair_fingers) * pair.id_w(tail - out, tail - n1),
            "M2": width(design.pair_fingers) * pair.id_w(tail - VCM, tail - cc_a),
            "M3": width(design.load_fingers) * load.id_w(n1, n1),
            "M4": width(design.load_fingers) * load.id_w(n1, cc_a),
            "M6": width(design.output_fingers) * output.id_w(cc_a, out),
        }

    def residual(x):
        i = currents(x)
        scale = 1e-4
        return [(i["M1"] - i["M3"]) / scale,
                (i["M1"] + i["M2"] - i["M5"]) / scale,
                (i["M2"] - i["M4"]) / scale,
                (i["M6"] + (x[3] - VCM) / LOAD_RESISTANCE - i["M7"]) / scale]

    half = BIAS_CURRENT * design.tail_fingers / REFERENCE_FINGERS / 2
    try:
        vsg1 = pair.diode_vgs(half / width(design.pair_fingers))
        vgs3 = load.diode_vgs(half / width(design.load_fingers))
    except DeviceError as error:
        raise ModelError(str(error)) from None
    guess = [VCM + vsg1, vgs3, vgs3, VCM]
    solution = root(residual, guess, method="hybr", options={"xtol": 1e-10})
    if not solution.success or max(abs(value) for value in residual(solution.x)) > 1e-5:
        raise ModelError(f"{corner.name}: no bias point ({solution.message})")

    tail, n1, cc_a, out = (float(value) for value in solution.x)
    voltages = {"IBIAS": VDD - vsg8, "TAIL": tail, "N1": n1, "CC_A": cc_a, "OUT": out,
                "INN": out, "INP": VCM}
    biases = {
        "M8": (source, vsg8, vsg8),
        "M5": (source, vsg8, VDD - tail),
        "M7": (source, vsg8, VDD - out),
        "M1": (pair, tail - out, tail - n1),
        "M2": (pair, tail - VCM, tail - cc_a),
        "M3": (load, n1, n1),
        "M4": (load, n1, cc_a),
        "M6": (output, cc_a, out),
    }
    fingers = {name: count for name, _, _, _, count, *_ in design.devices()}
    points = {}
    try:
        for name, (table, vgs, vds) in biases.items():
            points[name] = table.point(vgs, vds)
    except DeviceError as error:
        raise ModelError(f"{corner.name}: {error}") from None
    currents_now = {name: points[name]["id_w"] * width(fingers[name]) for name in points}
    return OperatingPoint(corner, voltages, currents_now, points)


# ---- small-signal network --------------------------------------------------
NODES = ("TAIL", "N1", "CC_A", "CC_B", "OUT", "INN", "IBIAS", "INP", "VDD", "VSS")
RAILS = (("Vinp", "INP", "0"), ("Vvdd", "VDD", "0"), ("Vvss", "VSS", "0"))
PROBE = ("Vprobe", "INN", "OUT")


def network(design, op, rz, cc, load=(LOAD_RESISTANCE, LOAD_CAPACITANCE), extra_nodes=(),
            follower=True, capacitances=None, quiet_rails=False):
    """The op-amp with its load; with follower, Tian's probe joins OUT to INN.

    capacitances(model, point, fingers, temperature) corrects a table point
    to the device's own finger count.
    """
    # With quiet rails INP, VDD and VSS are folded into ground, which halves
    # the system for the loop gain alone.
    grounded = ("INP", "VDD", "VSS") if quiet_rails else ()
    sources = (() if quiet_rails else RAILS) + ((PROBE,) if follower else ())
    circuit = Network(NODES + tuple(extra_nodes), sources, grounded)
    for name, model, _, _, fingers, drain, gate, source, bulk in design.devices():
        point = op.points[name]
        if capacitances is not None:
            point = capacitances(model, point, fingers, op.corner.temperature)
        circuit.mos(drain, gate, source, bulk, point, design.width(fingers))
    circuit.resistor("CC_A", "CC_B", rz)
    circuit.capacitor("CC_B", "OUT", cc)
    if load is not None:
        circuit.resistor("OUT", "0", load[0])
        circuit.capacitor("OUT", "0", load[1])
    return circuit


# ---- batched loop gain -----------------------------------------------------
class Base:
    """The follower's matrices at one bias, without Rz and Cc, quiet rails."""

    def __init__(self, design, op, capacitances=None, load=(LOAD_RESISTANCE, LOAD_CAPACITANCE)):
        circuit = network(design, op, 1.0, 0.0, load=load, capacitances=capacitances, quiet_rails=True)
        self.rz_pattern = pattern(circuit, "CC_A", "CC_B")
        self.cc_pattern = pattern(circuit, "CC_B", "OUT")
        self.conductance = circuit.conductance - self.rz_pattern
        self.capacitance = circuit.capacitance
        size = self.conductance.shape[0]
        self.right = np.zeros((size, 2))
        self.right[circuit.sources["Vprobe"], 0] = 1.0
        self.right[circuit.nodes["OUT"], 1] = 1.0
        self.out, self.inn, self.probe = circuit.nodes["OUT"], circuit.nodes["INN"], circuit.sources["Vprobe"]

    def loop_gains(self, rz_values, cc_values, frequencies):
        """Loop gain for each (Rz, Cc) pair, shape (pairs, frequencies)."""
        conductance = self.conductance[None] + (1.0 / np.asarray(rz_values))[:, None, None] * self.rz_pattern[None]
        capacitance = self.capacitance[None] + np.asarray(cc_values)[:, None, None] * self.cc_pattern[None]
        omega = 2j * np.pi * np.asarray(frequencies)
        matrices = conductance[:, None] + omega[None, :, None, None] * capacitance[:, None]
        solution = np.linalg.solve(matrices, np.broadcast_to(self.right, matrices.shape[:2] + self.right.shape))
        v_out = solution[..., self.out, 0]
        v_inn = solution[..., self.inn, 0]
        i_inn = -solution[..., self.probe, 1]
        return -(v_out * (1 - i_inn) + i_inn * v_inn) / (v_inn + i_inn * (v_inn - v_out))


def pattern(circuit, plus, minus):
    matrix = np.zeros_like(circuit.conductance)
    a, b = circuit.nodes[plus], circuit.nodes[minus]
    matrix[a, a] += 1
    matrix[b, b] += 1
    matrix[a, b] -= 1
    matrix[b, a] -= 1
    return matrix


def dc_gain_db(design, op, capacitances=None, load_resistance=LOAD_RESISTANCE):
    """Loop gain of the follower at 1 Hz, where Rz and Cc do not matter."""
    loop = Base(design, op, capacitances, (load_resistance, 0.0)).loop_gains([1e3], [1e-12], [1.0])
    return 20 * math.log10(abs(loop[0, 0]))


def crossings(frequencies, loops):
    """DC gain (dB), unity-gain frequency (Hz) and margin (degrees) of each row.

    A row that never falls through unity gets NaN frequency and margin, and so
    does a loop whose gain at the lowest frequency is not positive, because
    the margin is read against that phase and would hide a feedback of the
    wrong sense.
    """
    magnitude = 20 * np.log10(np.abs(loops))
    phase = np.degrees(np.unwrap(np.angle(loops), axis=-1))
    falling = (magnitude[:, :-1] >= 0) & (magnitude[:, 1:] < 0)
    found = falling.any(axis=1)
    k = np.argmax(falling, axis=1)
    rows = np.arange(loops.shape[0])
    m0, m1 = magnitude[rows, k], magnitude[rows, k + 1]
    log_f = np.log10(frequencies)
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = m0 / (m0 - m1)
        unity = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
        unity_phase = phase[rows, k] + fraction * (phase[rows, k + 1] - phase[rows, k])
    margin = 180 + unity_phase - phase[:, 0]
    found &= loops[:, 0].real > 0
    unity[~found] = np.nan
    margin[~found] = np.nan
    return magnitude[:, 0], unity, margin


def input_noise(circuit, design, op, rz, frequency, temperature):
    """Input-referred density (V/sqrt(Hz)) of the follower from every noise source."""
    kelvin = temperature + 273.15
    closed = circuit.solve([frequency], {"Vinp": 1.0})
    gain = abs(closed["OUT"][0])
    total = 0.0
    for name, _, _, _, fingers, drain, gate, source, bulk in design.devices():
        point = op.points[name]
        density = (point["sid_w"] + point["sfl_w"] / frequency) * design.width(fingers)
        response = circuit.solve([frequency], {drain: -1.0, source: 1.0})
        total += abs(response["OUT"][0]) ** 2 * density
    for plus, minus, resistance in (("CC_A", "CC_B", rz), ("OUT", "0", LOAD_RESISTANCE)):
        excitation = {plus: 1.0} if minus == "0" else {plus: 1.0, minus: -1.0}
        response = circuit.solve([frequency], excitation)
        total += abs(response["OUT"][0]) ** 2 * 4 * BOLTZMANN * kelvin / resistance
    return math.sqrt(total) / gain


def rejection(circuit, source, frequency):
    """Rejection (dB) of a 1 V ripple on one rail at OUT of the follower."""
    response = circuit.solve([frequency], {source: 1.0})
    return -20 * math.log10(abs(response["OUT"][0]))


# ---- step response ---------------------------------------------------------
STEP = 0.4


def follower_slope(slew, unity, step=STEP):
    """20 to 80 % slope (V/s) of the follower's step, slewing at slew (V/s) and settling at unity (Hz).

    The output slews until its error has fallen to slew x tau, where the
    linear response of time constant tau = 1/(2 pi unity) is as fast, and
    then settles exponentially. Arrays are taken element by element.
    """
    slew, unity = np.asarray(slew, dtype=float), np.asarray(unity, dtype=float)
    if not (np.all(np.isfinite(slew)) and np.all(slew > 0) and np.all(np.isfinite(unity)) and np.all(unity > 0)):
        raise ModelError("the follower's slope needs a positive, finite slew rate and unity-gain frequency")
    tau = 1 / (2 * np.pi * unity)
    knee = np.clip(slew * tau, 0.2 * step, 0.8 * step)
    duration = (0.8 * step - knee) / slew + tau * np.log(knee / (0.2 * step))
    return 0.6 * step / duration


# ---- predictions -----------------------------------------------------------
@dataclass
class Prediction:
    dc_gain_db:       float
    ugb_mhz:          float
    pm_deg:           float
    en_1mhz_nv:       float
    idd_ua:           float
    psrr_1mhz_db:     float
    psrr_vss_1mhz_db: float
    sr_vus:           float
    dc_error_mv:      float
    headroom_mv:      float
    tail_v:           float

    def as_dict(self):
        return {name: round(value, 4) for name, value in asdict(self).items()}


def predict(design, op, rz, cc, capacitances=None):
    circuit = network(design, op, rz, cc, capacitances=capacitances)
    loop = Base(design, op, capacitances).loop_gains([rz], [cc], FREQUENCIES)
    gain_db, unity, margin = crossings(FREQUENCIES, loop)
    if math.isnan(unity[0]):
        raise ModelError(f"{op.corner.name}: the loop gain never falls through unity")
    noise = input_noise(circuit, design, op, rz, NOISE_FREQUENCY, op.corner.temperature)
    return prediction(circuit, op, (gain_db, unity, margin), noise, op.currents["M5"] / cc)


def prediction(circuit, op, loop, noise, slew):
    """Every predicted figure of a follower network, its loop read by crossings()."""
    gain_db, unity, margin = loop
    return Prediction(
        dc_gain_db=float(gain_db[0]),
        ugb_mhz=float(unity[0]) / 1e6,
        pm_deg=float(margin[0]),
        en_1mhz_nv=noise * 1e9,
        idd_ua=op.supply_current * 1e6,
        psrr_1mhz_db=rejection(circuit, "Vvdd", RIPPLE_FREQUENCY),
        psrr_vss_1mhz_db=rejection(circuit, "Vvss", RIPPLE_FREQUENCY),
        sr_vus=float(follower_slope(slew, unity[0])) / 1e6,
        dc_error_mv=abs(op.voltages["OUT"] - VCM) * 1e3,
        headroom_mv=min(op.headroom().values()) * 1e3,
        tail_v=op.voltages["TAIL"],
    )


def tia_error(design, op, rz, cc, tia, frequency, capacitances=None):
    """|20 log10 |Zt/Zt_ideal|| of the TIA network of domgm.tia around the op-amp."""
    circuit = network(design, op, rz, cc, load=(tia.load_resistance, tia.load_capacitance),
                      extra_nodes=("BB",), follower=False, capacitances=capacitances)
    return tia_network_error(circuit, tia, frequency)


def tia_network_error(circuit, tia, frequency):
    """The TIA error of an op-amp network that has a free node BB and no probe."""
    circuit.resistor("BB", "0", tia.source_resistance)
    circuit.capacitor("BB", "0", tia.baseband_capacitance)
    circuit.resistor("BB", "INN", tia.series_resistance)
    circuit.resistor("OUT", "INN", tia.feedback_resistance)
    circuit.capacitor("OUT", "INN", tia.feedback_capacitance)
    response = circuit.solve([frequency], {"BB": 1.0})
    source = 1 / (1 / tia.source_resistance + 2j * math.pi * frequency * tia.baseband_capacitance)
    ideal = -tia.feedback_impedance(frequency) * source / (source + tia.series_resistance)
    return abs(20 * math.log10(abs(response["OUT"][0] / ideal)))
