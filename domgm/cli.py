# ----------------------------------------------------------------------------
# cli.py  domgm command line
# ----------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

from domgm import files
from domgm import spec as receiver
from domgm import tia
from domgm.gmid import build as gmid

DEFAULT_OUT = Path("build/spec")
CELLS       = ("miller_ota", "folded_ota")


# ---- report ----------------------------------------------------------------
def spec_record(loaded):
    values, baseband, requirement = loaded.values, loaded.baseband, loaded.requirement
    network = loaded.network
    return {
        "spec": loaded.name,
        "source": loaded.path,
        "inputs": values,
        "defaulted": list(loaded.defaulted),
        "baseband": {
            "gamma":               baseband["gamma"],
            "r_bb_ohm":            baseband["r_bb"],
            "r_rf_ohm":            baseband["r_rf"],
            "r_eq_ohm":            baseband["r_eq"],
            "r_src_ohm":           baseband["r_src"],
            "r_sh_ohm":            baseband["r_sh"],
            "c_bb_max_channel_pf": baseband["c_bb_max_channel"] * 1e12,
            "c_bb_pf":             baseband["c_bb"] * 1e12,
            "c_f_pf":              baseband["c_f"] * 1e12,
            "r_series_ohm":        baseband["r_series"],
            "gm_bound_ms":         baseband["gm_bound"] * 1e3,
            "s11_lo_db":           baseband["s11_lo_db"],
            "s11_edge_db":         baseband["s11_edge_db"],
        },
        "network": {
            "r_src_ohm":           network.source_resistance,
            "c_bb_pf":             network.baseband_capacitance * 1e12,
            "r_series_ohm":        network.series_resistance,
            "r_f_ohm":             network.feedback_resistance,
            "c_f_pf":              network.feedback_capacitance * 1e12,
            "r_load_ohm":          network.load_resistance,
            "c_load_pf":           network.load_capacitance * 1e12,
        },
        "opamp": {
            "a0_db":               requirement.a0_db,
            "gbw_mhz":             requirement.gbw / 1e6,
            "edge_mhz":            requirement.edge_frequency / 1e6,
            "error_dc_db":         requirement.error_dc_db,
            "error_edge_db":       requirement.error_edge_db,
            "beta_dc":             abs(requirement.beta_dc),
            "beta_edge":           abs(requirement.beta_edge),
            "load_dc_ohm":         requirement.load_dc,
            "a0_ceiling_db":       tia.A0_CEILING_DB,
            "r_series_at_a0_ohm":  baseband["r_series_derived"],
        },
        "rows": {name: {key: row[key] for key in ("figure", "min", "max", "unit") if key in row}
                 for name, row in loaded.rows.items()},
    }


def limit_text(row):
    if "min" in row:
        return f">= {row['min']:g} {row['unit']}"
    return f"<= {row['max']:g} {row['unit']}"


def spec_table(loaded):
    values, baseband, requirement = loaded.values, loaded.baseband, loaded.requirement
    channel = values["channel_bandwidth_mhz"]
    edge = requirement.edge_frequency / 1e6
    row_db = loaded.rows["dc_gain"]["min"]

    def default(key):
        return "default" if key in loaded.defaulted else ""

    baseband_rows = [
        ("gamma",                          f"{baseband['gamma']:.4f}",           "",    ""),
        ("R_BB",                           f"{baseband['r_bb']:.2f}",            "ohm", ""),
        ("R_RF",                           f"{baseband['r_rf']:.2f}",            "ohm", ""),
        ("R_eq",                           f"{baseband['r_eq']:.2f}",            "ohm", ""),
        ("R_src",                          f"{baseband['r_src']:.2f}",           "ohm", ""),
        ("R_sh",                           f"{baseband['r_sh']:.2f}",            "ohm", ""),
        (f"C_BB,max({channel:g} MHz)",     f"{baseband['c_bb_max_channel'] * 1e12:.1f}", "pF", ""),
        ("C_BB",                           f"{baseband['c_bb'] * 1e12:.1f}",     "pF",  default("baseband_pf")),
        ("C_F",                            f"{baseband['c_f'] * 1e12:.2f}",      "pF",  default("tia_feedback_pf")),
        (f"R_series (A0 = {row_db:g} dB)", f"{baseband['r_series']:.2f}",        "ohm", ""),
        ("gm bound 1/(R_F Q)",             f"{baseband['gm_bound'] * 1e3:.3f}",  "mS",  ""),
        ("S11 at f_LO",                    f"{baseband['s11_lo_db']:.2f}",       "dB",  ""),
        (f"S11 at f_LO + {edge:g} MHz",    f"{baseband['s11_edge_db']:.2f}",     "dB",  ""),
    ]
    opamp_rows = [
        ("A0",                     f"{requirement.a0_db:.2f} dB",         "dc_gain"),
        ("GBW",                    f"{requirement.gbw / 1e6:.2f} MHz",    "ugb"),
        ("error at DC",            f"{requirement.error_dc_db:.3f} dB",   "tia_error_dc"),
        (f"error at {edge:g} MHz", f"{requirement.error_edge_db:.3f} dB", "tia_error_edge"),
    ]

    lines = [f"{loaded.name}  {values['mode']}, {channel:g} MHz channel, f_edge {edge:g} MHz "
             f"({loaded.path})", ""]
    lines.append(f"{'Baseband':<24}{'Value':>10}  Unit")
    for label, value, unit, note in baseband_rows:
        lines.append(f"{label:<24}{value:>10}  {unit:<5}{note}".rstrip())
    lines.append("")
    lines.append(f"{'Op-amp specification':<24}{'Derived':>12}  {'Row':<16}Limit")
    for label, value, name in opamp_rows:
        lines.append(f"{label:<24}{value:>12}  {name:<16}{limit_text(loaded.rows[name])}")
    lines.append("")
    lines.append(f"The derived A0 holds in the TIA load ({requirement.load_dc:.0f} ohm at DC), "
                 "while the dc_gain row")
    lines.append(f"is benched into 5 kohm and 2 pF. The A0 ceiling is {tia.A0_CEILING_DB:g} dB.")
    return "\n".join(lines)


def write_json(record, folder):
    target = folder / f"{record['spec']}.json"
    files.write_atomically(target, json.dumps(record, indent=2) + "\n")
    return target


# ---- commands --------------------------------------------------------------
def command_spec(arguments):
    try:
        loaded = receiver.load(arguments.spec, arguments.limits)
    except receiver.SpecError as error:
        print(f"domgm spec: {error}", file=sys.stderr)
        return 1

    print(spec_table(loaded))
    target = write_json(spec_record(loaded), Path(arguments.out))
    print(f"\nwrote {target}")
    return 0


def process_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"needs at least one process, not {value}")
    return value


def command_tables(arguments):
    try:
        result = gmid.build_tables(jobs=arguments.jobs, cache=arguments.cache)
    except gmid.BuildError as error:
        print(f"domgm tables: {error}", file=sys.stderr)
        return 1

    if result.built:
        print(f"key        {result.key}")
        print(f"tables     {result.folder}")
        print(f"sweeps     {result.sweeps} on {result.processes} processes")
        print(f"time       {result.seconds:.1f} s")
        print(f"ideal      {result.ideal:.1f} s  ({result.sweeps} x {result.mean:.3f} s / "
              f"{result.processes})")
        print(f"ratio      {result.seconds / result.ideal:.2f}")
        return 0

    stored = json.loads((result.folder / "manifest.json").read_text())
    print(f"key        {result.key}")
    print(f"tables     {result.folder} (reused in {result.seconds:.2f} s)")
    print(f"sweeps     0 run, {stored['sweeps']} at build on {stored['processes']} processes")
    print(f"time       {stored['build_s']:.1f} s at build")
    print(f"ideal      {stored['ideal_s']:.1f} s  ({stored['sweeps']} x "
          f"{stored['mean_sweep_s']:.3f} s / {stored['processes']})")
    return 0


def command_size(arguments):
    from domgm.sizing import run

    try:
        limits = arguments.limits or str(receiver.DEFAULT_LIMITS.with_name(f"{arguments.cell}.limits.toml"))
        path, broken, seconds = run.size(arguments.spec, limits, Path(arguments.out),
                                         jobs=arguments.jobs, cell=arguments.cell)
    except (receiver.SpecError, run.SizeError, run.search.SearchError) as error:
        print(f"domgm size: {error}", file=sys.stderr)
        return 1

    print(f"wrote {path} and its views in {seconds:.1f} s")
    if broken:
        print("domgm size: the chosen design breaks " + "; ".join(broken), file=sys.stderr)
        return 1
    return 0


def command_report(arguments):
    from domgm import report

    try:
        path = report.write_report(arguments.cell, out=Path(arguments.out))
    except report.ReportError as error:
        print(f"domgm report: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


def command_datasheet(arguments):
    from domgm import datasheet, report

    try:
        path = datasheet.write_datasheet(arguments.cell, out=Path(arguments.out))
    except report.ReportError as error:
        print(f"domgm datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} and its plots")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="domgm")
    commands = parser.add_subparsers(dest="command", required=True)

    spec_parser = commands.add_parser(
        "spec", help="check a receiver spec and derive the op-amp specification")
    spec_parser.add_argument("spec", help="receiver spec (YAML)")
    spec_parser.add_argument("--limits", default=str(receiver.DEFAULT_LIMITS),
                             help="limits file with the binding rows")
    spec_parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder of the derived JSON")
    spec_parser.set_defaults(handler=command_spec)

    tables_parser = commands.add_parser(
        "tables", help="build or reuse the gm/ID tables of every corner")
    tables_parser.add_argument("--jobs", type=process_count, default=None,
                               help="parallel sweeps (default: the number of cores)")
    tables_parser.add_argument("--cache", default=None,
                               help="cache folder (default: ${XDG_CACHE_HOME:-~/.cache}/domgm)")
    tables_parser.set_defaults(handler=command_tables)

    size_parser = commands.add_parser(
        "size", help="size miller_ota from the gm/ID tables over every corner")
    size_parser.add_argument("spec", help="receiver spec (YAML)")
    size_parser.add_argument("--cell", default="miller_ota", choices=("miller_ota", "folded_ota"),
                             help="cell to size")
    size_parser.add_argument("--limits", default=None,
                             help="limits file with the rows and corners (default: the cell's)")
    size_parser.add_argument("--out", default="build/size", help="folder of CELL/sizing.json")
    size_parser.add_argument("--jobs", type=process_count, default=None,
                             help="parallel designs (default: the number of cores)")
    size_parser.set_defaults(handler=command_size)

    report_parser = commands.add_parser(
        "report", help="results table of a cell from its sign-off run")
    report_parser.add_argument("cell", choices=CELLS, help="cell to report")
    report_parser.add_argument("--out", default="doc", help="folder of results_CELL.md")
    report_parser.set_defaults(handler=command_report)

    datasheet_parser = commands.add_parser(
        "datasheet", help="datasheet and plots of a cell from its sign-off run")
    datasheet_parser.add_argument("cell", choices=CELLS, help="cell to describe")
    datasheet_parser.add_argument("--out", default="doc",
                                  help="folder of datasheet_CELL.md and its plots")
    datasheet_parser.set_defaults(handler=command_datasheet)

    arguments = parser.parse_args(argv)
    return arguments.handler(arguments)
