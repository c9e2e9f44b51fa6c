# ----------------------------------------------------------------------------
# gaincheck.py  predicted DC gain against a simulation
# ----------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

from domgm import spec as receiver
from domgm.report import ReportError, is_nominal, read_values
from domgm.sizing import limits as limits_file
from domgm.sizing import miller
from domgm.sizing.run import FingerCapacitances

# The nodal model reads the schematic's DC gain within 0.05 dB at all seven
# corners, so 0.5 dB is ten times its error and half the 1 dB the sizing is
# held to. A table read for the wrong device moves the gain by several dB.
TOLERANCE_DB = 0.5


class CheckError(RuntimeError):
    pass


# ---- inputs ----------------------------------------------------------------
def design_of(sizing_path):
    try:
        sizing = json.loads(Path(sizing_path).read_text())
        devices = {device["name"]: device for device in sizing["devices"]}
        return miller.Design(
            pair_fingers=devices["M1"]["fingers"], pair_length=devices["M1"]["l_um"],
            load_fingers=devices["M3"]["fingers"], load_length=devices["M3"]["l_um"],
            output_fingers=devices["M6"]["fingers"], output_length=devices["M6"]["l_um"],
            tail_fingers=devices["M5"]["fingers"], source_fingers=devices["M7"]["fingers"],
            source_length=devices["M5"]["l_um"], cc_side=sizing["cc"]["w_um"],
            rz_length=sizing["rz"]["l_um"], rz_width=sizing["rz"]["w_um"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{sizing_path}: cannot read the sizing ({error!r})") from None


def simulated_gains(values_path, corners, row="dc_gain"):
    """DC gain of each corner at the nominal IBIAS, at which the sizing predicts, from a
    spec/values.csv of signoff."""
    try:
        table = read_values(values_path)
        found = table[(table["row"] == row) & (table["statistic"] == "") & (table["sample"] == "")]
        found = found[[is_nominal(bias) for bias in found["bias"]]]
    except ReportError as error:
        raise CheckError(f"cannot read the simulated figures: {error}") from None
    twice = found[found.duplicated("corner")]
    if not twice.empty:
        raise CheckError(f"{values_path}: {row} at {twice.iloc[0]['corner']} is given at two "
                         f"nominal bias points")
    gains = dict(zip(found["corner"], found["value"]))
    missing = [corner for corner in corners if corner not in gains]
    if missing:
        raise CheckError(f"{values_path}: no {row} at {', '.join(missing)}")
    return gains


# ---- prediction ------------------------------------------------------------
def predicted_gains(design, corners, correction=None):
    gains = {}
    for corner in corners:
        try:
            op = miller.operating_point(design, corner)
        except miller.ModelError as error:
            raise CheckError(f"no bias point at {corner.name}: {error}") from None
        gains[corner.name] = miller.dc_gain_db(design, op, correction)
    return gains


def compare(predicted, simulated, tolerance=TOLERANCE_DB):
    """Rows (corner, predicted, simulated, error) and the corners outside the tolerance."""
    rows, failed = [], []
    for corner, value in predicted.items():
        if corner not in simulated:
            raise CheckError(f"no simulated DC gain at {corner}")
        error = value - simulated[corner]
        rows.append((corner, value, simulated[corner], error))
        if abs(error) > tolerance:
            failed.append(corner)
    return rows, failed


# ---- factor check ----------------------------------------------------------
def factor_failures(predicted, simulated, factor=1.5):
    """Figures whose prediction lies outside a factor of the simulated value, with the ratio."""
    failures = []
    for name, value in predicted.items():
        if name not in simulated:
            raise CheckError(f"no simulated {name}")
        reference = simulated[name]
        if not isinstance(reference, (int, float)) or not math.isfinite(reference) or reference <= 0:
            raise CheckError(f"simulated {name} is {reference!r}, not a positive number")
        ratio = value / reference
        if not 1 / factor <= ratio <= factor:
            failures.append((name, ratio))
    return failures


# ---- command ---------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m domgm.sizing.gaincheck",
                                     description="Compare the predicted DC gain with a simulation.")
    parser.add_argument("sizing", help="sizing.json of miller_ota")
    parser.add_argument("values", help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--limits", default=str(receiver.DEFAULT_LIMITS))
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_DB, help="dB")
    arguments = parser.parse_args(argv)

    try:
        from domgm.gmid import fingers

        _, corners = limits_file.read(arguments.limits)
        design = design_of(arguments.sizing)
        simulated = simulated_gains(arguments.values, [corner.name for corner in corners])
        predicted = predicted_gains(design, corners, FingerCapacitances(fingers.load()))
        rows, failed = compare(predicted, simulated, arguments.tolerance)
    except (CheckError, limits_file.LimitsError) as error:
        print(f"dc-gain check failed: {error}", file=sys.stderr)
        return 1

    print(f"DC gain of {arguments.sizing} against {arguments.values}")
    print(f"{'corner':<12}{'predicted':>11}{'simulated':>11}{'error':>8}")
    for corner, value, reference, error in rows:
        print(f"{corner:<12}{value:>11.3f}{reference:>11.3f}{error:>+8.3f}")
    if failed:
        print(f"dc-gain check failed: off by more than {arguments.tolerance:g} dB at "
              f"{', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"within {arguments.tolerance:g} dB at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
