# ----------------------------------------------------------------------------
# devices.py  fast device curves from the gm/ID tables
# ----------------------------------------------------------------------------
from bisect import bisect_right
from functools import lru_cache

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from domgm.gmid import lookup


class DeviceError(ValueError):
    pass


# ---- one device at one corner and length -----------------------------------
class Curves:
    """Every table quantity against (VDS, VGS) at VSB = 0, per um of width."""

    def __init__(self, table, length):
        if table.vsb[0] != 0.0:
            raise DeviceError(f"{table.device}: the tables have no VSB = 0 plane")
        plane = np.asarray(table.data[:, table.length_index(length), 0], dtype=float)
        self.device, self.corner, self.temperature = table.device, table.corner, table.temperature
        self.length = length
        self.names = list(table.names)
        self.vds_range = (float(table.vds[0]), float(table.vds[-1]))
        self.vgs_range = (float(table.vgs[0]), float(table.vgs[-1]))
        self.grid = RegularGridInterpolator((table.vds, table.vgs), np.moveaxis(plane, 0, -1))
        self.current = RegularGridInterpolator((table.vds, table.vgs), plane[self.names.index("id_w")])

    def clip(self, vgs, vds):
        return (np.clip(vgs, *self.vgs_range), np.clip(vds, *self.vds_range))

    def id_w(self, vgs, vds):
        """Drain current per um, clipped to the grid for the DC solver."""
        vgs, vds = self.clip(vgs, vds)
        return float(self.current((vds, vgs)))

    def point(self, vgs, vds):
        """Every quantity at a bias inside the grid, as lookup.Table.point gives them."""
        for name, value, (low, high) in (("VGS", vgs, self.vgs_range), ("VDS", vds, self.vds_range)):
            if not low - 1e-9 <= value <= high + 1e-9:
                raise DeviceError(f"{self.device} {self.corner} {self.temperature:g} C L "
                                  f"{self.length:g} um: {name} {value:.4g} V is outside the grid "
                                  f"({low:g} to {high:g} V)")
        values = self.grid((vds, vgs))
        result = dict(zip(self.names, (float(value) for value in values)))
        result["gm_w"] = result["gm_id"] * result["id_w"]
        result["gds_w"] = result["gds_id"] * result["id_w"]
        result["gmb_w"] = result["gmb_id"] * result["id_w"]
        result.update(length=self.length, vgs=float(vgs), vds=float(vds), vsb=0.0)
        return result

    def diode_vgs(self, current_w):
        """VGS of a diode-connected device carrying current_w per um."""
        low, high = self.vgs_range[0] + 0.02, self.vgs_range[1]
        if not self.id_w(low, low) < current_w < self.id_w(high, high):
            raise DeviceError(f"{self.device} {self.corner} {self.temperature:g} C L "
                              f"{self.length:g} um: no diode voltage carries "
                              f"{current_w:.3g} A/um inside the grid")
        return brentq(lambda vgs: self.id_w(vgs, vgs) - current_w, low, high, xtol=1e-7)


@lru_cache(maxsize=None)
def curves(device, corner, temperature, length):
    return Curves(lookup.load(device, corner, temperature), length)


# ---- with body effect ------------------------------------------------------
class BodyCurves:
    """Every table quantity against (VSB, VDS, VGS), per um of width."""

    def __init__(self, table, length):
        volume = np.asarray(table.data[:, table.length_index(length)], dtype=float)
        self.device, self.corner, self.temperature = table.device, table.corner, table.temperature
        self.length = length
        self.names = list(table.names)
        self.ranges = {"VSB": (float(table.vsb[0]), float(table.vsb[-1])),
                       "VDS": (float(table.vds[0]), float(table.vds[-1])),
                       "VGS": (float(table.vgs[0]), float(table.vgs[-1]))}
        axes = (table.vsb, table.vds, table.vgs)
        self.grid = RegularGridInterpolator(axes, np.moveaxis(volume, 0, -1))
        # The DC solver calls id_w thousands of times, so it interpolates on
        # plain lists rather than through scipy's per-call overhead.
        self.axes = [list(map(float, axis)) for axis in axes]
        self.currents = volume[self.names.index("id_w")].tolist()

    def id_w(self, vgs, vds, vsb=0.0):
        """Drain current per um, trilinear and clipped to the grid for the DC solver."""
        spots = []
        for axis, value in zip(self.axes, (vsb, vds, vgs)):
            value = min(max(value, axis[0]), axis[-1])
            index = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
            spots.append((index, (value - axis[index]) / (axis[index + 1] - axis[index])))
        (k, wk), (j, wj), (i, wi) = spots
        total = 0.0
        for dk, fk in ((0, 1 - wk), (1, wk)):
            plane = self.currents[k + dk]
            for dj, fj in ((0, 1 - wj), (1, wj)):
                row = plane[j + dj]
                total += fk * fj * ((1 - wi) * row[i] + wi * row[i + 1])
        return total

    def point(self, vgs, vds, vsb=0.0):
        for name, value in (("VGS", vgs), ("VDS", vds), ("VSB", vsb)):
            low, high = self.ranges[name]
            if not low - 1e-9 <= value <= high + 1e-9:
                raise DeviceError(f"{self.device} {self.corner} {self.temperature:g} C L "
                                  f"{self.length:g} um: {name} {value:.4g} V is outside the grid "
                                  f"({low:g} to {high:g} V)")
        values = self.grid((min(max(vsb, 0.0), self.ranges["VSB"][1]), vds, vgs))
        result = dict(zip(self.names, (float(value) for value in values)))
        result["gm_w"] = result["gm_id"] * result["id_w"]
        result["gds_w"] = result["gds_id"] * result["id_w"]
        result["gmb_w"] = result["gmb_id"] * result["id_w"]
        result.update(length=self.length, vgs=float(vgs), vds=float(vds), vsb=float(vsb))
        return result


@lru_cache(maxsize=None)
def body_curves(device, corner, temperature, length):
    return BodyCurves(lookup.load(device, corner, temperature), length)
