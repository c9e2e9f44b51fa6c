# ----------------------------------------------------------------------------
# folded.py  PMOS-input folded cascode: bias point and predictions
# ----------------------------------------------------------------------------
import itertools
import math
from dataclasses import dataclass

from scipy.optimize import root

from domgm.mismatch import MismatchError
from domgm.sizing import limits as limits_file
from domgm.sizing import miller
from domgm.sizing.devices import DeviceError, body_curves
from domgm.sizing.miller import (BIAS_CURRENT, BOLTZMANN, FINGER_WIDTH, FREQUENCIES, HEADROOM,
                                 LOAD_CAPACITANCE, LOAD_RESISTANCE, NMOS, NOISE_FREQUENCY, PMOS,
                                 REFERENCE_FINGERS, VCM, VDD, ModelError,
                                 OperatingPoint, crossings, prediction, tia_network_error)
from domgm.sizing.network import Network
from domgm.sizing.search import Evaluation

BIAS_FINGERS = 2
DIODE_FINGERS = 1


# ---- sizes -----------------------------------------------------------------
@dataclass(frozen=True)
class Design:
    """Sizes of folded_ota in unit fingers of 5 um and microns.

    Each folding sink carries the mirror of the 10 uA VBN branch, half the
    tail current plus the cascode branch's own.
    """

    pair_fingers:    int
    pair_length:     float
    tail_fingers:    int
    branch_fingers:  int
    sink_length:     float
    cascode_fingers: int
    cascode_length:  float
    mirror_fingers:  int
    mirror_length:   float
    pcascode_fingers: int
    pcascode_length: float
    vcn_fingers:     int
    vcp_length:      float
    vcn_length:      float
    source_length:   float = 1.0

    @property
    def sink_fingers(self):
        return self.tail_fingers // 2 + self.branch_fingers

    def width(self, fingers):
        return FINGER_WIDTH * fingers

    def devices(self):
        """(name, model, role, L, fingers, d, g, s, b), as the schematic draws them."""
        source, sink = self.source_length, self.sink_length
        return [
            ("M8",  PMOS, "reference diode",      source, REFERENCE_FINGERS, "IBIAS", "IBIAS", "VDD",  "VDD"),
            ("M5",  PMOS, "tail source",          source, self.tail_fingers, "TAIL",  "IBIAS", "VDD",  "VDD"),
            ("M1",  PMOS, "input pair, INP side", self.pair_length, self.pair_fingers, "F1", "INP", "TAIL", "TAIL"),
            ("M2",  PMOS, "input pair, INN side", self.pair_length, self.pair_fingers, "F2", "INN", "TAIL", "TAIL"),
            ("M3",  NMOS, "folding sink",         sink, self.sink_fingers, "F1", "VBN", "VSS", "VSS"),
            ("M4",  NMOS, "folding sink",         sink, self.sink_fingers, "F2", "VBN", "VSS", "VSS"),
            ("M9",  NMOS, "NMOS cascode",         self.cascode_length, self.cascode_fingers, "X", "VCN", "F1", "VSS"),
            ("M10", NMOS, "NMOS cascode",         self.cascode_length, self.cascode_fingers, "OUT", "VCN", "F2", "VSS"),
            ("M11", PMOS, "mirror, diode side",   self.mirror_length, self.mirror_fingers, "P1", "X", "VDD", "VDD"),
            ("M12", PMOS, "mirror, output side",  self.mirror_length, self.mirror_fingers, "P2", "X", "VDD", "VDD"),
            ("M13", PMOS, "PMOS cascode",         self.pcascode_length, self.pcascode_fingers, "X", "VCP", "P1", "VDD"),
            ("M14", PMOS, "PMOS cascode",         self.pcascode_length, self.pcascode_fingers, "OUT", "VCP", "P2", "VDD"),
            ("M15", PMOS, "bias source for VBN",  source, BIAS_FINGERS, "VBN", "IBIAS", "VDD", "VDD"),
            ("M16", NMOS, "VBN diode",            sink, BIAS_FINGERS, "VBN", "VBN", "VSS", "VSS"),
            ("M17", PMOS, "bias source for VCN",  source, self.vcn_fingers, "VCN", "IBIAS", "VDD", "VDD"),
            ("M18", NMOS, "VCN diode",            self.vcn_length, DIODE_FINGERS, "VCN", "VCN", "VSS", "VSS"),
            ("M19", NMOS, "bias sink for VCP",    sink, BIAS_FINGERS, "VCP", "VBN", "VSS", "VSS"),
            ("M20", PMOS, "VCP diode",            self.vcp_length, DIODE_FINGERS, "VCP", "VCP", "VDD", "VDD"),
        ]


UNKNOWNS = ("IBIAS", "TAIL", "F1", "F2", "X", "OUT", "P1", "P2", "VBN", "VCN", "VCP")


# ---- bias point ------------------------------------------------------------
def device_current(table, model, width, voltages, drain, gate, source, bulk):
    """Current into the drain (NMOS) or out of it (PMOS), any polarity of VDS."""
    v = voltages
    sign = 1.0 if model == NMOS else -1.0
    vgs, vds, vsb = (sign * (v[gate] - v[source]), sign * (v[drain] - v[source]),
                     sign * (v[source] - v[bulk]))
    if vds >= 0:
        return width * table.id_w(vgs, vds, max(vsb, 0.0))
    vgd, vdb = sign * (v[gate] - v[drain]), sign * (v[drain] - v[bulk])
    return -width * table.id_w(vgd, -vds, max(vdb, 0.0))


def operating_point(design, corner):
    """Bias of the unity-gain follower at VCM, solved by KCL on the table curves."""
    devices = design.devices()
    tables = {name: body_curves(model, corner.section, corner.temperature, length)
              for name, model, _, length, *_ in devices}

    def voltages(x):
        values = dict(zip(UNKNOWNS, x))
        values.update(VDD=VDD, VSS=0.0, INP=VCM, INN=values["OUT"])
        return values

    def currents(x):
        v = voltages(x)
        return {name: device_current(tables[name], model, design.width(fingers), v, d, g, s, b)
                for name, model, _, _, fingers, d, g, s, b in devices}

    def residual(x):
        v, i = voltages(x), currents(x)
        balance = {node: 0.0 for node in UNKNOWNS}
        for name, model, _, _, _, d, g, s, b in devices:
            # current flowing from the drain node to the source node
            flow = i[name] if model == NMOS else -i[name]
            if d in balance:
                balance[d] -= flow
            if s in balance:
                balance[s] += flow
        balance["IBIAS"] -= BIAS_CURRENT
        balance["OUT"] -= (v["OUT"] - VCM) / LOAD_RESISTANCE
        return [balance[node] / 1e-5 for node in UNKNOWNS]

    try:
        guess = initial_guess(design, corner)
    except DeviceError as error:
        raise ModelError(f"{corner.name}: {error}") from None
    solution = root(residual, guess, method="hybr", options={"xtol": 1e-11})
    if not solution.success:
        solution = root(residual, guess, method="lm", options={"xtol": 1e-12, "ftol": 1e-12})
    if max(abs(value) for value in residual(solution.x)) > 1e-4:
        raise ModelError(f"{corner.name}: no bias point ({solution.message})")

    v = voltages(solution.x)
    points = {}
    try:
        for name, model, _, _, _, d, g, s, b in devices:
            sign = 1.0 if model == NMOS else -1.0
            points[name] = tables[name].point(sign * (v[g] - v[s]), sign * (v[d] - v[s]),
                                              max(sign * (v[s] - v[b]), 0.0))
    except DeviceError as error:
        raise ModelError(f"{corner.name}: {error}") from None
    fingers = {name: count for name, _, _, _, count, *_ in devices}
    currents_now = {name: points[name]["id_w"] * design.width(fingers[name]) for name in points}
    return FoldedPoint(corner, {node: float(value) for node, value in v.items()}, currents_now, points)


def initial_guess(design, corner):
    def diode(model, length, current, fingers):
        table = body_curves(model, corner.section, corner.temperature, length)
        low, high = 0.05, 1.2
        for _ in range(60):
            middle = (low + high) / 2
            if table.id_w(middle, middle) * design.width(fingers) < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    half = BIAS_CURRENT * design.tail_fingers / REFERENCE_FINGERS / 2
    branch = BIAS_CURRENT * design.branch_fingers / REFERENCE_FINGERS
    vsg8 = diode(PMOS, design.source_length, BIAS_CURRENT, REFERENCE_FINGERS)
    vsg1 = diode(PMOS, design.pair_length, half, design.pair_fingers)
    vsg11 = diode(PMOS, design.mirror_length, branch, design.mirror_fingers)
    guess = {
        "IBIAS": VDD - vsg8, "TAIL": VCM + vsg1, "F1": 0.25, "F2": 0.25,
        "X": VDD - vsg11 - 0.2, "OUT": VCM, "P1": VDD - 0.25, "P2": VDD - 0.25,
        "VBN": diode(NMOS, design.sink_length, BIAS_CURRENT, BIAS_FINGERS),
        "VCN": diode(NMOS, design.vcn_length, BIAS_CURRENT * design.vcn_fingers / REFERENCE_FINGERS,
                     DIODE_FINGERS),
        "VCP": VDD - diode(PMOS, design.vcp_length, BIAS_CURRENT, DIODE_FINGERS),
    }
    return [guess[node] for node in UNKNOWNS]


# The folded cascode's own rule: the output branch holds two Vdsat below OUT
# and two above, each stack with 50 mV to spare, and every device of the
# signal path stays in saturation. The bias branches are diodes.
SIGNAL_PATH = ("M5", "M1", "M2", "M3", "M4", "M9", "M10", "M11", "M12", "M13", "M14")


class FoldedPoint(OperatingPoint):
    def headroom(self):
        points, out = self.points, self.voltages["OUT"]
        margins = {name: points[name]["vds"] - points[name]["vdsat"] for name in SIGNAL_PATH}
        margins["output stack to VSS"] = out - points["M4"]["vdsat"] - points["M10"]["vdsat"] - HEADROOM
        margins["output stack to VDD"] = (VDD - out - points["M12"]["vdsat"] - points["M14"]["vdsat"]
                                          - HEADROOM)
        return margins

    @property
    def supply_current(self):
        sources = ("M8", "M5", "M11", "M12", "M15", "M17", "M20")
        return sum(self.currents[name] for name in sources)


# ---- small-signal network --------------------------------------------------
NODES = UNKNOWNS + ("INN", "INP", "VDD", "VSS")


def network(design, op, load=(LOAD_RESISTANCE, LOAD_CAPACITANCE), extra_nodes=(), follower=True,
            capacitances=None):
    sources = miller.RAILS + ((miller.PROBE,) if follower else ())
    circuit = Network(NODES + tuple(extra_nodes), sources)
    for name, model, _, _, fingers, drain, gate, source, bulk in design.devices():
        point = op.points[name]
        if capacitances is not None:
            point = capacitances(model, point, fingers, op.corner.temperature)
        circuit.mos(drain, gate, source, bulk, point, design.width(fingers))
    if load is not None:
        circuit.resistor("OUT", "0", load[0])
        circuit.capacitor("OUT", "0", load[1])
    return circuit


def loop_gain(circuit, frequencies):
    """Tian's return ratio at INN, as the ac bench reads it."""
    voltage = circuit.solve(frequencies, {"Vprobe": 1.0})
    current = circuit.solve(frequencies, {"OUT": 1.0})
    v_out, v_inn = voltage["OUT"], voltage["INN"]
    i_inn = -current["Vprobe"]
    return -(v_out * (1 - i_inn) + i_inn * v_inn) / (v_inn + i_inn * (v_inn - v_out))


def input_noise(circuit, design, op, frequency):
    kelvin = op.corner.temperature + 273.15
    gain = abs(circuit.solve([frequency], {"Vinp": 1.0})["OUT"][0])
    total = 0.0
    for name, _, _, _, fingers, drain, _, source, _ in design.devices():
        point = op.points[name]
        density = (point["sid_w"] + point["sfl_w"] / frequency) * design.width(fingers)
        total += abs(circuit.solve([frequency], {drain: -1.0, source: 1.0})["OUT"][0]) ** 2 * density
    total += abs(circuit.solve([frequency], {"OUT": 1.0})["OUT"][0]) ** 2 * 4 * BOLTZMANN * kelvin / LOAD_RESISTANCE
    return math.sqrt(total) / gain


def predict(design, op, capacitances=None):
    circuit = network(design, op, capacitances=capacitances)
    gain_db, unity, margin = crossings(FREQUENCIES, loop_gain(circuit, FREQUENCIES)[None, :])
    if math.isnan(unity[0]):
        raise ModelError(f"{op.corner.name}: the loop gain never falls through unity")
    # With the tail steered to one side, the output gets at most the smaller
    # of the tail and the folding sink's current, in either direction.
    slew = min(op.currents["M5"], op.currents["M3"]) / LOAD_CAPACITANCE
    return prediction(circuit, op, (gain_db, unity, margin), input_noise(circuit, design, op, NOISE_FREQUENCY),
                      slew)


def tia_error(design, op, tia, frequency, capacitances=None):
    """|20 log10 |Zt/Zt_ideal|| of the TIA network of domgm.tia around the op-amp."""
    circuit = network(design, op, load=(tia.load_resistance, tia.load_capacitance),
                      extra_nodes=("BB",), follower=False, capacitances=capacitances)
    return tia_network_error(circuit, tia, frequency)


def offset_sigma(pelgrom, design, op):
    """Input-referred sigma of the pair, the folding sinks and the mirror."""
    def sigma(name, model):
        point = op.points[name]
        fingers = {device: count for device, _, _, _, count, *_ in design.devices()}[name]
        gm = point["gm_w"] * design.width(fingers)
        return pelgrom.sigma_vgs(model, fingers, point["length"], point["gm_id"]), gm

    pair, gm1 = sigma("M1", PMOS)
    sink, gm3 = sigma("M3", NMOS)
    mirror, gm11 = sigma("M11", PMOS)
    return math.sqrt(pair ** 2 + (gm3 / gm1 * sink) ** 2 + (gm11 / gm1 * mirror) ** 2)




# ---- search ----------------------------------------------------------------
# Every axis is walked in the order written, so the first of equal designs wins.
GRID = (
    ("pair_fingers",     (32, 48, 64)),
    ("pair_length",      (0.5,)),
    ("tail_fingers",     (32, 40, 48)),
    ("branch_fingers",   (6, 10, 14)),
    ("sink_length",      (1.0, 2.0)),
    ("cascode_fingers",  (32, 64)),
    ("cascode_length",   (0.5,)),
    ("mirror_fingers",   (2, 4)),
    ("mirror_length",    (2.0,)),
    ("pcascode_fingers", (16, 32)),
    ("pcascode_length",  (0.5,)),
    ("vcn_fingers",      (2, 3)),
    ("vcp_length",       (5.0,)),
    ("vcn_length",       (2.0,)),
)

# The single stage cannot reach the DC gain or TIA rows, so the sizing aims
# at the rows it can meet.
TARGETS = ("ugb", "phase_margin", "noise_1mhz", "supply_current", "offset_sigma")


def designs():
    names = [name for name, _ in GRID]
    for values in itertools.product(*(axis for _, axis in GRID)):
        yield Design(**dict(zip(names, values)))


def evaluate(design, context):
    """Bias and predictions at every corner; margins of the rows the topology can meet."""
    rows = context.rows
    ops = {}
    for corner in context.mos_corners():
        try:
            ops[(corner.process, corner.temperature)] = operating_point(design, corner)
        except ModelError as error:
            return Evaluation(design, False, [f"bias: {error}"], -math.inf, 0, math.inf)

    idd = max(op.supply_current for op in ops.values()) * 1e6
    worst = min(((name, value, op.corner.name) for op in ops.values()
                 for name, value in op.headroom().items()), key=lambda item: item[1])
    if worst[1] < 0:
        return Evaluation(design, False, [f"headroom: {worst[0]} {1e3 * worst[1]:.1f} mV at {worst[2]}"],
                          worst[1], 0, idd)

    figures = {}
    try:
        for corner in context.corners:
            op = ops[(corner.process, corner.temperature)]
            values = predict(design, op, context.correction).as_dict()
            if context.tia is not None:
                values["tia_error_dc_db"] = round(tia_error(design, op, context.tia, 1e3, context.correction), 4)
            if context.pelgrom is not None:
                values["offset_sigma_mv"] = round(offset_sigma(context.pelgrom, design, op) * 1e3, 4)
            figures[corner.name] = values
    except (ModelError, ValueError, MismatchError) as error:
        return Evaluation(design, False, [f"{error}"], -math.inf, 0, idd)

    keys = {"ugb": "ugb_mhz", "phase_margin": "pm_deg", "noise_1mhz": "en_1mhz_nv",
            "supply_current": "idd_ua", "offset_sigma": "offset_sigma_mv", "dc_gain": "dc_gain_db"}
    margins = {}
    for name in TARGETS + ("dc_gain",):
        if name == "offset_sigma" and context.pelgrom is None:
            continue
        margins[name] = min(limits_file.margin(rows[name], values[keys[name]]) for values in figures.values())
    targeted = {name: value for name, value in margins.items() if name in TARGETS}
    broken = [f"{name}: margin {value:.3f}" for name, value in targeted.items() if value < 0]
    score = min(targeted.values())
    return Evaluation(design, not broken, broken, score, 0, idd, {"margins": margins, "corners": figures})
