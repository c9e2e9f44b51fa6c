# ----------------------------------------------------------------------------
# nwell.py  stand-in check of the input pair's n-well
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from domgm.report import SUFFIXES, ReportError, read_values

ROOT     = Path(__file__).resolve().parents[1]
KIT_LIB  = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
SUBCKT   = "ddnwpsub"
PREFIX   = "nwell_"
AGREE    = 0.01
PENDING_PREFIX = "domgm:miss:nwell."

# The kit's n-well to substrate diode is ddnwpsub (pins NWell and bn), the
# outer diode of its isolbox device (Testfield T327). It is taken at its
# default xd of 0, and its drawn l and w are the rectangle with the well's
# area and perimeter.
WELL_PIN = "nwell"
SUB_PIN  = "bn"

NUMBER   = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])",
                      re.IGNORECASE)
FIGURE   = re.compile(r"^(\w+) (\S+): (.*)$")


class WellError(Exception):
    pass


# ---- kit diode -------------------------------------------------------------
def evaluate(text, names):
    """Value of a SPICE expression over names, with unit suffixes."""
    text = text.strip().strip("'").strip('"').strip("{}")

    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        if match.group(3):
            value *= 10.0 ** SUFFIXES[match.group(3).lower()]
        return repr(value)

    expression = NUMBER.sub(number, text)
    scope = {"ln": math.log, "log": math.log, "sqrt": math.sqrt, "exp": math.exp, "abs": abs}
    scope.update(names)
    try:
        return float(eval(expression, {"__builtins__": {}}, scope))
    except Exception as error:
        raise WellError(f"cannot evaluate {text!r}: {error}") from None


def assignments(text):
    """name=value pairs of a card, values quoted or bare."""
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s=]+)", text)
    return [(name.lower(), value) for name, value in pairs]


def card_lines(path):
    """Cards of a SPICE library: comments dropped, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise WellError(f"missing kit library {path}")
    cards = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise WellError(f"{path}: continuation before any card")
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


@dataclass
class Diode:
    name:   str
    anode:  str
    cathode: str
    model:  str
    area:   float
    pj:     float


def read_diode(path, length_um, width_um):
    """Diodes and models of the kit's n-well diode drawn length_um by width_um."""
    cards = card_lines(path)
    start = [index for index, card in enumerate(cards)
             if card.lower().split()[:2] == [".subckt", SUBCKT]]
    if len(start) != 1:
        raise WellError(f"{path} defines .subckt {SUBCKT} {len(start)} times, expected once")
    body = []
    for card in cards[start[0] + 1:]:
        if card.lower().split()[0] == ".ends":
            break
        body.append(card)
    else:
        raise WellError(f"{path}: .subckt {SUBCKT} has no .ends")
    pins = [pin.lower() for pin in cards[start[0]].split()[2:]]
    if sorted(pins) != sorted([WELL_PIN, SUB_PIN]):
        raise WellError(f"{path}: .subckt {SUBCKT} has pins {' '.join(pins)}, "
                        f"expected {WELL_PIN} and {SUB_PIN}")

    # parameters, with the drawn sides in place of the defaults
    names = {}
    drawn = {"l": length_um * 1e-6, "w": width_um * 1e-6}
    for card in body:
        if card.lower().startswith((".param", ".params")):
            for name, value in assignments(card.split(None, 1)[1] if " " in card else ""):
                names[name] = drawn[name] if name in drawn else evaluate(value, names)
    if not drawn.keys() <= names.keys():
        raise WellError(f"{path}: .subckt {SUBCKT} has no parameters l and w")

    # models, and the diodes of the branches that hold
    models = {}
    diodes = []
    taken = []
    for card in body:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".if":
            taken.append(bool(evaluate(card[3:].strip().strip("()"), names)) if all(taken) else False)
        elif keyword == ".elseif":
            raise WellError(f"{path}: .elseif in .subckt {SUBCKT} is not read")
        elif keyword == ".else":
            if not taken:
                raise WellError(f"{path}: .else without .if in .subckt {SUBCKT}")
            taken[-1] = not taken[-1]
        elif keyword == ".endif":
            if not taken:
                raise WellError(f"{path}: .endif without .if in .subckt {SUBCKT}")
            taken.pop()
        elif keyword == ".model":
            if len(words) < 3 or words[2].lower() != "d":
                raise WellError(f"{path}: {card[:60]} is not a diode model")
            models[words[1].lower()] = assignments(" ".join(words[3:]))
        elif keyword[0] == "d" and all(taken):
            if len(words) < 4:
                raise WellError(f"{path}: short diode card {card!r}")
            sizes = dict(assignments(" ".join(words[4:])))
            diodes.append(Diode(words[0].lower(), words[1].lower(), words[2].lower(), words[3].lower(),
                                evaluate(sizes.get("area", "1"), names),
                                evaluate(sizes.get("pj", "0"), names)))
        elif keyword[0] not in ".d":
            raise WellError(f"{path}: .subckt {SUBCKT} holds {card[:40]!r}, which is not read")
    if taken:
        raise WellError(f"{path}: .if without .endif in .subckt {SUBCKT}")

    # Only the models of the diodes in use are evaluated, because the others
    # may hold expressions that fail at this xd (ln(xds) at xd = 0).
    used = {}
    for diode in diodes:
        if diode.model not in models:
            raise WellError(f"{path}: diode {diode.name} uses model {diode.model}, which is not defined")
        if {diode.anode, diode.cathode} != {WELL_PIN, SUB_PIN}:
            raise WellError(f"{path}: diode {diode.name} joins {diode.anode} and {diode.cathode}")
        used[diode.model] = {name: evaluate(value, names) for name, value in models[diode.model]}
    if not any(is_capacitive(used[diode.model]) for diode in diodes):
        raise WellError(f"{path}: no diode of {SUBCKT} carries cj or cjsw")
    return diodes, used


def is_capacitive(model):
    return model.get("cj", 0) > 0 or model.get("cjsw", 0) > 0


def capacitance(diodes, models, volts):
    """Depletion capacitance in F at tnom with the well volts above the substrate."""
    if not math.isfinite(volts) or volts < 0:
        raise WellError(f"the well must be reverse-biased, not at {volts} V")
    total = 0.0
    for diode in diodes:
        model = models[diode.model]
        reverse = volts if diode.cathode == WELL_PIN else -volts
        if reverse < 0 and is_capacitive(model):
            raise WellError(f"diode {diode.name} of {SUBCKT} would be forward-biased")
        for charge, potential, grading, size in (("cj", "vj", "mj", diode.area),
                                                 ("cjsw", "php", "mjsw", diode.pj)):
            if model.get(charge, 0) == 0:
                continue
            if potential not in model or grading not in model:
                raise WellError(f"model {diode.model} gives {charge} without {potential} and {grading}")
            total += size * model[charge] * (1 + reverse / model[potential]) ** -model[grading]
    return total


# ---- netlist copy ----------------------------------------------------------
def model_card(name, model):
    values = " ".join(f"{key}={value:.10g}" for key, value in model.items())
    return f".model {PREFIX}{name} d ({values})"


def well_cards(diodes, models, well_net, sub_net):
    nets = {WELL_PIN: well_net, SUB_PIN: sub_net}
    cards = [f"D{PREFIX}{diode.name} {nets[diode.anode]} {nets[diode.cathode]} {PREFIX}{diode.model} "
             f"area={diode.area:.10g} pj={diode.pj:.10g}" for diode in diodes]
    used = dict.fromkeys(diode.model for diode in diodes)
    return cards + [model_card(name, models[name]) for name in used]


def add_well(netlist, cell, well_net, sub_net, cards):
    """The netlist with cards placed inside .subckt cell, which must use both nets."""
    lines = netlist.splitlines()
    start = [index for index, line in enumerate(lines)
             if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(start) != 1:
        raise WellError(f"the netlist defines .subckt {cell} {len(start)} times, expected once")
    end = next((index for index in range(start[0] + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise WellError(f".subckt {cell} has no .ends")
    words = {word.upper() for line in lines[start[0]:end] if not line.startswith("*") for word in line.split()}
    for net in (well_net, sub_net):
        if net.upper() not in words:
            raise WellError(f".subckt {cell} has no net {net}")
    return "\n".join(lines[:end] + cards + lines[end:]) + "\n"


# The bench reads TAIL's level and the well's capacitance in the follower at
# VCM, the operating point of every small-signal bench.
WELL_BENCH = """miller_ota n-well operating point (generated by domgm.nwell)
.param vcm   = 0.4
.param ibias = 10u

Vdd    vdd    0      {{vdd}}
Vcm    vcm    0      {{vcm}}
Ibias  ibias  0      {{ibias}}
Xdut   vcm out out ibias vdd 0 {cell}
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
op
let tail_v  = v(xdut.{net})
let well_ff = ({total}) * 1e15
print tail_v
print well_ff
.endc

.end
"""


def well_bench(cell, net, diodes, models):
    terms = [f"@d.xdut.d{PREFIX}{diode.name}[cd]" for diode in diodes if is_capacitive(models[diode.model])]
    return WELL_BENCH.format(cell=cell, net=net.lower(), total=" + ".join(terms))


# ---- configurations --------------------------------------------------------
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    raise WellError(f"cannot write {value!r} into a configuration")


def write_config(include, cell, benches):
    lines = [f"include    = {toml_value(include)}", "", "[[cell]]"]
    lines += [f"{key:<10} = {toml_value(value)}" for key, value in cell.items()]
    for name, deck in benches.items():
        lines += ["", "[[bench]]", f"name       = {toml_value(name)}", f"deck       = {toml_value(deck)}"]
    return "\n".join(lines) + "\n"


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise WellError(f"missing configuration {path}")
    try:
        config = tomllib.loads(path.read_text())
        include = config["include"]
        limits = tomllib.loads((ROOT / include).read_text())
    except (tomllib.TOMLDecodeError, KeyError, OSError) as error:
        raise WellError(f"cannot read {path} and its limits: {error}") from None
    cells = config.get("cell", [])
    if len(cells) != 1:
        raise WellError(f"{path} holds {len(cells)} cells, expected 1")
    decks = {bench["name"]: bench["deck"] for bench in config.get("bench", [])}
    return include, cells[0], decks, limits


def rows_of(limits, benches):
    """Spec rows whose figure one of the benches prints, with their run count."""
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {}
    for spec in limits.get("spec", []):
        bench = spec["figure"].split(".")[0]
        if bench not in benches or spec.get("samples", 0):
            continue
        count = len(spec.get("corners", corners))
        for values in spec.get("at", {}).values():
            count *= len(values) if isinstance(values, list) else 1
        rows[spec["name"]] = {"min": spec.get("min"), "max": spec.get("max"),
                              "unit": spec.get("unit", ""), "count": count}
    missing = [bench for bench in benches if not any(spec["figure"].split(".")[0] == bench
                                                     for spec in limits.get("spec", []))]
    if missing:
        raise WellError(f"no row of the specification reads bench {', '.join(missing)}")
    return rows


# ---- runs ------------------------------------------------------------------
def simulate(config, benches, out, jobs, log):
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--samples", "0",
               "--out", str(out), "-j", str(jobs)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise WellError("signoff is not installed") from None
    Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result.stdout


def figures(values_path, rows):
    """row -> {where: value}, every row at its full count of runs."""
    try:
        table = read_values(values_path)
    except ReportError as error:
        raise WellError(str(error)) from None
    found = {}
    for name, row in rows.items():
        lines = table[table["row"] == name]
        values = dict(zip(lines["where"], lines["value"]))
        if len(values) != row["count"]:
            raise WellError(f"{values_path}: {name} has {len(values)} values, expected {row['count']}")
        if not all(math.isfinite(value) for value in values.values()):
            raise WellError(f"{values_path}: {name} holds a value that is not a number")
        found[name] = values
    return found


def printed(stdout, bench, names):
    """Figures that a bench printed at each corner, from signoff sim's output."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) != bench:
            continue
        pairs = dict(pair.split("=", 1) for pair in match.group(3).split(", ") if "=" in pair)
        try:
            found[match.group(2)] = {name: float(pairs[name]) for name in names}
        except (KeyError, ValueError):
            raise WellError(f"the {bench} bench printed {line!r}") from None
    return found


def misses(limit, value):
    return ((limit["min"] is not None and value < limit["min"])
            or (limit["max"] is not None and value > limit["max"]))


def agrees(simulated, formula):
    """The simulator's well within AGREE of the depletion formula."""
    return math.isfinite(simulated) and abs(simulated - formula) <= AGREE * abs(formula)


def limit_text(limit):
    parts = []
    if limit["min"] is not None:
        parts.append(f">= {limit['min']:g}")
    if limit["max"] is not None:
        parts.append(f"<= {limit['max']:g}")
    return ", ".join(parts)


def worst(limit, values):
    """Corner and value that come nearest to, or furthest past, the limit."""
    if limit["min"] is not None:
        return min(values.items(), key=lambda item: item[1])
    return max(values.items(), key=lambda item: item[1])


# ---- check -----------------------------------------------------------------
def check(arguments):
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    relative = Path(os.path.relpath(out, ROOT))

    well = json.loads(Path(arguments.well).read_text()) if Path(arguments.well).is_file() else None
    if not well or not {"area_um2", "perimeter_um", "length_um", "width_um"} <= well.keys():
        raise WellError(f"missing or incomplete well figures {arguments.well}")

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LIB
    diodes, models = read_diode(kit, well["length_um"], well["width_um"])

    include, cell, decks, limits = read_config(arguments.config)
    benches = list(arguments.benches)
    unknown = [bench for bench in benches if bench not in decks]
    if unknown:
        raise WellError(f"{arguments.config} has no bench {', '.join(unknown)}")
    rows = rows_of(limits, benches)

    netlist = ROOT / cell["schematic"]
    if not netlist.is_file():
        raise WellError(f"missing netlist {netlist}")
    cards = well_cards(diodes, models, arguments.net, arguments.substrate)
    (out / f"{cell['name']}.spice").write_text(
        f"* {cell['name']} with the n-well diode on {arguments.net} (generated by domgm.nwell)\n"
        + add_well(netlist.read_text(), cell["name"], arguments.net, arguments.substrate, cards))
    (out / "well.sp").write_text(well_bench(cell["name"], arguments.net, diodes, models))

    chosen = {bench: decks[bench] for bench in benches}
    plain = dict(cell)
    padded = dict(cell, schematic=str(relative / f"{cell['name']}.spice"))
    (out / "plain.toml").write_text(write_config(include, plain, chosen))
    (out / "well.toml").write_text(write_config(include, padded, {**chosen, "well": str(relative / "well.sp")}))

    # ---- simulations -------------------------------------------------------
    for run in ("plain", "well"):
        shutil.rmtree(out / run, ignore_errors=True)
    simulate(relative / "plain.toml", benches, relative / "plain", arguments.jobs, out / "plain.log")
    stdout = simulate(relative / "well.toml", benches + ["well"], relative / "well", arguments.jobs,
                      out / "well.log")
    without = figures(out / "plain" / "spec" / "values.csv", rows)
    padded_figures = figures(out / "well" / "spec" / "values.csv", rows)
    for name in rows:
        if without[name].keys() != padded_figures[name].keys():
            raise WellError(f"{name} was run at other points with the well than without")
    operating = printed(stdout, "well", ("tail_v", "well_ff"))
    corners = [corner for corner in limits.get("corner", [])]
    if set(operating) != {corner["name"] for corner in corners}:
        raise WellError(f"the well bench gave figures at {', '.join(sorted(operating)) or 'no corner'}")

    # ---- well --------------------------------------------------------------
    nominal = models[next(diode.model for diode in diodes if is_capacitive(models[diode.model]))].get("tnom", 27)
    at_nominal = [corner["name"] for corner in corners if corner["temp"] == nominal]
    if not at_nominal:
        raise WellError(f"no corner at the model's {nominal:g} C, where the diode can be checked")
    typical = at_nominal[0]
    tail = operating[typical]["tail_v"]
    zero_ff = capacitance(diodes, models, 0.0) * 1e15
    tail_ff = capacitance(diodes, models, tail) * 1e15
    simulated = operating[typical]["well_ff"]
    if not agrees(simulated, tail_ff):
        raise WellError(f"the simulator's well reads {simulated:.2f} fF at {typical}, "
                        f"the model's formula {tail_ff:.2f} fF")

    lines = [f"n-well on {arguments.net}: {well['area_um2']:.3f} um2, {well['perimeter_um']:.3f} um "
             f"({well['length_um']:.3f} x {well['width_um']:.3f} um)",
             f"{SUBCKT} at {nominal:g} C: {zero_ff:.1f} fF at 0 V, {tail_ff:.1f} fF at {tail:.3f} V "
             f"({arguments.net} at {typical}; simulated {simulated:.1f} fF)",
             "",
             f"{'corner':<12} {arguments.net + ' (V)':>9} {'well (fF)':>10}"]
    lines += [f"{name:<12} {values['tail_v']:>9.4f} {values['well_ff']:>10.2f}"
              for name, values in operating.items()]

    # ---- figures -----------------------------------------------------------
    lines += ["", f"{'row':<14} {'where':<22} {'limit':>9} {'without':>10} {'with':>10} {'change':>9}  status"]
    failed = []
    records = []
    for name, limit in rows.items():
        for where, before in without[name].items():
            after = padded_figures[name][where]
            status = "missed" if misses(limit, after) else "met"
            if misses(limit, before):
                status = "missed without the well"
            if status != "met":
                failed.append((name, where))
            lines.append(f"{name:<14} {where:<22} {limit_text(limit):>9} {before:>10.4g} {after:>10.4g} "
                         f"{after - before:>+9.3g}  {status}")
            records.append({"row": name, "where": where, "unit": limit["unit"], "without": before,
                            "with": after})

    lines += ["", "worst of each row, without and with the well:"]
    for name, limit in rows.items():
        before = worst(limit, without[name])
        after = worst(limit, padded_figures[name])
        lines.append(f"  {name}: {before[1]:.4g} at {before[0]}, {after[1]:.4g} {limit['unit']} at {after[0]} "
                     f"({limit_text(limit)})")

    summary = {"well": well, "capacitance_ff": {"zero_bias": zero_ff, "tail": tail_ff, "tail_v": tail,
                                                "corner": typical, "simulated": simulated},
               "operating": operating, "figures": records, "failed": failed}
    (out / "nwell.json").write_text(json.dumps(summary, indent=2) + "\n")
    print("\n".join(lines))
    if not failed:
        print("nwellcheck: every figure meets its limit with the well")
        return 0

    listed = listed_rows(Path(arguments.pending)) if arguments.pending else set()
    known, open_misses = split_misses(failed, listed)
    if known:
        print(f"nwellcheck: listed in signoff/pending: {'; '.join(known)}")
    if open_misses:
        print(f"nwellcheck: {len(open_misses)} figures miss their limit: {'; '.join(open_misses)}",
              file=sys.stderr)
        return 1
    return 0


def split_misses(failed, listed):
    """Misses whose row is listed in the pending list, and the others."""
    known = [f"{name} at {where}" for name, where in failed if name in listed]
    open_misses = [f"{name} at {where}" for name, where in failed if name not in listed]
    return known, open_misses


def listed_rows(path):
    """Rows whose misses with the well stand in the pending list as domgm:miss:nwell.ROW."""
    if not path.is_file():
        raise WellError(f"missing pending list {path}")
    rows = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith(PENDING_PREFIX):
            row = key[len(PENDING_PREFIX):]
            if not re.fullmatch(r"[a-z0-9_]+", row):
                raise WellError(f"{path}: garbled pending key {key}")
            rows.add(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="domgm.nwell", description="stand-in check of an n-well")
    parser.add_argument("config", help="signoff configuration of the cell")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--well", required=True, help="figures of layout/measure_well.py")
    parser.add_argument("--net", default="TAIL")
    parser.add_argument("--substrate", default="VSS")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/nwell")
    parser.add_argument("--pending", help="pending list whose domgm:miss:nwell.ROW rows are excused")
    arguments = parser.parse_args(argv)
    try:
        return check(arguments)
    except WellError as error:
        print(f"nwellcheck: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
