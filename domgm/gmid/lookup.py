# ----------------------------------------------------------------------------
# lookup.py  interpolation in the gm/ID tables
# ----------------------------------------------------------------------------
import json

import numpy as np

from domgm.gmid import build


class TableError(ValueError):
    pass


# ---- axes ------------------------------------------------------------------
def bracket(name, axis, value, unit="V"):
    """Lower index and weight of value on a grid axis, never extrapolated."""
    low, high = float(axis[0]), float(axis[-1])
    if not low - 1e-9 <= value <= high + 1e-9:
        raise TableError(f"{name} {value:g} {unit} is outside the grid ({low:g} to {high:g} {unit})")
    if len(axis) == 1:
        return 0, 0.0
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(weight, 0.0, 1.0))


def blend(array, axis, index, weight):
    lower = np.take(array, index, axis=axis)
    if weight == 0.0:
        return lower
    return (1.0 - weight) * lower + weight * np.take(array, index + 1, axis=axis)


# ---- one table -------------------------------------------------------------
class Table:
    """One device at one corner and temperature."""

    def __init__(self, folder, device, corner, temperature):
        manifest = json.loads((folder / "manifest.json").read_text())
        grid = manifest["grid"]
        for name, value, axis in (("device", device, grid["devices"]),
                                  ("corner", corner, grid["corners"]),
                                  ("temperature", temperature, grid["temperatures"])):
            if value not in axis:
                raise TableError(f"{name} {value} is not in the tables ({', '.join(map(str, axis))})")
        self.device, self.corner, self.temperature = device, corner, temperature
        self.key = manifest["key"]
        self.width = grid["finger_width"] * grid["fingers"]
        self.lengths = np.array(grid["lengths"], dtype=float)
        self.vsb = np.array(grid["vsb"], dtype=float)
        self.vds = np.array(grid["vds"], dtype=float)
        self.vgs = np.array(grid["vgs"], dtype=float)
        self.names = list(manifest["quantities"])
        path = folder / build.table_name(device, corner, temperature)
        if not path.is_file():
            raise TableError(f"missing table {path}")
        self.data = np.load(path, mmap_mode="r")
        shape = (len(self.names), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        if self.data.shape != shape:
            raise TableError(f"table {path} has shape {self.data.shape}, expected {shape}")

    def length_index(self, length):
        matches = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-6))
        if len(matches) == 0:
            raise TableError(f"L {length:g} um is not a grid length "
                             f"({', '.join(f'{value:g}' for value in self.lengths)} um)")
        return int(matches[0])

    def curves(self, length, vds, vsb):
        """Every quantity against VGS at one L, VDS and VSB (quantity, VGS)."""
        plane = np.asarray(self.data[:, self.length_index(length)], dtype=float)
        index, weight = bracket("VSB", self.vsb, vsb)
        plane = blend(plane, 1, index, weight)
        index, weight = bracket("VDS", self.vds, vds)
        return blend(plane, 1, index, weight)

    def point(self, curves, vgs):
        index, weight = bracket("VGS", self.vgs, vgs)
        values = blend(curves, 1, index, weight)
        result = dict(zip(self.names, (float(value) for value in values)))
        result["gm_w"] = result["gm_id"] * result["id_w"]
        result["gds_w"] = result["gds_id"] * result["id_w"]
        result["gm_gds"] = result["gm_id"] / result["gds_id"]
        return result

    def at(self, length, vgs, vds, vsb=0.0):
        """Quantities at a bias, linear in VGS, VDS and VSB."""
        result = self.point(self.curves(length, vds, vsb), vgs)
        result.update(length=length, vgs=vgs, vds=vds, vsb=vsb)
        return result

    def by_gmid(self, gm_id, length, vds, vsb=0.0):
        """Quantities at the VGS above the gm/ID peak where gm/ID equals the target."""
        curves = self.curves(length, vds, vsb)
        ratio = curves[self.names.index("gm_id")]
        peak = int(np.argmax(ratio))
        branch = ratio[peak:]
        low, high = float(branch.min()), float(branch.max())
        if not low <= gm_id <= high:
            raise TableError(f"gm/ID {gm_id:g} 1/V is outside the table at L {length:g} um, "
                             f"VDS {vds:g} V, VSB {vsb:g} V ({low:.3g} to {high:.3g} 1/V)")
        crossing = int(np.flatnonzero((branch[:-1] >= gm_id) & (branch[1:] <= gm_id))[0])
        upper, lower = branch[crossing], branch[crossing + 1]
        weight = 0.0 if upper == lower else (upper - gm_id) / (upper - lower)
        start, stop = self.vgs[peak + crossing], self.vgs[peak + crossing + 1]
        vgs = float(start + weight * (stop - start))
        result = self.point(curves, vgs)
        result.update(length=length, vgs=vgs, vds=vds, vsb=vsb)
        return result


def load(device, corner, temperature, grid=build.FULL_GRID, kit=None, cache=None):
    """The table of the current model files; missing tables are an error."""
    key = build.table_key(grid, kit)
    folder = build.cache_root(cache) / key
    if not (folder / "manifest.json").is_file():
        raise TableError(f"no tables for key {key} in {folder.parent}; "
                         "run python3 -m domgm tables")
    return Table(folder, device, corner, temperature)
