# ----------------------------------------------------------------------------
# limits.py  rows and corners of a locked limits file
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

from domgm.sizing.miller import Corner

PASSIVE_SECTIONS = ("typ", "bcs", "wcs")


class LimitsError(ValueError):
    pass


def read(path):
    """(rows by name, corners in file order) of a limits file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{path}: cannot read the limits ({error})") from None

    rows = {}
    for row in table.get("spec", []):
        name = row.get("name")
        if not name or "figure" not in row:
            raise LimitsError(f"{path}: a [[spec]] row has no name or figure")
        if not any(isinstance(row.get(bound), (int, float)) for bound in ("min", "max")):
            raise LimitsError(f"{path}: row {name} has no min or max")
        rows[name] = row

    corners = []
    for corner in table.get("corner", []):
        try:
            corners.append(Corner(corner["name"], corner["process"], float(corner["temp"]),
                                  corner.get("res", "typ"), corner.get("cap", "typ")))
        except KeyError as error:
            raise LimitsError(f"{path}: a [[corner]] lacks {error}") from None
        if corner.get("vdd", 1.2) != 1.2:
            raise LimitsError(f"{path}: corner {corner['name']} is not at 1.2 V")
    if not corners:
        raise LimitsError(f"{path}: no [[corner]]")
    return rows, corners


def pairings(corners):
    """Every res and cap section with each MOS corner and temperature of the file."""
    seen, result = set(), []
    for corner in corners:
        key = (corner.process, corner.temperature)
        if key in seen:
            continue
        seen.add(key)
        for res in PASSIVE_SECTIONS:
            for cap in PASSIVE_SECTIONS:
                result.append(Corner(f"{corner.process}_{corner.temperature:g}C_{res}_{cap}",
                                     corner.process, corner.temperature, res, cap))
    return result


def margin(row, value):
    """Margin of a figure as a fraction of its limit; negative misses."""
    if "min" in row:
        return (value - row["min"]) / abs(row["min"])
    return (row["max"] - value) / abs(row["max"])


def met(row, value):
    return margin(row, value) >= 0
