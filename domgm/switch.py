# ----------------------------------------------------------------------------
# switch.py  mixer switch on-resistance over the sign-off corners
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from domgm import files
from domgm import spec as receiver
from domgm.gmid import build, lookup

DEVICE         = "sg13_lv_nmos"
BULK           = 0.0
TYPICAL        = "tt"
PROCESSES      = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
DEFAULT_LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "tia_slice.limits.toml"
DEFAULT_OUT    = Path("build/switch")
COLUMNS        = ("corner", "process", "temperature", "r_on_w_ohm_um", "r_on_ohm")

# The switch is drawn in fingers of the tables' own finger width, so the
# per-width current of the tables holds without a narrow-width correction.
FINGER_WIDTH = build.FULL_GRID.finger_width


class SwitchError(ValueError):
    pass


# ---- corners ---------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name:        str
    process:     str
    temperature: float
    vdd:         float
    res:         str = "typ"
    cap:         str = "typ"

    @property
    def section(self):
        return PROCESSES[self.process]


def read_corners(limits=DEFAULT_LIMITS):
    """Sign-off corners of a limits file; the LO drives the gate to the corner's vdd."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except OSError as error:
        raise SwitchError(f"{limits}: cannot read the limits ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SwitchError(f"{limits}: not valid TOML ({error})") from None

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SwitchError(f"{limits}: no [[corner]] entries")
    corners = []
    for index, entry in enumerate(entries, start=1):
        name = entry.get("name") if isinstance(entry, dict) else None
        label = f"{limits}: corner {name or index}"
        if not isinstance(name, str) or not name:
            raise SwitchError(f"{label} has no name")
        if entry.get("process") not in PROCESSES:
            raise SwitchError(f"{label} has process {entry.get('process')!r}; allowed "
                              f"{', '.join(PROCESSES)}")
        for key in ("temp", "vdd"):
            if not receiver.is_number(entry.get(key)) or not math.isfinite(entry[key]):
                raise SwitchError(f"{label} has {key} {entry.get(key)!r}, not a number")
        passives = {key: entry[key] if entry.get(key) in ("wcs", "bcs") else "typ" for key in ("res", "cap")}
        corners.append(Corner(name, entry["process"], entry["temp"], float(entry["vdd"]), **passives))

    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SwitchError(f"{limits}: corner names repeat ({', '.join(names)})")
    return corners


# ---- r_on x W from the tables ----------------------------------------------
@dataclass(frozen=True)
class Reading:
    corner:     Corner
    length:     float
    vgs:        float
    vds:        float
    vsb:        float
    r_on_width: float
    drain_on:   float
    drain_off:  float


def read_r_on(corner, vcm, kit=None, cache=None):
    """r_on W in ohm um at the shortest length and smallest VDS of the tables.

    r_on is the chord VDS / ID at the grid's first VDS, 10 mV, not the slope
    1/gds at 0 V that the mixer sees. At this bias the chord reads 1.7 to
    3.3 % high over the corners, so the width errs wide by as much.
    """
    table = lookup.load(DEVICE, corner.section, corner.temperature, kit=kit, cache=cache)
    length = float(table.lengths.min())
    vds = float(table.vds.min())
    if vds <= 0:
        raise SwitchError(f"the smallest VDS of the tables is {vds:g} V; r_on needs one above 0")

    vgs, vsb = corner.vdd - vcm, vcm - BULK
    try:
        point = table.at(length, vgs, vds, vsb)
    except lookup.TableError as error:
        raise SwitchError(f"corner {corner.name}: {error}") from None
    if not point["id_w"] > 0:
        raise SwitchError(f"corner {corner.name}: ID/W is {point['id_w']:g} A/um at VGS {vgs:g} V, "
                          f"VDS {vds:g} V, VSB {vsb:g} V; the switch does not conduct")

    # Drain capacitance per um on the RF side, conducting and off. The off
    # gate sits 0.4 V below the source, past the grid, so VGS 0 stands in.
    try:
        off = table.at(length, float(table.vgs.min()), vds, vsb)
    except lookup.TableError as error:
        raise SwitchError(f"corner {corner.name}: {error}") from None
    return Reading(corner, length, vgs, vds, vsb, vds / point["id_w"], point["cdd_w"], off["cdd_w"])


def read_table(corners, vcm, kit=None, cache=None):
    return [read_r_on(corner, vcm, kit, cache) for corner in corners]


# ---- sizing ----------------------------------------------------------------
def fingers_for(r_on_width, target, finger_width=FINGER_WIDTH):
    """Fewest fingers whose r_on does not exceed the target."""
    if not target > 0:
        raise SwitchError(f"target r_on {target:g} ohm is not above 0")

    # Round before the ceiling so that an exact fit is not pushed up a finger
    # by float error in the division.
    return max(1, math.ceil(round(r_on_width / target / finger_width, 9)))


def typical(readings):
    found = [reading for reading in readings if reading.corner.process == TYPICAL]
    if len(found) != 1:
        raise SwitchError(f"sizing needs one {TYPICAL} corner, the limits give {len(found)}")
    return found[0]


def extremes(r_on):
    """Corners of the lowest and highest r_on in a mapping of corner to value."""
    return min(r_on, key=r_on.get), max(r_on, key=r_on.get)


# ---- outputs ---------------------------------------------------------------
def frame(readings, fingers):
    width = fingers * FINGER_WIDTH
    rows = [(reading.corner.name, reading.corner.process, reading.corner.temperature,
             reading.r_on_width, reading.r_on_width / width) for reading in readings]
    return pd.DataFrame(rows, columns=list(COLUMNS))


def record(readings, fingers, target, vcm, source):
    width = fingers * FINGER_WIDTH
    r_on = {reading.corner.name: reading.r_on_width / width for reading in readings}
    lowest, highest = extremes(r_on)
    first = readings[0]
    return {
        "model":           DEVICE,
        "l_um":            first.length,
        "finger_width_um": FINGER_WIDTH,
        "fingers":         fingers,
        "w_um":            width,
        "target_ron_ohm":  target,
        "r_on_ohm":        {name: round(value, 4) for name, value in r_on.items()},
        "r_on_w_ohm_um":   {reading.corner.name: round(reading.r_on_width, 2)
                            for reading in readings},
        "c_drain_on_ff_um":  {reading.corner.name: round(reading.drain_on * 1e15, 5)
                              for reading in readings},
        "c_drain_off_ff_um": {reading.corner.name: round(reading.drain_off * 1e15, 5)
                              for reading in readings},
        "lowest":          lowest,
        "highest":         highest,
        "bias": {
            "vcm_v":       vcm,
            "vds_v":       first.vds,
            "vsb_v":       round(first.vsb, 9),
            "bulk_v":      BULK,
            "gate_v":      {reading.corner.name: reading.corner.vdd for reading in readings},
            "vgs_v":       {reading.corner.name: round(reading.vgs, 9) for reading in readings},
        },
        "corners":         {reading.corner.name: {"process": reading.corner.section,
                                                  "temperature_c": reading.corner.temperature}
                            for reading in readings},
        "tables":          build.table_key(),
        "source":          source,
    }


def write(folder, table, document):
    folder = Path(folder)
    rounded = table.round({"r_on_w_ohm_um": 2, "r_on_ohm": 4})
    csv_path, json_path = folder / "switch_table.csv", folder / "switch.json"
    files.write_atomically(csv_path, rounded.to_csv(index=False))
    files.write_atomically(json_path, json.dumps(document, indent=2) + "\n")
    return csv_path, json_path


def summary(table, document):
    lines = [f"{'Corner':<10}{'Process':<9}{'T (C)':>6}{'r_on W (ohm um)':>17}{'r_on (ohm)':>12}"]
    for row in table.itertuples(index=False):
        lines.append(f"{row.corner:<10}{row.process:<9}{row.temperature:>6g}"
                     f"{row.r_on_w_ohm_um:>17.2f}{row.r_on_ohm:>12.4f}")
    lines.append("")
    lines.append(f"{document['model']}  L {document['l_um']:g} um, {document['fingers']} fingers "
                 f"of {document['finger_width_um']:g} um, W {document['w_um']:g} um "
                 f"for {document['target_ron_ohm']:g} ohm at {TYPICAL}")
    return "\n".join(lines)


# ---- command ---------------------------------------------------------------
def run(spec_path, limits=DEFAULT_LIMITS, out=DEFAULT_OUT, cache=None, source=None):
    loaded = receiver.load(spec_path)
    vcm, target = loaded.values["vcm_v"], loaded.values["switch_ron_ohm"]
    corners = read_corners(limits)
    readings = read_table(corners, vcm, cache=cache)
    fingers = fingers_for(typical(readings).r_on_width, target)
    table = frame(readings, fingers)
    document = record(readings, fingers, target, vcm, source or f"python3 -m domgm.switch {loaded.path}")
    return table, document, write(out, table, document)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m domgm.switch",
                                     description="size the mixer switch from the gm/ID tables")
    parser.add_argument("spec", help="receiver spec (YAML)")
    parser.add_argument("--limits", default=None,
                        help="limits file with the sign-off corners (default: tia_slice)")
    parser.add_argument("--out", default=str(DEFAULT_OUT),
                        help="folder of switch_table.csv and switch.json")
    parser.add_argument("--cache", default=None,
                        help="table cache folder (default: ${XDG_CACHE_HOME:-~/.cache}/domgm)")
    arguments = parser.parse_args(argv)

    source = f"python3 -m domgm.switch {receiver.source_name(arguments.spec)}"
    if arguments.limits:
        source += f" --limits {receiver.source_name(arguments.limits)}"
    try:
        table, document, paths = run(arguments.spec, arguments.limits or DEFAULT_LIMITS,
                                     Path(arguments.out), arguments.cache, source)
    except (receiver.SpecError, SwitchError, lookup.TableError, build.BuildError) as error:
        print(f"domgm.switch: {error}", file=sys.stderr)
        return 1

    print(summary(table, document))
    print(f"\nwrote {paths[0]} and {paths[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
