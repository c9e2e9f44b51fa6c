# ----------------------------------------------------------------------------
# test_tia.py  TIA loop gain and the derived op-amp specification
# ----------------------------------------------------------------------------
import cmath
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from domgm import spec, tia

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "miller_ota.limits.toml"
SPECS = ["halow_zif1", "halow_zif2", "halow_zif4", "halow_lif1", "halow_lif2"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"\berror\b|\bfailed\b|could not|no such|not found|undefined", re.IGNORECASE)


def load(name):
    return spec.load(ROOT / "specs" / f"{name}.yaml", LIMITS)


def at_minus_90(magnitude):
    return cmath.rect(magnitude, -math.pi / 2)


# ---- error of a given loop gain --------------------------------------------
def test_error_at_minus_90_degrees():
    assert tia.error_db(at_minus_90(8.2)) == pytest.approx(0.064, abs=0.0005)
    assert tia.error_db(at_minus_90(1.97)) == pytest.approx(1.0, abs=0.005)


def test_real_loop_gain_needs_more():
    # T = 8.2 read as real gives the 1 dB that T = 1.97 at -90 degrees gives
    assert tia.error_db(8.2) == pytest.approx(1.0, abs=0.005)
    assert tia.error_db(at_minus_90(8.2)) < 0.1


@pytest.mark.parametrize("magnitude, above_limit", [(1.95, True), (1.98, False)])
def test_error_near_one_db(magnitude, above_limit):
    assert (tia.error_db(at_minus_90(magnitude)) > 1.0) == above_limit


def test_error_is_positive_for_loss_and_peaking():
    loss = tia.error_db(10)
    peaking = tia.error_db(cmath.rect(1, math.radians(-150)))
    assert loss == pytest.approx(20 * math.log10(1.1), abs=1e-9)
    # |1 + T| = 0.5176 for T = 1 at -150 degrees
    assert peaking == pytest.approx(-20 * math.log10(abs(1 + cmath.rect(1, math.radians(-150)))), abs=1e-9)
    assert loss > 0 and peaking > 0


# ---- smallest passing value ------------------------------------------------
def test_smallest_skips_a_passing_island():
    # passes below 10, fails from 10 to 100, passes from 100 up
    def excess(value):
        return -1.0 if value < 10 else 100 - value

    assert tia.smallest(excess, 1, 1e4) == pytest.approx(100, rel=1e-9)


@pytest.mark.parametrize("edge", [3.0, 300.0])
def test_smallest_threshold(edge):
    assert tia.smallest(lambda value: edge - value, 1, 1e4) == pytest.approx(edge, rel=1e-9)


def test_smallest_threshold_in_the_last_grid_step():
    assert tia.smallest(lambda value: 9900 - value, 1, 1e4) == pytest.approx(9900, rel=1e-9)


def test_smallest_none_and_low():
    assert tia.smallest(lambda value: 1.0, 1, 1e4) is None
    assert tia.smallest(lambda value: -1.0, 1, 1e4) == 1


# ---- default spec ----------------------------------------------------------
def test_default_network():
    loaded = load("halow_zif4")
    network = loaded.network
    # R_series with A0 at the dc_gain row, 50 dB
    assert network.series_resistance == pytest.approx(222.066 - 1000 / (1 + 10 ** 2.5), abs=0.01)
    assert network.series_resistance == pytest.approx(218.91, abs=0.01)
    assert network.feedback_capacitance * 1e12 == pytest.approx(1e12 / (2 * math.pi * 1e3 * 2e6), rel=1e-9)
    assert network.baseband_capacitance * 1e12 == pytest.approx(795.77, abs=0.01)


def test_default_load():
    requirement = load("halow_zif4").requirement
    hand = 1 / (1 / 5e3 + 1 / (1e3 + 218.914 + 271.414))
    assert requirement.load_dc == pytest.approx(hand, rel=1e-5)
    assert requirement.load_dc == pytest.approx(1148, abs=1)


def test_default_requirement():
    requirement = load("halow_zif4").requirement
    print(f"halow_zif4: A0 {requirement.a0_db:.2f} dB, GBW {requirement.gbw / 1e6:.2f} MHz")
    assert requirement.a0_db == pytest.approx(48.4, abs=0.05)
    # The plan rounds this to 27 MHz.
    assert 27e6 <= requirement.gbw < 28e6
    assert requirement.error_dc_db == pytest.approx(0.1, abs=1e-6)
    assert requirement.error_edge_db == pytest.approx(1.0, abs=1e-6)


def test_default_matches_signoff_bench_network():
    # the committed tia bench carries the default network to seven digits
    text = (ROOT / "design" / "miller_ota" / "benches" / "tia.sp").read_text()
    bench = {name: value for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE)}
    scale = {"p": 1e-12, "k": 1e3}

    def number(text):
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)

    network = load("halow_zif4").network
    assert number(bench["rsrc"]) == pytest.approx(network.source_resistance, rel=1e-6)
    assert number(bench["cbb"]) == pytest.approx(network.baseband_capacitance, rel=1e-6)
    assert number(bench["rseries"]) == pytest.approx(network.series_resistance, rel=1e-6)
    assert number(bench["rf"]) == pytest.approx(network.feedback_resistance, rel=1e-6)
    assert number(bench["cf"]) == pytest.approx(network.feedback_capacitance, rel=1e-6)
    assert number(bench["rload"]) == network.load_resistance
    assert number(bench["cload"]) == pytest.approx(network.load_capacitance, rel=1e-9)
    assert re.findall(r"^ac lin 1 (\S+) \S+$", text, re.MULTILINE) == ["1k", "2meg"]


# ---- bandwidth of every channel --------------------------------------------
# Hand calculation: M = 4, R_S = 50 ohm, r_on = 5 ohm, R_F = 1 kohm, 0.1 dB at
# DC, 1 dB at f_edge. With b = A0 beta(f_edge) and x = f_edge A0/GBW,
# |b/(1 + b + jx)| = k gives x = sqrt(|b|^2/k^2 - (1 + Re b)^2) - Im b.
EDGES = {"halow_zif1": 0.5e6, "halow_zif2": 1e6, "halow_zif4": 2e6, "halow_lif1": 1.5e6,
         "halow_lif2": 2.5e6}


def hand_calculation(f_edge):
    gamma = 8 / math.pi ** 2
    r_bb = 4 * 45 / gamma
    r_src = 4 * 55 / gamma
    r_series = r_bb - 1e3 / (1 + 10 ** 2.5)
    c_bb = 2 / (2 * math.pi * 4 * 25 * 2 * f_edge)
    c_f = 1 / (2 * math.pi * 1e3 * f_edge)

    omega = 2 * math.pi * f_edge
    z_in = r_series + r_src / (1 + 1j * omega * r_src * c_bb)
    z_f = 1e3 / (1 + 1j * omega * 1e3 * c_f)
    beta = z_in / (z_in + z_f)
    beta_dc = (r_series + r_src) / (r_series + r_src + 1e3)

    a0 = 1 / ((10 ** (0.1 / 20) - 1) * beta_dc)
    b = a0 * beta
    k = 10 ** (-1 / 20)
    x = math.sqrt(abs(b) ** 2 / k ** 2 - (1 + b.real) ** 2) - b.imag
    return beta, a0, f_edge * a0 / x


@pytest.mark.parametrize("name", SPECS)
def test_bandwidth_against_hand_calculation(name):
    loaded = load(name)
    requirement = loaded.requirement
    beta, a0, gbw = hand_calculation(EDGES[name])
    print(f"{name}: f_edge {EDGES[name] / 1e6:g} MHz, |beta| {abs(beta):.4f}, "
          f"A0 {20 * math.log10(a0):.2f} dB, GBW {gbw / 1e6:.2f} MHz")

    assert requirement.edge_frequency == EDGES[name]
    assert requirement.beta_edge == pytest.approx(beta, rel=1e-9)
    assert requirement.a0 == pytest.approx(a0, rel=1e-6)
    assert requirement.gbw == pytest.approx(gbw, rel=1e-6)


# Every channel scales C_BB and C_F with 1/f_edge, so beta(f_edge) is the same
# for all five and the GBW follows f_edge: 27.72 MHz x f_edge/2 MHz.
@pytest.mark.parametrize("name", SPECS)
def test_bandwidth_scales_with_edge(name):
    requirement = load(name).requirement
    assert abs(requirement.beta_edge) == pytest.approx(0.2791, abs=1e-4)
    assert requirement.gbw / 1e6 == pytest.approx(27.72 * EDGES[name] / 2e6, abs=0.01)


# ---- no GBW can meet the edge ----------------------------------------------
def test_edge_tighter_than_dc_fails():
    network = load("halow_zif4").network
    with pytest.raises(tia.TiaError, match="for any GBW"):
        tia.derive(network, 2e6, 3.0, 0.1)


# ---- second simulation in ngspice ------------------------------------------
def run_network(folder, params, deck=CASES / "tia_network.sp", include=None):
    # The title line is replaced, because the bench's own title holds the word
    # that the failure scan looks for.
    _, _, body = deck.read_text().partition("\n")
    lines = [f"{deck.stem} run"] + [f".param {name}={value!r}" for name, value in params.items()]
    if include:
        lines.append(f".include {include}")
    path = Path(folder) / "tia_network.sp"
    path.write_text("\n".join(lines) + "\n" + body)
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (Path(folder) / "tia_network.log").write_text(log)
    assert result.returncode == 0, log
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    assert not failures, failures

    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert {"tia_error_dc_db", "tia_error_edge_db"} <= figures.keys(), log
    return figures


def network_params(loaded, a0, gbw):
    network = loaded.network
    return {
        "rsrc":    network.source_resistance,
        "cbb":     network.baseband_capacitance,
        "rseries": network.series_resistance,
        "rf":      network.feedback_resistance,
        "cf":      network.feedback_capacitance,
        "a0":      a0,
        "gbw":     gbw,
        "fedge":   loaded.requirement.edge_frequency,
    }


@pytest.mark.parametrize("name", ["halow_zif4", "halow_lif2"])
def test_ngspice_at_derived_amplifier(tmp_path, name):
    loaded = load(name)
    requirement = loaded.requirement
    figures = run_network(tmp_path, network_params(loaded, requirement.a0, requirement.gbw))
    print(f"{name}: ngspice {figures['tia_error_dc_db']:.4f} dB at DC, "
          f"{figures['tia_error_edge_db']:.4f} dB at the edge")

    assert figures["tia_error_dc_db"] == pytest.approx(requirement.error_dc_db, abs=0.05)
    assert figures["tia_error_edge_db"] == pytest.approx(requirement.error_edge_db, abs=0.05)
    assert figures["tia_error_dc_db"] == pytest.approx(0.1, abs=0.002)
    assert figures["tia_error_edge_db"] == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("scale, above_limit", [(0.95, True), (1.05, False)])
def test_ngspice_near_derived_gbw(tmp_path, scale, above_limit):
    loaded = load("halow_zif4")
    requirement = loaded.requirement
    gbw = requirement.gbw * scale
    figures = run_network(tmp_path, network_params(loaded, requirement.a0, gbw))

    expected = tia.transimpedance_error_db(loaded.network, requirement.a0, gbw, 2e6)
    assert figures["tia_error_edge_db"] == pytest.approx(expected, abs=0.002)
    assert (figures["tia_error_edge_db"] > 1.0) == above_limit


@pytest.mark.parametrize("scale, above_limit", [(0.97, True), (1.03, False)])
def test_ngspice_near_derived_a0(tmp_path, scale, above_limit):
    loaded = load("halow_zif4")
    requirement = loaded.requirement
    a0 = requirement.a0 * scale
    figures = run_network(tmp_path, network_params(loaded, a0, 1e12))

    expected = tia.transimpedance_error_db(loaded.network, a0, 1e12, 0)
    assert figures["tia_error_dc_db"] == pytest.approx(expected, abs=0.001)
    assert (figures["tia_error_dc_db"] > 0.1) == above_limit


def test_signoff_bench_at_derived_amplifier(tmp_path):
    # the tia bench around the behavioural op-amp of tests/cases/linear_ota.sp
    requirement = load("halow_zif4").requirement
    params = {"vdd": 1.2, "ota_a0": requirement.a0, "ota_gbw": requirement.gbw, "ota_vos": 0,
              "ota_acm": 0, "ota_kvdd": 0, "ota_kvss": 0, "ota_icore": 500e-6, "ota_rnoise": 1e-3}
    figures = run_network(tmp_path, params, ROOT / "design" / "miller_ota" / "benches" / "tia.sp", CASES / "linear_ota.sp")
    print(f"tia bench: {figures['tia_error_dc_db']:.4f} dB at DC, "
          f"{figures['tia_error_edge_db']:.4f} dB at 2 MHz")

    assert figures["tia_error_dc_db"] == pytest.approx(requirement.error_dc_db, abs=0.05)
    assert figures["tia_error_edge_db"] == pytest.approx(requirement.error_edge_db, abs=0.05)


def test_ngspice_garbled_network_fails(tmp_path):
    loaded = load("halow_zif4")
    params = network_params(loaded, loaded.requirement.a0, loaded.requirement.gbw)
    del params["rf"]
    with pytest.raises(AssertionError):
        run_network(tmp_path, params)
