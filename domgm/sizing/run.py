# ----------------------------------------------------------------------------
# run.py  domgm size: search, sizing.json and views
# ----------------------------------------------------------------------------
import json
import time
from pathlib import Path

from domgm import files, mismatch
from domgm import passives as passive_values
from domgm import schematic
from domgm import spec as receiver
from domgm.gmid import fingers
from domgm.sizing import limits as limits_file
from domgm.sizing import folded, miller, search

CELL = "miller_ota"

# An ideal low-voltage cascode mirror would lift the first stage by 6.9 to
# 7.7 dB over the corners. Its headroom fails on the whole grid, so it is not
# drawn, but the larger figure bounds what two stages could give into the
# TIA load.
CASCODE_ALLOWANCE_DB = 7.7
PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]


class SizeError(RuntimeError):
    pass


class FingerCapacitances:
    """Picklable capacitance correction for the worker processes."""

    def __init__(self, correction):
        self.correction = correction

    def __call__(self, model, point, count, temperature):
        return self.correction.apply(point, model, count, temperature)


class PairOffset:
    """Offset sigma of the pair and its mirror load from the Pelgrom coefficients."""

    def __init__(self, pelgrom):
        self.pelgrom = pelgrom

    def __call__(self, design, op):
        pair, load = op.points["M1"], op.points["M3"]
        gm_pair = pair["gm_w"] * design.width(design.pair_fingers)
        gm_load = load["gm_w"] * design.width(design.load_fingers)
        try:
            return mismatch.offset_sigma(
                self.pelgrom,
                (miller.PMOS, design.pair_fingers, design.pair_length, pair["gm_id"]),
                (miller.NMOS, design.load_fingers, design.load_length, load["gm_id"]),
                gm_pair, gm_load)
        except mismatch.MismatchError as error:
            raise miller.ModelError(f"{op.corner.name}: offset: {error}") from None


CELLS = ("miller_ota", "folded_ota")


def context(spec_path, limits_path, cell=CELL):
    if cell not in CELLS:
        raise SizeError(f"unknown cell {cell} ({', '.join(CELLS)})")
    loaded = receiver.load(spec_path, limits_path)
    rows, corners = limits_file.read(limits_path)
    needed = search.BINDING + search.FURTHER if cell == CELL else folded.TARGETS + ("dc_gain",)
    missing = [name for name in needed if name not in rows]
    if missing:
        raise SizeError(f"{limits_path}: no row {', '.join(missing)}")
    pelgrom = mismatch.load()
    return loaded, search.Context(rows, corners, passive_values.load(),
                                  correction=FingerCapacitances(fingers.load()),
                                  offset=PairOffset(pelgrom) if cell == CELL else None,
                                  tia=loaded.network, pelgrom=pelgrom)


# ---- sizing.json -----------------------------------------------------------
def device_records(design):
    return [{"name": name, "model": model, "role": role, "l_um": length, "fingers": count,
             "d": drain, "g": gate, "s": source, "b": bulk}
            for name, model, role, length, count, drain, gate, source, bulk in design.devices()]


def targets(loaded):
    return {
        "a0_tia_db": round(loaded.requirement.a0_db, 3),
        "gbw_mhz": round(loaded.requirement.gbw / 1e6, 3),
        "tia_load_ohm": round(loaded.requirement.load_dc, 1),
    }


def significant(value, digits=7):
    return float(f"{value:.{digits}g}")


def tia_network(loaded):
    """The spec's TIA network, from which the tia bench is rendered."""
    network = loaded.network
    return {
        "r_src_ohm":    significant(network.source_resistance),
        "c_bb_pf":      significant(network.baseband_capacitance * 1e12),
        "r_series_ohm": significant(network.series_resistance),
        "r_f_ohm":      significant(network.feedback_resistance),
        "c_f_pf":       significant(network.feedback_capacitance * 1e12),
        "r_load_ohm":   significant(network.load_resistance),
        "c_load_pf":    significant(network.load_capacitance * 1e12),
        "edge_hz":      significant(loaded.requirement.edge_frequency),
    }


def sizing_record(loaded, best, results):
    design = best.design
    devices = device_records(design)
    return {
        "cell": CELL,
        "source": f"domgm size {loaded.path}",
        "finger_width_um": int(miller.FINGER_WIDTH),
        "ports": PORTS,
        "devices": devices,
        "rz": {"name": "RZ", "model": "rppd", "w_um": design.rz_width, "l_um": design.rz_length,
               "bends": 0, "plus": "CC_A", "minus": "CC_B", "bulk": "VSS"},
        "cc": {"name": "CC", "model": "cap_cmim", "w_um": design.cc_side, "l_um": design.cc_side,
               "top": "CC_B", "bottom": "OUT"},
        "targets": targets(loaded),
        "tia_network": tia_network(loaded),
        "search": {
            "grid": {name: list(axis) for name, axis in search.GRID},
            "cc_side_um": [search.CC_SIDES[0], search.CC_SIDES[-1]],
            "rz_length_um": [search.RZ_LENGTHS[0], search.RZ_LENGTHS[-1]],
            "designs": len(results),
            "feasible": sum(result.feasible for result in results),
            "a0_tia_best_db": round(max(result.a0_tia_db for result in results), 3),
            "cascode_allowance_db": CASCODE_ALLOWANCE_DB,
            "cascode_headroom_designs": sum(result.cascode_spare_mv >= 0 for result in results),
            "cascode_best_spare_mv": round(max(result.cascode_spare_mv for result in results), 1),
        },
        "margins": {name: round(float(value), 4) for name, value in best.figures.get("margins", {}).items()},
        "predicted": best.figures.get("corners", {}),
        "broken_rules": list(best.broken),
    }


def folded_record(loaded, best, results):
    devices = device_records(best.design)
    return {
        "cell": "folded_ota",
        "source": f"domgm size {loaded.path} --cell folded_ota",
        "finger_width_um": int(miller.FINGER_WIDTH),
        "ports": PORTS,
        "devices": devices,
        "targets": targets(loaded),
        "tia_network": tia_network(loaded),
        "search": {
            "grid": {name: list(axis) for name, axis in folded.GRID},
            "rows": list(folded.TARGETS),
            "designs": len(results),
            "feasible": sum(result.feasible for result in results),
        },
        "margins": {name: round(float(value), 4) for name, value in best.figures.get("margins", {}).items()},
        "predicted": best.figures.get("corners", {}),
        "broken_rules": list(best.broken),
    }


def write_json(record, path):
    files.write_atomically(path, json.dumps(record, indent=2, default=float) + "\n")


def size(spec_path, limits_path, out_dir, jobs=None, cell=CELL):
    """Search, write sizing.json and the views; returns (path, broken rules, seconds)."""
    start = time.monotonic()
    loaded, ctx = context(spec_path, limits_path, cell)
    if cell == CELL:
        best, results = search.search(ctx, jobs=jobs)
    else:
        best, results = search.search(ctx, jobs=jobs, candidates=folded.designs(),
                                      function=folded.evaluate)
    broken = list(best.broken)
    cascodes = sum(result.cascode_spare_mv >= 0 for result in results)
    if cascodes:
        broken.append(f"load: a low-voltage cascode mirror holds its headroom in {cascodes} designs, "
                      "but only the simple mirror is modelled")
    best.broken = broken
    folder = Path(out_dir) / cell
    path = folder / "sizing.json"
    record = (sizing_record if cell == CELL else folded_record)(loaded, best, results)
    write_json(record, path)
    schematic.write_views(path, folder)
    return path, broken, time.monotonic() - start
