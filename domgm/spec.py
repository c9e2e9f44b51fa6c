# ----------------------------------------------------------------------------
# spec.py  receiver spec loader and its checks
# ----------------------------------------------------------------------------
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from domgm import mixer, tia

# The limits are found from the work tree that holds this package, so the
# command runs from any folder.
ROOT           = Path(__file__).resolve().parents[1]
DEFAULT_LIMITS = ROOT / "signoff" / "miller_ota.limits.toml"
ROWS = ("dc_gain", "ugb", "tia_error_dc", "tia_error_edge")


class SpecError(ValueError):
    pass


class Refused(Exception):
    pass


# ---- key rules -------------------------------------------------------------
def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def as_float(value):
    if not is_number(value):
        raise Refused("is not a number")
    try:
        return float(value)
    except OverflowError:
        raise Refused("is out of range") from None


@dataclass(frozen=True)
class Number:
    low: float
    high: float
    unit: str = ""
    required: bool = True

    def allowed(self):
        return f"{self.low:g} to {self.high:g} {self.unit}".rstrip()

    def check(self, value):
        number = as_float(value)
        if not math.isfinite(number) or not self.low <= number <= self.high:
            raise Refused("is out of range")
        return number


@dataclass(frozen=True)
class Integer:
    low: int
    high: int
    required: bool = True

    def allowed(self):
        return f"integer {self.low} to {self.high}"

    def check(self, value):
        if not is_number(value):
            raise Refused("is not a number")
        if not isinstance(value, int):
            raise Refused("is not an integer")
        if not self.low <= value <= self.high:
            raise Refused("is out of range")
        return value


@dataclass(frozen=True)
class Choice:
    options: tuple
    unit: str = ""
    required: bool = True

    def allowed(self):
        return f"one of {', '.join(str(option) for option in self.options)} {self.unit}".rstrip()

    def check(self, value):
        numeric = all(is_number(option) for option in self.options)
        if numeric and not is_number(value):
            raise Refused("is not a number")
        if not numeric and not isinstance(value, str):
            raise Refused("is not a name")
        for option in self.options:
            if value == option:
                return option
        raise Refused("is not allowed")


@dataclass(frozen=True)
class Flag:
    required: bool = True

    def allowed(self):
        return "true or false"

    def check(self, value):
        if not isinstance(value, bool):
            raise Refused("is not true or false")
        return value


@dataclass(frozen=True)
class Span:
    """A [low, high] pair, optionally inside fixed bounds."""

    low: float = -math.inf
    high: float = math.inf
    unit: str = ""
    required: bool = True

    def allowed(self):
        inside = f", each {self.low:g} to {self.high:g} {self.unit}" if math.isfinite(self.low) else ""
        return f"[low, high] with low below high{inside}".rstrip()

    def check(self, value):
        if not isinstance(value, list) or len(value) != 2:
            raise Refused("is not a pair [low, high]")
        if not all(is_number(item) for item in value):
            raise Refused("is not a pair of numbers")
        low, high = (as_float(item) for item in value)
        if not (math.isfinite(low) and math.isfinite(high)):
            raise Refused("is not a pair of finite numbers")
        if not (self.low <= low <= self.high and self.low <= high <= self.high):
            raise Refused("is out of range")
        if not low < high:
            raise Refused("does not have low below high")
        return [low, high]


# ---- receiver spec keys ----------------------------------------------------
# tia_feedback_pf and baseband_pf may be left out, and then follow the channel.
KEYS = {
    "source_resistance_ohm":  Number(1, 1000, "ohm"),
    "paths":                  Integer(3, 16),
    "switch_ron_ohm":         Number(0.1, 100, "ohm"),
    "differential":           Flag(),
    "lo_band_mhz":            Span(100, 3000, "MHz"),
    "channel_bandwidth_mhz":  Choice((1, 2, 4), "MHz"),
    "mode":                   Choice(("zif", "lif")),
    "if_mhz":                 Choice((1, 1.5), "MHz", required=False),
    "gain_range_db":          Span(unit="dB"),
    "tia_feedback_ohm":       Number(100, 100000, "ohm"),
    "tia_feedback_pf":        Number(0, 1000, "pF", required=False),
    "baseband_pf":            Number(0, 10000, "pF", required=False),
    "filter_q":               Number(0.05, 1),
    "gain_error_dc_db":       Number(0.01, 3, "dB"),
    "gain_error_edge_db":     Number(0.1, 6, "dB"),
    "vcm_v":                  Number(0.2, 0.8, "V"),
}

IF_FOR_CHANNEL = {1: 1, 2: 1.5}
MATCH_KEYS = "switch_ron_ohm, source_resistance_ohm, differential"
NETWORK_KEYS = "tia_feedback_ohm, source_resistance_ohm, switch_ron_ohm, paths, differential"


# ---- loaded spec -----------------------------------------------------------
@dataclass(frozen=True)
class Spec:
    name: str
    path: str
    values: dict
    defaulted: tuple
    baseband: dict
    network: tia.Network
    requirement: tia.Requirement
    rows: dict


# ---- YAML without duplicate keys -------------------------------------------
class StrictLoader(yaml.SafeLoader):
    pass


def construct_mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if not isinstance(key, (str, int, float, bool)) and key is not None:
            raise yaml.constructor.ConstructorError(
                None, None, f"a key must be a plain name, not {type(key).__name__}",
                key_node.start_mark)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"duplicate key {key!r}", key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


StrictLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, construct_mapping)


def read_yaml(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read the spec ({error.strerror or error})") from error
    try:
        document = yaml.load(text, Loader=StrictLoader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        reason = getattr(error, "problem", None) or " ".join(str(error).split())
        raise SpecError(f"{path}: not valid YAML{where} ({reason})") from error
    if document is None:
        raise SpecError(f"{path}: the spec is empty")
    if not isinstance(document, dict):
        raise SpecError(f"{path}: the spec must be a mapping of keys to values, "
                        f"not a {type(document).__name__}")
    return document


# ---- limits ----------------------------------------------------------------
def read_rows(limits):
    if not Path(limits).is_file():
        raise SpecError(f"{limits}: the limits file does not exist; give its path with --limits")
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{limits}: cannot read the limits ({error})") from error

    rows = {row.get("name"): row for row in table.get("spec", [])}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise SpecError(f"{limits}: no row {', '.join(missing)}")
    if not is_number(rows["dc_gain"].get("min")):
        raise SpecError(f"{limits}: row dc_gain has no min")
    for name in ROWS:
        if not any(is_number(rows[name].get(bound)) for bound in ("min", "max")):
            raise SpecError(f"{limits}: row {name} has no min or max")
    return {name: rows[name] for name in ROWS}


# ---- key checks ------------------------------------------------------------
def check_keys(document):
    values, problems = {}, []

    for key in document:
        if key not in KEYS:
            problems.append(f"unknown key {key!r}; the keys are {', '.join(KEYS)}")

    for key, rule in KEYS.items():
        if key not in document:
            if rule.required:
                problems.append(f"{key} is missing; allowed {rule.allowed()}")
            continue
        try:
            values[key] = rule.check(document[key])
        except Refused as reason:
            problems.append(f"{key} = {document[key]!r} {reason}; allowed {rule.allowed()}")

    mode, channel = values.get("mode"), values.get("channel_bandwidth_mhz")
    if mode == "lif" and channel is not None:
        if channel not in IF_FOR_CHANNEL:
            problems.append(f"mode, channel_bandwidth_mhz: lif is refused for a {channel} MHz "
                            "channel; allowed lif only for 1 and 2 MHz")
        elif "if_mhz" not in document:
            problems.append(f"if_mhz is missing; allowed {IF_FOR_CHANNEL[channel]} for a "
                            f"{channel} MHz lif channel")
        elif "if_mhz" in values and values["if_mhz"] != IF_FOR_CHANNEL[channel]:
            problems.append(f"if_mhz, channel_bandwidth_mhz: if_mhz = {values['if_mhz']} does not "
                            f"suit a {channel} MHz channel; allowed {IF_FOR_CHANNEL[channel]}")
    if mode == "zif" and "if_mhz" in document:
        problems.append("if_mhz, mode: if_mhz is set in zif mode; allowed in lif mode only")

    return values, problems


# ---- refused combinations --------------------------------------------------
def check_match(values, document):
    """Combinations refused before any network is drawn."""
    needed = ("source_resistance_ohm", "switch_ron_ohm", "differential")
    if any(key not in values for key in needed):
        return []
    port = [values[key] for key in needed]
    z_s, r_on = mixer.source_port(*port)
    problems = []
    if r_on >= z_s:
        problems.append(f"{MATCH_KEYS}: r_on = {r_on:g} ohm is not below R_S = {z_s:g} ohm "
                        "after the balun, so no R_BB can match; allowed r_on below R_S")

    # The shunt is checked on any integer M from 2, even one outside the
    # range, so that M = 2 is also refused for its own reason. From M = 3 on
    # R_sh is at least 2.16 (R_S + r_on), so no allowed M can trip it.
    paths = document.get("paths")
    if isinstance(paths, int) and not isinstance(paths, bool) and paths >= 2 and r_on < z_s:
        shunt = mixer.harmonic_shunt(port[0], port[1], paths, port[2])
        if shunt < z_s - r_on:
            problems.append(f"paths, {MATCH_KEYS}: the harmonic shunt R_sh = {shunt:.1f} ohm is "
                            f"below the match R_S - r_on = {z_s - r_on:.1f} ohm; allowed R_sh "
                            "of at least R_S - r_on")
    return problems


# ---- derived defaults ------------------------------------------------------
def edge_frequency(values):
    """f_edge in Hz: BW/2 for zif, if_mhz + BW/2 for lif."""
    half = values["channel_bandwidth_mhz"] / 2
    if values["mode"] == "lif":
        return (values["if_mhz"] + half) * 1e6
    return half * 1e6


def resolve_defaults(values):
    """Fill C_F and C_BB where the spec leaves them out."""
    resolved, defaulted, problems = dict(values), [], []
    f_edge = edge_frequency(values)
    port = (values["source_resistance_ohm"], values["switch_ron_ohm"], values["paths"],
            values["differential"])

    # C_BB defaults to C_BB,max at twice f_edge, not at the channel bandwidth.
    # The two agree for zif, but a lif channel has its far edge at if_mhz +
    # BW/2, and C_BB,max(BW) would put the baseband pole inside the channel.
    if "baseband_pf" not in values:
        resolved["baseband_pf"] = mixer.baseband_capacitance_max(2 * f_edge, *port) * 1e12
        defaulted.append("baseband_pf")
    if "tia_feedback_pf" not in values:
        resolved["tia_feedback_pf"] = 1e12 / (2 * math.pi * values["tia_feedback_ohm"] * f_edge)
        defaulted.append("tia_feedback_pf")

    rules = {"baseband_pf": "C_BB,max at 2 f_edge", "tia_feedback_pf": "1/(2 pi R_F f_edge)"}
    for key in defaulted:
        try:
            KEYS[key].check(resolved[key])
        except Refused:
            problems.append(f"{key} = {resolved[key]:.4g} (the default, {rules[key]}) is out of "
                            f"range; allowed {KEYS[key].allowed()}, or set {key} in the spec")
    return resolved, tuple(defaulted), problems


# ---- baseband and network --------------------------------------------------
def baseband_numbers(values, f_edge):
    port = (values["source_resistance_ohm"], values["switch_ron_ohm"], values["paths"],
            values["differential"])
    r_bb = mixer.baseband_resistance(*port)
    c_bb = values["baseband_pf"] * 1e-12
    f_lo = values["lo_band_mhz"][0] * 1e6
    return {
        "gamma":            mixer.gamma(values["paths"]),
        "r_bb":             r_bb,
        "r_rf":             mixer.rf_resistance(*port),
        "r_eq":             mixer.equivalent_resistance(*port),
        "r_src":            mixer.source_at_baseband(*port),
        "r_sh":             mixer.harmonic_shunt(*port),
        "c_bb_max_channel": mixer.baseband_capacitance_max(values["channel_bandwidth_mhz"] * 1e6,
                                                           *port),
        "c_bb":             c_bb,
        "c_f":              values["tia_feedback_pf"] * 1e-12,
        "edge_frequency":   f_edge,
        "gm_bound":         mixer.gm_bound(values["tia_feedback_ohm"], values["filter_q"]),
        "s11_lo_db":        mixer.s11_db(f_lo, f_lo, r_bb, c_bb, *port),
        "s11_edge_db":      mixer.s11_db(f_lo + f_edge, f_lo, r_bb, c_bb, *port),
    }


def derive(values, baseband, rows):
    """Network and op-amp requirement, or the refusals they raise."""
    r_f = values["tia_feedback_ohm"]
    row_a0 = 10 ** (rows["dc_gain"]["min"] / 20)

    # R_series is set for an op-amp at the binding dc_gain row, since that is
    # the A0 the sizing targets.
    r_series = tia.series_resistance(baseband["r_bb"], r_f, row_a0)
    if r_series <= 0:
        raise SpecError(f"{NETWORK_KEYS}: R_series = R_BB - R_F/(1 + A0) = {r_series:.4g} ohm "
                        f"with A0 = {rows['dc_gain']['min']:g} dB; allowed R_series above 0")

    network = tia.Network(
        source_resistance=baseband["r_src"],
        baseband_capacitance=baseband["c_bb"],
        series_resistance=r_series,
        feedback_resistance=r_f,
        feedback_capacitance=baseband["c_f"],
    )
    try:
        requirement = tia.derive(network, baseband["edge_frequency"], values["gain_error_dc_db"],
                                 values["gain_error_edge_db"])
    except tia.TiaError as error:
        raise SpecError(f"gain_error_dc_db, gain_error_edge_db, {NETWORK_KEYS}: {error}; allowed "
                        "a gain_error_edge_db that some GBW reaches at this A0") from error

    problems = []
    r_series_derived = tia.series_resistance(baseband["r_bb"], r_f, requirement.a0)
    if r_series_derived <= 0:
        problems.append(f"{NETWORK_KEYS}, gain_error_dc_db: R_series = R_BB - R_F/(1 + A0) = "
                        f"{r_series_derived:.4g} ohm with the derived A0 = "
                        f"{requirement.a0_db:.3f} dB, so the TIA's own input resistance exceeds "
                        f"R_BB = {baseband['r_bb']:.2f} ohm; allowed R_series above 0")
    if requirement.a0_db > tia.A0_CEILING_DB:
        problems.append(f"gain_error_dc_db, {NETWORK_KEYS}: the derived A0 = "
                        f"{requirement.a0_db:.3f} dB exceeds the {tia.A0_CEILING_DB:g} dB a "
                        "two-stage op-amp can give into the TIA load; allowed A0 up to "
                        f"{tia.A0_CEILING_DB:g} dB")
    if problems:
        raise SpecError("\n".join(problems))

    baseband = dict(baseband, r_series=r_series, r_series_derived=r_series_derived)
    return baseband, network, requirement


# ---- loader ----------------------------------------------------------------
def source_name(path):
    """Name of a spec in generated files, the same however its path was typed.

    A file inside the work tree is named from the tree's root, so a copy of
    the project elsewhere records the same name.
    """
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(ROOT).as_posix()
    except ValueError:
        return resolved.as_posix()


def fail(path, problems):
    if len(problems) == 1:
        raise SpecError(f"{path}: {problems[0]}")
    raise SpecError(f"{path}: {len(problems)} problems\n  " + "\n  ".join(problems))


def load(path, limits=DEFAULT_LIMITS):
    """Read, check and derive one receiver spec. Raises SpecError on any fault."""
    rows = read_rows(limits)
    document = read_yaml(path)

    values, problems = check_keys(document)
    problems += check_match(values, document)
    if problems:
        fail(path, problems)

    values, defaulted, problems = resolve_defaults(values)
    if problems:
        fail(path, problems)

    baseband = baseband_numbers(values, edge_frequency(values))
    try:
        baseband, network, requirement = derive(values, baseband, rows)
    except SpecError as error:
        fail(path, str(error).split("\n"))

    return Spec(
        name=Path(path).stem,
        path=source_name(path),
        values=values,
        defaulted=defaulted,
        baseband=baseband,
        network=network,
        requirement=requirement,
        rows=rows,
    )
