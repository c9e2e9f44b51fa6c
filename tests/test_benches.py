# ----------------------------------------------------------------------------
# test_benches.py  bench measurements on behavioural op-amp models
# ----------------------------------------------------------------------------
import cmath
import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest
import scipy.optimize

from domgm.sizing import miller

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "design" / "miller_ota" / "benches"
CASES = ROOT / "tests" / "cases"
LIMITS = tomllib.loads((ROOT / "signoff" / "miller_ota.limits.toml").read_text())
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"\berror\b|\bfailed\b|could not|no such|not found|undefined", re.IGNORECASE)

# Defaults of linear_ota.sp: a clean op-amp, changed one term at a time
LINEAR = {
    "ota_a0":     1e4,
    "ota_gbw":    100e6,
    "ota_vos":    0,
    "ota_acm":    0,
    "ota_kvdd":   0,
    "ota_kvss":   0,
    "ota_icore":  500e-6,
    "ota_rnoise": 1e3,
}


class BenchError(RuntimeError):
    pass


# ---- limits ----------------------------------------------------------------
def row(name):
    for spec in LIMITS["spec"]:
        if spec["name"] == name:
            return spec
    raise KeyError(name)


def bench_figures(bench):
    prefix = bench + "."
    return {spec["figure"][len(prefix):] for spec in LIMITS["spec"] if spec["figure"].startswith(prefix)}


# ---- configuration ---------------------------------------------------------
def test_every_figure_has_a_bench():
    config = tomllib.loads((ROOT / "signoff" / "miller_ota.toml").read_text())
    decks = {bench["name"]: ROOT / bench["deck"] for bench in config["bench"]}
    prefixes = {spec["figure"].split(".")[0] for spec in LIMITS["spec"]} - {"miller_ota"}
    assert prefixes <= decks.keys()

    for name, deck in decks.items():
        text = deck.read_text()
        assert re.search(r"^X\w+\s.*\smiller_ota\s*$", text, re.MULTILINE), name
        for figure in bench_figures(name):
            assert len(re.findall(rf"^\s*print {figure}$", text, re.MULTILINE)) == 1, figure


# ---- bench runner ----------------------------------------------------------
def kit_sections(corner):
    """Library sections of one corner of the limits file, typical where it names none."""
    return [f".lib cornerMOSlv.lib mos_{corner['process']}",
            f".lib cornerRES.lib res_{corner.get('res', 'typ')}",
            f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}"]


def run_bench(bench, model, folder, params=None, deck=None, corner=None, figures=None):
    """Run a bench with a model as the cell, under the header signoff would add.

    With a corner, the kit's models are loaded for a transistor-level cell.
    Any ngspice error, failed measure, unparsed or missing figure raises BenchError.
    """
    text = deck if deck is not None else (BENCHES / f"{bench}.sp").read_text()
    _, _, body = text.partition("\n")
    temperature = corner["temp"] if corner else 27
    header = [f"* {bench} on {Path(model).name}", ".option seed=1", f".temp {temperature}",
              ".param vdd=1.2"]
    spiceinit = ""
    if corner:
        header += kit_sections(corner)
        spiceinit = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    header += [f".param {name}={value!r}" for name, value in (params or {}).items()]
    header.append(f".include {model}")
    path = Path(folder) / f"{bench}.sp"
    path.write_text("\n".join(header) + "\n" + body)
    (Path(folder) / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{bench}: ngspice timed out") from error
    log = result.stdout + result.stderr
    (Path(folder) / f"{bench}.log").write_text(log)

    if result.returncode != 0:
        raise BenchError(f"{bench}: ngspice exited {result.returncode}")
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{bench}: {failures[0].strip()}")

    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"{bench}: unparsed figure line {line!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"{bench}: {match.group(1)} is {value}")
        found[match.group(1)] = value

    missing = (set(figures) if figures is not None else bench_figures(bench)) - found.keys()
    if missing:
        raise BenchError(f"{bench}: no value for {', '.join(sorted(missing))}")
    return found


def linear(**changes):
    return {**LINEAR, **changes}


def gain(a0, gbw, frequency):
    return a0 / (1 + 1j * frequency * a0 / gbw)


# ---- ac: phase margin ------------------------------------------------------
# Expected margins follow the hand calculations in the case files.
@pytest.mark.parametrize("case, nominal, hand", [
    ("three_pole_pm60.sp",        60, 60.063),
    ("three_pole_pm_minus20.sp", -20, -19.937),
])
def test_ac_phase_margin(tmp_path, case, nominal, hand):
    figures = run_bench("ac", CASES / case, tmp_path)

    assert abs(figures["pm_deg"] - nominal) < 1
    assert figures["pm_deg"] == pytest.approx(hand, abs=0.1)
    assert figures["ugb_mhz"] == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("margin", [54.5, 55.5])
def test_ac_phase_margin_near_limit(tmp_path, margin):
    # Place p2 = p3 so that 180 - atan(fu/p1) - 2 atan(fu/p2) = margin at fu = 10 MHz
    fu, p1 = 10e6, 10e3
    each = math.radians((180 - math.degrees(math.atan(fu / p1)) - margin) / 2)
    p2 = fu / math.tan(each)
    a0 = math.sqrt(1 + (fu / p1) ** 2) * (1 + (fu / p2) ** 2)
    hand = margin + math.degrees(math.atan(1 / p1) + 2 * math.atan(1 / p2))

    params = {"ota_a0": a0, "ota_p1": p1, "ota_p2": p2}
    figures = run_bench("ac", CASES / "three_pole_ota.sp", tmp_path, params)

    assert figures["pm_deg"] == pytest.approx(hand, abs=0.1)
    assert (figures["pm_deg"] >= row("phase_margin")["min"]) == (margin > 55)


def test_ac_phase_margin_against_limit(tmp_path):
    limit = row("phase_margin")["min"]
    low = run_bench("ac", CASES / "three_pole_pm_minus20.sp", tmp_path)["pm_deg"]
    high = run_bench("ac", CASES / "three_pole_pm60.sp", tmp_path)["pm_deg"]

    assert low < limit < high


# The loop probe keeps the output resistance and the gate capacitance of INN
# in the loop, where an open-loop gain would leave the gate off OUT.
LOADED = {"ota_a0": 1e3, "ota_p1": 10e3, "ota_p2": 30e6, "ota_rout": 2e3, "ota_cin": 1e-12}


def loaded_loop_gain(frequency, cin):
    s = 2j * math.pi * frequency
    amplifier = LOADED["ota_a0"] / ((1 + s / (2 * math.pi * LOADED["ota_p1"]))
                                    * (1 + s / (2 * math.pi * LOADED["ota_p2"])))
    load = 1 / (1 / 5e3 + s * 2e-12 + s * cin)
    return amplifier * load / (LOADED["ota_rout"] + load)


def loaded_margin(cin):
    unity = scipy.optimize.brentq(lambda f: abs(loaded_loop_gain(f, cin)) - 1, 1e3, 1e9)
    phase = math.degrees(cmath.phase(loaded_loop_gain(unity, cin)) - cmath.phase(loaded_loop_gain(1, cin)))
    return unity, 180 + phase


def test_ac_loop_probe_keeps_the_loading(tmp_path):
    unity, margin = loaded_margin(LOADED["ota_cin"])
    unloaded_unity, unloaded_margin = loaded_margin(0)
    assert unloaded_margin - margin > 3

    figures = run_bench("ac", CASES / "loaded_ota.sp", tmp_path, LOADED)

    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["ugb_mhz"] == pytest.approx(unity / 1e6, rel=0.002)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(loaded_loop_gain(1, 1e-12))), abs=0.01)


# ---- ac: gain, bandwidth and output level ----------------------------------
@pytest.mark.parametrize("a0", [10 ** (49.9 / 20), 10 ** (50.1 / 20)])
def test_ac_dc_gain(tmp_path, a0):
    figures = run_bench("ac", CASES / "linear_ota.sp", tmp_path, linear(ota_a0=a0))

    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(gain(a0, 100e6, 1))), abs=0.01)
    assert (figures["dc_gain_db"] >= row("dc_gain")["min"]) == (a0 > 10 ** 2.5)


@pytest.mark.parametrize("gbw", [39.5e6, 40.5e6])
def test_ac_unity_gain_frequency(tmp_path, gbw):
    figures = run_bench("ac", CASES / "linear_ota.sp", tmp_path, linear(ota_gbw=gbw))

    # |A| = 1 where f = gbw sqrt(1 - 1/a0^2)
    expected = gbw * math.sqrt(1 - 1e-8) / 1e6
    assert figures["ugb_mhz"] == pytest.approx(expected, rel=0.002)
    assert figures["pm_deg"] == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("vos", [5.1e-3, -5.1e-3, 4.9e-3, -4.9e-3])
def test_ac_dc_error_is_unsigned(tmp_path, vos):
    figures = run_bench("ac", CASES / "linear_ota.sp", tmp_path, linear(ota_vos=vos))

    expected = abs(vos) * 1e4 / (1 + 1e4) * 1e3
    assert figures["dc_error_mv"] == pytest.approx(expected, rel=1e-3)
    assert (figures["dc_error_mv"] > row("dc_error")["max"]) == (abs(vos) > 5e-3)


# ---- noise -----------------------------------------------------------------
@pytest.mark.parametrize("rnoise", [6.2e3, 5.9e3])
def test_noise_density(tmp_path, rnoise):
    figures = run_bench("noise", CASES / "linear_ota.sp", tmp_path, linear(ota_rnoise=rnoise))

    # Rnoise plus the 1 Mohm gain resistor referred through 10 mS
    density = 4 * BOLTZMANN * KELVIN * (rnoise + 1 / (1e6 * 10e-3 ** 2))
    expected = math.sqrt(density) * 1e9
    assert figures["en_1mhz_nv"] == pytest.approx(expected, rel=0.005)
    assert (figures["en_1mhz_nv"] > row("noise_1mhz")["max"]) == (rnoise > 6e3)


# ---- op --------------------------------------------------------------------
@pytest.mark.parametrize("icore", [800e-6, 780e-6])
def test_op_supply_current_counts_bias(tmp_path, icore):
    figures = run_bench("op", CASES / "linear_ota.sp", tmp_path, linear(ota_icore=icore))

    # the 10 uA drawn from IBIAS is part of the VDD current
    expected = (icore + 10e-6) * 1e6
    assert figures["idd_ua"] == pytest.approx(expected, rel=1e-6)
    assert (figures["idd_ua"] > row("supply_current")["max"]) == (icore > 790e-6)


# ---- offset ----------------------------------------------------------------
@pytest.mark.parametrize("vos", [3e-3, -3e-3])
def test_offset_keeps_sign(tmp_path, vos):
    figures = run_bench("offset", CASES / "linear_ota.sp", tmp_path, linear(ota_vos=vos))

    assert figures["vos_mv"] == pytest.approx(vos * 1e4 / (1 + 1e4) * 1e3, rel=1e-4)


# ---- psrr ------------------------------------------------------------------
# Unequal rejections in both orders, so each figure must read its own rail
@pytest.mark.parametrize("vdd_db, vss_db", [(39.5, 60.0), (60.0, 39.5), (40.5, 45.0), (45.0, 40.5)])
def test_psrr_of_each_rail(tmp_path, vdd_db, vss_db):
    loop = abs(1 + gain(1e4, 100e6, 1e6))
    params = linear(ota_kvdd=loop * 10 ** (-vdd_db / 20), ota_kvss=loop * 10 ** (-vss_db / 20))
    figures = run_bench("psrr", CASES / "linear_ota.sp", tmp_path, params)

    assert figures["psrr_1mhz_db"] == pytest.approx(vdd_db, abs=0.01)
    assert figures["psrr_vss_1mhz_db"] == pytest.approx(vss_db, abs=0.01)
    assert (figures["psrr_1mhz_db"] >= row("psrr_1mhz")["min"]) == (vdd_db > 40)
    assert (figures["psrr_vss_1mhz_db"] >= row("psrr_vss_1mhz")["min"]) == (vss_db > 40)


# ---- cmrr ------------------------------------------------------------------
@pytest.mark.parametrize("target", [59.5, 60.5])
def test_cmrr(tmp_path, target):
    differential = abs(gain(1e4, 100e6, 1e6))
    acm = differential * 10 ** (-target / 20)
    figures = run_bench("cmrr", CASES / "linear_ota.sp", tmp_path, linear(ota_acm=acm))

    # The differential copy sees half its input as common mode, so it reads A - acm/2.
    expected = 20 * math.log10(abs(gain(1e4, 100e6, 1e6) - acm / 2) / acm)
    assert figures["cmrr_1mhz_db"] == pytest.approx(expected, abs=0.01)
    assert (figures["cmrr_1mhz_db"] >= row("cmrr_1mhz")["min"]) == (target > 60)


# ---- slew ------------------------------------------------------------------
# slew_ota.sp slews at exactly its set rates, each to within 3 mV of the end
@pytest.mark.parametrize("rise, fall", [(20, 50), (50, 25), (29.5, 45), (45, 29.5), (30.5, 45), (45, 30.5)])
def test_slew_takes_slower_edge(tmp_path, rise, fall):
    params = {"ota_rise_vus": rise, "ota_fall_vus": fall}
    figures = run_bench("slew", CASES / "slew_ota.sp", tmp_path, params)

    assert figures["sr_vus"] == pytest.approx(min(rise, fall), rel=0.005)
    assert (figures["sr_vus"] >= row("slew_rate")["min"]) == (min(rise, fall) >= 30)


def single_pole_slope_vus(gbw, a0=LINEAR["ota_a0"]):
    """0.24 V over tau ln 4, tau = 1/(2 pi gbw (1 + 1/a0)) in the follower."""
    tau = a0 / ((1 + a0) * 2 * math.pi * gbw)
    return 0.24 / (tau * math.log(4)) / 1e6


# GBW of 27.1, 28.0 and 46.0 MHz: 29.5, 30.5 and 50 V/us
@pytest.mark.parametrize("slope", [29.5, 30.5, 50])
def test_slew_of_a_single_pole(tmp_path, slope):
    gbw = scipy.optimize.brentq(lambda value: single_pole_slope_vus(value) - slope, 1e6, 1e9)
    figures = run_bench("slew", CASES / "linear_ota.sp", tmp_path, linear(ota_gbw=gbw))

    assert figures["sr_vus"] == pytest.approx(slope, rel=0.02)
    assert (figures["sr_vus"] >= row("slew_rate")["min"]) == (slope >= 30)


# The model's slew then single-pole settling, on a cell that does exactly that
@pytest.mark.parametrize("slew, gbw", [(40, 40e6), (60, 30e6), (25, 80e6)])
def test_slew_then_settling(tmp_path, slew, gbw):
    figures = run_bench("slew", CASES / "slew_pole_ota.sp", tmp_path, {"ota_slew_vus": slew, "ota_gbw": gbw})

    assert figures["sr_vus"] == pytest.approx(miller.follower_slope(slew * 1e6, gbw) / 1e6, rel=0.02)


# ---- tia -------------------------------------------------------------------
TIA_NETWORK = json.loads((BENCHES.parent / "sizing.json").read_text())["tia_network"]


def tia_error_db(a0, gbw, frequency):
    """|20 log10 |T/(1 + T)|| of the committed TIA network around A(s)."""
    network = TIA_NETWORK
    omega = 2 * math.pi * frequency
    baseband = 1 / (1 / network["r_src_ohm"] + 1j * omega * network["c_bb_pf"] * 1e-12)
    z_in = network["r_series_ohm"] + baseband
    z_f = 1 / (1 / network["r_f_ohm"] + 1j * omega * network["c_f_pf"] * 1e-12)
    loop = gain(a0, gbw, frequency) * z_in / (z_in + z_f)
    return abs(20 * math.log10(abs(loop / (1 + loop))))


def test_tia_loop_model_matches_quarter_wave_case():
    # T = 1 at -90 degrees gives |T/(1 + T)| = 1/sqrt(2), a 3.01 dB loss
    loop = cmath.rect(1, -math.pi / 2)
    assert abs(20 * math.log10(abs(loop / (1 + loop)))) == pytest.approx(3.0103, abs=1e-4)


# GBW values solved from tia_error_db for 3.0, 1.05 and 0.95 dB at 2 MHz
@pytest.mark.parametrize("gbw, loss", [(9.85e6, 3.0), (24.5e6, 1.05), (26.7e6, 0.95)])
def test_tia_edge_error(tmp_path, gbw, loss):
    expected = tia_error_db(1e5, gbw, 2e6)
    assert expected == pytest.approx(loss, abs=0.01)

    figures = run_bench("tia", CASES / "linear_ota.sp", tmp_path, linear(ota_a0=1e5, ota_gbw=gbw))

    assert figures["tia_error_edge_db"] == pytest.approx(expected, abs=0.01)
    assert (figures["tia_error_edge_db"] > row("tia_error_edge")["max"]) == (loss > 1)


# A0 = 30.41 gives a DC loop gain of 10 (beta = 490/1490), so 20 log10(1.1) = 0.83 dB
@pytest.mark.parametrize("a0, loss", [(30.41, 0.828), (250, 0.105), (300, 0.0876)])
def test_tia_dc_error(tmp_path, a0, loss):
    expected = tia_error_db(a0, 10e9, 1e3)
    assert expected == pytest.approx(loss, abs=0.001)

    figures = run_bench("tia", CASES / "linear_ota.sp", tmp_path, linear(ota_a0=a0, ota_gbw=10e9))

    assert figures["tia_error_dc_db"] == pytest.approx(expected, abs=0.002)
    assert (figures["tia_error_dc_db"] > row("tia_error_dc")["max"]) == (loss > 0.1)


# ---- runs that must fail ---------------------------------------------------
def test_missing_model_fails(tmp_path):
    with pytest.raises(BenchError):
        run_bench("ac", tmp_path / "absent.sp", tmp_path)


def test_garbled_model_fails(tmp_path):
    model = tmp_path / "garbled.sp"
    model.write_text((CASES / "three_pole_pm60.sp").read_text().replace("G2     VSS    n2     n1 VSS  1m", "G2 VSS n2"))

    with pytest.raises(BenchError):
        run_bench("ac", model, tmp_path)


def test_no_unity_crossing_fails(tmp_path):
    with pytest.raises(BenchError):
        run_bench("ac", CASES / "linear_ota.sp", tmp_path, linear(ota_a0=0.5))


def test_truncated_deck_fails(tmp_path):
    deck = (BENCHES / "ac.sp").read_text()
    deck = deck[:deck.index("print ugb_mhz")]

    with pytest.raises(BenchError):
        run_bench("ac", CASES / "three_pole_pm60.sp", tmp_path, deck=deck)


def test_slew_without_falling_run_fails(tmp_path):
    deck = (BENCHES / "slew.sp").read_text()
    head, _, tail = deck.rpartition("tran 0.2n 70n")
    deck = head + "tran 0.2n 10n" + tail

    with pytest.raises(BenchError):
        run_bench("slew", CASES / "slew_ota.sp", tmp_path, {"ota_rise_vus": 20, "ota_fall_vus": 50}, deck=deck)


# 3 V/us reaches 0.28 V but not 0.52 V within the run; 0.5 V/us reaches neither
@pytest.mark.parametrize("rise, fall", [(3, 50), (50, 3), (0.5, 50), (50, 0.5)])
def test_slew_with_a_crossing_missing_fails(tmp_path, rise, fall):
    with pytest.raises(BenchError):
        run_bench("slew", CASES / "slew_ota.sp", tmp_path, {"ota_rise_vus": rise, "ota_fall_vus": fall})
