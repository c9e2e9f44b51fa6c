# ----------------------------------------------------------------------------
# search.py  grid search of miller_ota over every corner
# ----------------------------------------------------------------------------
import itertools
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from domgm.sizing import limits as limits_file
from domgm.sizing import miller

# ---- grid ------------------------------------------------------------------
# Every axis is walked in the order written, so the first of equal designs wins.
GRID = (
    ("source_length",  (1.5, 2.0)),
    ("tail_fingers",   (24, 28, 32)),
    ("source_fingers", (100, 110)),
    ("pair_fingers",   (48, 64, 80)),
    ("pair_length",    (0.5, 0.75)),
    ("load_fingers",   (12, 16)),
    ("load_length",    (3.0, 5.0)),
    ("output_fingers", (36, 44)),
    ("output_length",  (1.5, 2.0)),
)
CC_SIDES = tuple(float(side) for side in range(30, 71, 2))
RZ_LENGTHS = tuple(float(length) for length in range(2, 17))
RZ_WIDTH = 2.0

BINDING = ("dc_gain", "ugb", "phase_margin", "noise_1mhz", "supply_current", "offset_sigma")
FURTHER = ("tia_error_dc", "slew_rate")

# The loop gain is read from 1 Hz, with one point a decade up to 10 MHz to
# carry the unwrapped phase, then 15 points a decade to 1 GHz.
FREQUENCIES = np.concatenate([np.logspace(0, 6, 7), np.logspace(7, 9, 31)])


class SearchError(RuntimeError):
    pass


def designs():
    names = [name for name, _ in GRID]
    for values in itertools.product(*(axis for _, axis in GRID)):
        yield miller.Design(**dict(zip(names, values)), cc_side=CC_SIDES[0], rz_length=RZ_LENGTHS[0],
                            rz_width=RZ_WIDTH)


# ---- evaluation ------------------------------------------------------------
@dataclass
class Evaluation:
    design:   miller.Design
    feasible: bool
    broken:   list
    margin:   float
    further:  int
    idd_ua:   float
    figures:  dict = field(default_factory=dict)
    a0_tia_db: float = -math.inf
    cascode_spare_mv: float = -math.inf

    def key(self):
        """Larger is better: feasible, further rows met, worst margin, less current."""
        return (self.feasible, self.further, round(self.margin, 6), -round(self.idd_ua, 3))


class Context:
    """What every worker needs: rows, corners, passives, corrections."""

    def __init__(self, rows, corners, passives, correction=None, offset=None, tia=None, pelgrom=None):
        self.rows = rows
        self.corners = corners
        self.pairings = limits_file.pairings(corners)
        self.passives = passives
        self.correction = correction
        temperatures = sorted({corner.temperature for corner in corners})
        self.rz_values = {(section, temperature): np.array(
            [passives.resistance(RZ_WIDTH, length, section, temperature) for length in RZ_LENGTHS])
            for section in limits_file.PASSIVE_SECTIONS for temperature in temperatures}
        self.cc_values = {(section, temperature): np.array(
            [passives.capacitance(side, side, section, temperature) for side in CC_SIDES])
            for section in limits_file.PASSIVE_SECTIONS for temperature in temperatures}
        self.offset = offset
        self.tia = tia
        self.pelgrom = pelgrom

    def mos_corners(self):
        seen, result = set(), []
        for corner in self.corners:
            key = (corner.process, corner.temperature)
            if key not in seen:
                seen.add(key)
                result.append(corner)
        return result


def evaluate(design, context):
    """Bias at every MOS corner, then the best Cc and Rz over every pairing."""
    rows = context.rows
    broken = []
    ops = {}
    for corner in context.mos_corners():
        try:
            ops[(corner.process, corner.temperature)] = miller.operating_point(design, corner)
        except miller.ModelError as error:
            return Evaluation(design, False, [f"bias: {error}"], -math.inf, 0, math.inf)

    idd = max(op.supply_current for op in ops.values()) * 1e6
    headroom = min(min(op.headroom().values()) for op in ops.values())
    # A low-voltage cascode mirror would need two Vdsat and their margins at
    # CC_A at every corner; domgm size refuses to finish where that holds,
    # because only the simple mirror is modelled and drawn.
    spare = min(op.voltages["CC_A"] - 2 * (op.points["M4"]["vdsat"] + miller.HEADROOM)
                for op in ops.values()) * 1e3
    a0_tia = -math.inf
    if headroom >= 0 and context.tia is not None:
        load = context.tia.load_impedance(0).real
        a0_tia = min(miller.dc_gain_db(design, op, context.correction, load) for op in ops.values())
    if headroom < 0:
        worst = min(((name, value, op.corner.name) for op in ops.values()
                     for name, value in op.headroom().items()), key=lambda item: item[1])
        broken.append(f"headroom: {worst[0]} {1e3 * worst[1]:.1f} mV at {worst[2]}")

    # DC gain and the rows that Cc and Rz leave alone
    bases = {key: miller.Base(design, op, context.correction) for key, op in ops.items()}
    gains = {key: miller.dc_gain_db(design, op, context.correction) for key, op in ops.items()}
    margins = {
        "dc_gain": min(limits_file.margin(rows["dc_gain"], value) for value in gains.values()),
        "supply_current": limits_file.margin(rows["supply_current"], idd),
    }
    if context.offset is not None:
        try:
            sigma = max(context.offset(design, op) for op in ops.values()) * 1e3
        except miller.ModelError as error:
            return Evaluation(design, False, broken + [str(error)], -math.inf, 0, idd, a0_tia_db=a0_tia,
                              cascode_spare_mv=spare)
        margins["offset_sigma"] = limits_file.margin(rows["offset_sigma"], sigma)
    if min(margins.values()) < 0 or broken:
        return Evaluation(design, False, broken + [f"{name}: margin {value:.3f}" for name, value
                                                    in margins.items() if value < 0],
                          min(list(margins.values()) + [headroom]), 0, idd, a0_tia_db=a0_tia,
                          cascode_spare_mv=spare)

    # Cc and Rz over every pairing, on every other grid point first and then
    # on the full grid around the best of those
    tail = min(op.currents["M5"] for op in ops.values())
    coarse = [(i, j) for i in range(0, len(CC_SIDES), 2) for j in range(0, len(RZ_LENGTHS), 2)]
    best, _ = choose_compensation(bases, context, coarse, tail)
    i0, j0 = coarse[best]
    fine = [(i, j) for i in range(max(i0 - 1, 0), min(i0 + 2, len(CC_SIDES)))
            for j in range(max(j0 - 1, 0), min(j0 + 2, len(RZ_LENGTHS)))]
    best, (worst_ugb, worst_pm, slew_met) = choose_compensation(bases, context, fine, tail)
    i, j = fine[best]
    chosen = replace(design, cc_side=CC_SIDES[i], rz_length=RZ_LENGTHS[j])

    margins["ugb"] = float(worst_ugb)
    margins["phase_margin"] = float(worst_pm)
    figures = corner_figures(chosen, ops, context)
    for corner in context.corners:
        op = ops[(corner.process, corner.temperature)]
        needed = 2 * (op.points["M4"]["vdsat"] + miller.HEADROOM)
        figures[corner.name]["cascode_headroom_mv"] = round((op.voltages["CC_A"] - needed) * 1e3, 2)
    margins["noise_1mhz"] = min(limits_file.margin(rows["noise_1mhz"], values["en_1mhz_nv"])
                                for values in figures.values())
    further = int(bool(slew_met))
    tia = [values["tia_error_dc_db"] for values in figures.values() if "tia_error_dc_db" in values]
    if tia and max(tia) <= rows["tia_error_dc"]["max"]:
        further += 1

    worst = min(margins.values())
    if worst < 0:
        broken += [f"{name}: margin {value:.3f}" for name, value in margins.items() if value < 0]
    return Evaluation(chosen, worst >= 0 and not broken, broken, worst, further, idd,
                      {"margins": margins, "corners": figures}, a0_tia, spare)


def choose_compensation(bases, context, combos, tail):
    """Index of the best (Cc side, Rz length) grid pair, with the worst margins of each."""
    rows = context.rows
    sides = np.array([i for i, _ in combos])
    lengths = np.array([j for _, j in combos])
    rz, cc = [], []
    for pairing in context.pairings:
        rz.append(context.rz_values[(pairing.res, pairing.temperature)][lengths])
        cc.append(context.cc_values[(pairing.cap, pairing.temperature)][sides])
    unity, margin, capacitance = [], [], []
    for key, base in bases.items():
        picked = [index for index, pairing in enumerate(context.pairings)
                  if (pairing.process, pairing.temperature) == key]
        picked_cc = np.concatenate([cc[index] for index in picked])
        loops = base.loop_gains(np.concatenate([rz[index] for index in picked]), picked_cc, FREQUENCIES)
        _, f_unity, f_margin = miller.crossings(FREQUENCIES, loops)
        unity.append(f_unity.reshape(len(picked), len(combos)))
        margin.append(f_margin.reshape(len(picked), len(combos)))
        capacitance.append(picked_cc.reshape(len(picked), len(combos)))
    unity, margin, capacitance = np.concatenate(unity), np.concatenate(margin), np.concatenate(capacitance)
    ugb_margin = np.where(np.isnan(unity), -np.inf, (unity / 1e6 - rows["ugb"]["min"]) / rows["ugb"]["min"])
    pm_margin = np.where(np.isnan(margin), -np.inf,
                         (margin - rows["phase_margin"]["min"]) / rows["phase_margin"]["min"])
    worst_ugb = ugb_margin.min(axis=0)
    worst_pm = pm_margin.min(axis=0)

    # The smallest tail current of any corner is taken at every pairing, and
    # a pairing whose loop never crosses unity counts as no slope.
    crossed = ~np.isnan(unity)
    slope = np.where(crossed, miller.follower_slope(tail / capacitance, np.where(crossed, unity, 1.0)), 0.0)
    slew_met = slope.min(axis=0) / 1e6 >= rows["slew_rate"]["min"]
    ac = np.minimum(worst_ugb, worst_pm)
    order = np.lexsort((-np.arange(len(combos)), ac, slew_met))
    best = int(order[-1])
    return best, (worst_ugb[best], worst_pm[best], slew_met[best])


def corner_figures(design, ops, context):
    """Every predicted figure at each corner of the limits file."""
    result = {}
    for corner in context.corners:
        op = ops[(corner.process, corner.temperature)]
        rz = context.passives.resistance(design.rz_width, design.rz_length, corner.res, corner.temperature)
        cc = context.passives.capacitance(design.cc_side, design.cc_side, corner.cap, corner.temperature)
        prediction = miller.predict(design, op, rz, cc, capacitances=context.correction)
        values = prediction.as_dict()
        if context.tia is not None:
            values["tia_error_dc_db"] = round(miller.tia_error(design, op, rz, cc, context.tia, 1e3,
                                                               context.correction), 4)
        if context.offset is not None:
            values["offset_sigma_mv"] = round(context.offset(design, op) * 1e3, 4)
        result[corner.name] = values
    return result


# ---- search ----------------------------------------------------------------
_CONTEXT = None
_EVALUATE = None


def _start(context, function):
    global _CONTEXT, _EVALUATE
    _CONTEXT, _EVALUATE = context, function


def _evaluate(design):
    return _EVALUATE(design, _CONTEXT)


def search(context, jobs=None, candidates=None, function=None):
    """Every design of the grid, in grid order; the best by Evaluation.key()."""
    function = function or evaluate
    candidates = list(candidates if candidates is not None else designs())
    jobs = jobs or os.cpu_count() or 1
    if jobs == 1:
        results = [function(design, context) for design in candidates]
    else:
        with ProcessPoolExecutor(jobs, initializer=_start, initargs=(context, function)) as pool:
            results = list(pool.map(_evaluate, candidates, chunksize=8))
    best = max(range(len(results)), key=lambda index: (results[index].key(), -index))
    return results[best], results
