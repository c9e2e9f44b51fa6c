# ----------------------------------------------------------------------------
# slicefft.py  port match and transimpedance from a slice record
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np

POINTS_PER_PERIOD = 16
PERIOD_TOLERANCE  = 1e-6
STEP_SLACK        = 1.001

VOLTAGE = "v(rf)"
CURRENT = "i(vsense)"
BB0     = "v(bb0)"
BB180   = "v(bb180)"


class SliceError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    s11_db: float
    zt_dbohm: float
    impedance: complex

    def lines(self):
        values = {"s11_db":   self.s11_db,
                  "zt_dbohm": self.zt_dbohm,
                  "z_re":     self.impedance.real,
                  "z_im":     self.impedance.imag}
        return [f"{name} = {value:.4f}" for name, value in values.items()]


# ---- record ----------------------------------------------------------------
def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def header(path):
    try:
        with open(path, encoding="ascii") as stream:
            line = stream.readline()
    except UnicodeDecodeError:
        raise SliceError(f"{path} is garbled: not a text file") from None
    names = [name.lower() for name in line.split()]
    if not names:
        raise SliceError(f"{path} is empty")
    if all(is_number(name) for name in names):
        raise SliceError(f"{path} has no header line of vector names (write it with "
                         "set wr_vecnames)")
    if names[0] != "time":
        raise SliceError(f"{path} starts with {names[0]}, not time: it is no transient record")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SliceError(f"{path} names {', '.join(repeated)} more than once (write it with "
                         "set wr_singlescale)")
    return names


def first_bad_line(path, width):
    with open(path, encoding="ascii", errors="replace") as stream:
        next(stream)
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if len(fields) != width:
                return f"line {number} has {len(fields)} fields, the header {width}"
            for field in fields:
                if not is_number(field):
                    return f"line {number} holds {field!r}, not a number"
    return None


def read_record(path, columns):
    """Time and the named columns of a wrdata record, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise SliceError(f"no record {path}")
    names = header(path)
    missing = [column for column in columns if column.lower() not in names]
    if missing:
        raise SliceError(f"{path} has no column {', '.join(missing)}; "
                         f"it holds {', '.join(names)}")

    # loadtxt's own messages count rows inconsistently, so a failed read is
    # scanned again to name the file line.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError as error:
        reason = first_bad_line(path, len(names)) or str(error)
        raise SliceError(f"{path} is garbled: {reason}") from None
    if table.size == 0:
        raise SliceError(f"{path} has a header but no data rows")
    if table.shape[1] != len(names):
        raise SliceError(f"{path} is garbled: rows have {table.shape[1]} fields, "
                         f"the header {len(names)}")

    selected = [0] + [names.index(column.lower()) for column in columns]
    table = table[:, selected]
    bad = ~np.isfinite(table)
    if bad.any():
        row, field = np.argwhere(bad)[0]
        name = names[selected[field]]
        raise SliceError(f"{path} holds {table[row, field]} in {name} at line {row + 2}")
    time = table[:, 0]
    steps = np.diff(time)
    if (steps < 0).any():
        row = int(np.argmax(steps < 0)) + 1
        raise SliceError(f"{path} time goes back at line {row + 2} "
                         f"({time[row - 1]:.9g} s then {time[row]:.9g} s)")

    # wrdata prints time to 9 digits, so the two points that ngspice keeps at
    # a breakpoint can share one time; the later one is kept.
    keep = np.append(steps > 0, True)
    table = table[keep]
    return table[:, 0], [table[:, k] for k in range(1, table.shape[1])]


# ---- window ----------------------------------------------------------------
def whole_periods(window, frequency, label):
    periods = window * frequency
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE * periods:
        raise SliceError(f"the {window:g} s window holds {periods:.6g} periods of the "
                         f"{label} tone at {frequency:g} Hz, not a whole number")
    return count


def resample(time, columns, window, points):
    """The columns on a uniform grid over the last window seconds."""
    start = time[-1] - window
    grid = start + window * np.arange(points) / points
    return [np.interp(grid, time, column) for column in columns]


def phasor(samples, frequency_bin):
    return 2 * np.fft.rfft(samples)[frequency_bin] / len(samples)


def decibels(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


# ---- figures ---------------------------------------------------------------
def measure(time, voltage, current, bb0, bb180, lo, rf, window, r0=50.0):
    """S11, transimpedance and port impedance from the record's arrays."""
    if not all(math.isfinite(value) and value > 0 for value in (lo, rf, window, r0)):
        raise SliceError("--lo, --rf, --window and --r0 must be positive")
    offset = abs(rf - lo)
    if offset == 0:
        raise SliceError("the RF tone sits on the LO, so there is no baseband tone")
    rf_bin = whole_periods(window, rf, "RF")
    bb_bin = whole_periods(window, offset, "baseband")

    span = time[-1] - time[0]
    if span <= window:
        raise SliceError(f"the record spans {span:.4g} s, {span * rf:.4g} RF and "
                         f"{span * offset:.4g} baseband periods, and is not longer than "
                         f"the {window:g} s window")

    # Linear interpolation of a coarse record lowers the RF current and so
    # raises zt; refuse a record coarser than the resampled grid. The slack
    # covers the nine digits that wrdata prints of each time.
    points = POINTS_PER_PERIOD * rf_bin
    inside = np.searchsorted(time, time[-1] - window)
    largest = np.diff(time[max(inside - 1, 0):]).max()
    if largest > STEP_SLACK * window / points:
        raise SliceError(f"the record steps {largest:.6g} s in the window, coarser than "
                         f"1/{POINTS_PER_PERIOD} of the RF period ({window / points:.6g} s); "
                         "lower the transient's maximum step")

    voltage, current, bb0, bb180 = resample(time, [voltage, current, bb0, bb180], window,
                                            points)
    port_voltage = phasor(voltage, rf_bin)
    port_current = phasor(current, rf_bin)
    baseband = phasor(bb0 - bb180, bb_bin)
    if port_current == 0:
        raise SliceError(f"no port current at the RF tone ({rf:g} Hz)")
    if baseband == 0:
        raise SliceError(f"no baseband output at the baseband tone ({offset:g} Hz)")

    impedance = complex(port_voltage / port_current)
    reflection = (impedance - r0) / (impedance + r0)
    return Figures(s11_db=decibels(abs(reflection)),
                   zt_dbohm=decibels(abs(baseband) / abs(port_current)),
                   impedance=impedance)


def analyse(path, lo, rf, window, r0=50.0, voltage=VOLTAGE, current=CURRENT, bb0=BB0,
            bb180=BB180):
    time, columns = read_record(path, [voltage, current, bb0, bb180])
    return measure(time, *columns, lo=lo, rf=rf, window=window, r0=r0)


def record_path(name):
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / name


# ---- command ---------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m domgm.slicefft",
                                     description="S11 and transimpedance of the mixer and TIA "
                                                 "slice from a transient wrdata record.")
    parser.add_argument("record", help="wrdata file, under $SIGNOFF_DIR when that is set")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency, Hz")
    parser.add_argument("--rf", type=float, required=True, help="RF tone, Hz")
    parser.add_argument("--window", type=float, required=True,
                        help="seconds at the end of the record to transform")
    parser.add_argument("--r0", type=float, default=50.0, help="reference resistance, ohm")
    parser.add_argument("--voltage", default=VOLTAGE, help="port voltage column")
    parser.add_argument("--current", default=CURRENT, help="port current column, into the port")
    parser.add_argument("--bb0", default=BB0, help="0 degree TIA output column")
    parser.add_argument("--bb180", default=BB180, help="180 degree TIA output column")
    arguments = parser.parse_args(argv)

    try:
        figures = analyse(record_path(arguments.record), arguments.lo, arguments.rf,
                          arguments.window, arguments.r0, arguments.voltage,
                          arguments.current, arguments.bb0, arguments.bb180)
    except SliceError as error:
        print(f"slicefft: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
