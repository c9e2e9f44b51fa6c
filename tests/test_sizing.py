# ----------------------------------------------------------------------------
# test_sizing.py  nodal model, search and domgm size
# ----------------------------------------------------------------------------
import json
import math
from types import SimpleNamespace

import numpy as np
import pytest
import scipy.optimize

from domgm import cli, netlist
from domgm.sizing import gaincheck, limits, miller, run, search
from domgm.sizing.network import Network
from test_benches import LIMITS, ROOT, run_bench

LIMITS_PATH = ROOT / "signoff" / "miller_ota.limits.toml"
SIZING = ROOT / "design" / "miller_ota" / "sizing.json"
SPEC = ROOT / "specs" / "halow_zif4.yaml"
TT = next(corner for corner in LIMITS["corner"] if corner["name"] == "tt")


# ---- nodal analysis --------------------------------------------------------
def test_divider_and_source_current():
    # 1 V across 1 kohm and 3 kohm: 0.75 V at the middle, 0.25 mA drawn
    circuit = Network(("a", "b"), (("V1", "a", "0"),))
    circuit.resistor("a", "b", 1e3)
    circuit.resistor("b", "0", 3e3)
    solution = circuit.solve([1.0], {"V1": 1.0})
    assert solution["b"][0] == pytest.approx(0.75)
    # as ngspice's i(V1): into the + node from the circuit, so negative here
    assert solution["V1"][0] == pytest.approx(-0.25e-3)


def test_rc_pole():
    circuit = Network(("a", "b"), (("V1", "a", "0"),))
    circuit.resistor("a", "b", 1e3)
    circuit.capacitor("b", "0", 1e-9)
    pole = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert abs(circuit.solve([pole], {"V1": 1.0})["b"][0]) == pytest.approx(1 / math.sqrt(2))


def test_transconductance_sense():
    # gm from b into a load: i = gm v(b) leaves node "out" into the element
    circuit = Network(("b", "out"), (("V1", "b", "0"),))
    circuit.transconductance("out", "0", "b", "0", 1e-3)
    circuit.resistor("out", "0", 1e3)
    assert circuit.solve([1.0], {"V1": 1.0})["out"][0] == pytest.approx(-1.0)


def test_grounded_node_folds_away():
    circuit = Network(("a", "quiet"), (), grounded=("quiet",))
    circuit.resistor("a", "quiet", 1e3)
    assert circuit.solve([1.0], {"a": 1e-3})["a"][0] == pytest.approx(1.0)


# ---- crossing of unity -----------------------------------------------------
def single_pole(a0, gbw, frequencies):
    return a0 / (1 + 1j * frequencies * a0 / gbw)


def test_crossing_of_a_single_pole():
    loops = np.array([single_pole(1e4, 50e6, search.FREQUENCIES)])
    gain, unity, margin = miller.crossings(search.FREQUENCIES, loops)
    assert gain[0] == pytest.approx(80, abs=1e-3)
    assert unity[0] == pytest.approx(50e6, rel=0.005)
    assert margin[0] == pytest.approx(90, abs=0.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_crossing_rows_keep_their_order(order):
    rows = [single_pole(1e4, 30e6, search.FREQUENCIES), single_pole(1e4, 90e6, search.FREQUENCIES)]
    loops = np.array([rows[index] for index in order])
    _, unity, _ = miller.crossings(search.FREQUENCIES, loops)
    expected = [(30e6, 90e6)[index] for index in order]
    assert unity == pytest.approx(expected, rel=0.005)


def test_loop_of_the_wrong_sense_is_not_a_number():
    # positive feedback reads the same margin against its own 1 Hz phase
    loops = np.array([-single_pole(1e4, 50e6, search.FREQUENCIES)])
    _, unity, margin = miller.crossings(search.FREQUENCIES, loops)
    assert math.isnan(unity[0]) and math.isnan(margin[0])


def test_no_crossing_is_not_a_number():
    loops = np.array([np.full(len(search.FREQUENCIES), 10.0 + 0j)])
    _, unity, margin = miller.crossings(search.FREQUENCIES, loops)
    assert math.isnan(unity[0]) and math.isnan(margin[0])


# ---- follower's slope ------------------------------------------------------
def test_slope_by_hand():
    # 50 V/us and 50 MHz: tau = 3.1831 ns and the knee at 0.15915 V of error.
    # Slewing from 0.32 V to the knee takes 3.2169 ns, settling from the knee
    # to 0.08 V tau ln(1.98944) = 2.1896 ns, so 0.24 V over 5.4065 ns.
    assert miller.follower_slope(50e6, 50e6) / 1e6 == pytest.approx(44.391, rel=1e-4)


@pytest.mark.parametrize("unity", [20e6, 30e6, 60e6])
def test_slope_of_a_single_pole(unity):
    tau = 1 / (2 * math.pi * unity)
    assert miller.follower_slope(1e12, unity) == pytest.approx(0.24 / (tau * math.log(4)), rel=1e-9)


def test_slope_of_pure_slew():
    assert miller.follower_slope(35e6, 1e12) == pytest.approx(35e6, rel=1e-9)


# The knee at 0.2 and 0.8 of the step, where the model changes its form
@pytest.mark.parametrize("knee", [0.08, 0.32])
def test_slope_is_continuous_past_each_knee(knee):
    slew = 40e6
    below, above = (miller.follower_slope(slew, slew / (2 * math.pi * knee * factor))
                    for factor in (0.999, 1.001))
    assert below == pytest.approx(above, rel=5e-3)
    assert below != above


def test_slopes_keep_their_order():
    slopes = miller.follower_slope([50e6, 50e6, 20e6], [20e6, 80e6, 80e6])
    assert list(slopes) == [miller.follower_slope(50e6, 20e6), miller.follower_slope(50e6, 80e6),
                            miller.follower_slope(20e6, 80e6)]
    assert slopes[0] < slopes[1] and slopes[2] < slopes[1]


@pytest.mark.parametrize("slew, unity", [(0.0, 50e6), (-40e6, 50e6), (40e6, float("nan")),
                                         (float("inf"), 50e6), (40e6, 0.0), ([40e6, 30e6], [50e6, -1.0])])
def test_slope_of_garbled_inputs_fails(slew, unity):
    with pytest.raises(miller.ModelError):
        miller.follower_slope(slew, unity)


# ---- limits ----------------------------------------------------------------
@pytest.mark.parametrize("name, value, met", [("ugb", 39.9, False), ("ugb", 40.1, True),
                                              ("noise_1mhz", 10.1, False), ("noise_1mhz", 9.9, True)])
def test_margin_just_past_each_limit(name, value, met):
    rows, _ = limits.read(LIMITS_PATH)
    assert limits.met(rows[name], value) == met


def test_limits_give_seven_corners_and_forty_five_pairings():
    _, corners = limits.read(LIMITS_PATH)
    assert [corner.name for corner in corners][-2:] == ["ff_cold_rc", "ss_hot_rc"]
    assert len(limits.pairings(corners)) == 45


@pytest.mark.parametrize("text, message", [("[[corner]]\nname = 'tt'\n", "lacks 'process'"),
                                           ("[[spec]\n", "cannot read the limits"), ("", "no \\[\\[corner\\]\\]")])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(limits.LimitsError, match=message):
        limits.read(path)


# ---- predictions against a second simulation -------------------------------
@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "miller_ota.spice"
    netlist.make_netlist(ROOT / "design" / "miller_ota" / "miller_ota.sch", path)
    return path


@pytest.fixture(scope="module")
def committed():
    loaded, context = run.context(SPEC, LIMITS_PATH)
    design = gaincheck.design_of(SIZING)
    corner = next(corner for corner in context.corners if corner.name == "tt")
    op = miller.operating_point(design, corner)
    rz = context.passives.resistance(design.rz_width, design.rz_length, corner.res, corner.temperature)
    cc = context.passives.capacitance(design.cc_side, design.cc_side, corner.cap, corner.temperature)
    return miller.predict(design, op, rz, cc, capacitances=context.correction)


def test_loop_gain_against_ngspice(cell, committed, tmp_path):
    figures = run_bench("ac", cell, tmp_path, corner=TT)
    assert committed.dc_gain_db == pytest.approx(figures["dc_gain_db"], abs=0.1)
    assert committed.ugb_mhz == pytest.approx(figures["ugb_mhz"], rel=0.02)
    assert committed.pm_deg == pytest.approx(figures["pm_deg"], abs=1.0)


def test_noise_and_rejection_against_ngspice(cell, committed, tmp_path):
    noise = run_bench("noise", cell, tmp_path, corner=TT)
    psrr = run_bench("psrr", cell, tmp_path, corner=TT)
    op = run_bench("op", cell, tmp_path, corner=TT)
    assert committed.en_1mhz_nv == pytest.approx(noise["en_1mhz_nv"], rel=0.02)
    assert committed.psrr_vss_1mhz_db == pytest.approx(psrr["psrr_vss_1mhz_db"], abs=0.5)
    assert committed.psrr_1mhz_db == pytest.approx(psrr["psrr_1mhz_db"], abs=1.0)
    assert committed.idd_ua == pytest.approx(op["idd_ua"], rel=0.005)


# ---- A0 ceiling ------------------------------------------------------------
def test_ceiling_follows_the_committed_search():
    from domgm import tia

    record = json.loads(SIZING.read_text())["search"]
    bound = record["a0_tia_best_db"] + record["cascode_allowance_db"]
    assert tia.A0_CEILING_DB == math.floor(bound * 10) / 10


# ---- search ----------------------------------------------------------------
SMALL = [miller.Design(pair_fingers=64, pair_length=0.5, load_fingers=12, load_length=5.0,
                       output_fingers=36, output_length=1.5, tail_fingers=24, source_fingers=110,
                       source_length=1.5, cc_side=30, rz_length=2),
         miller.Design(pair_fingers=48, pair_length=0.5, load_fingers=12, load_length=3.0,
                       output_fingers=36, output_length=1.5, tail_fingers=32, source_fingers=100,
                       source_length=1.5, cc_side=30, rz_length=2)]


@pytest.fixture(scope="module")
def context():
    return run.context(SPEC, LIMITS_PATH)[1]


def test_search_is_the_same_on_one_and_two_processes(context):
    first, results_one = search.search(context, jobs=1, candidates=SMALL)
    second, results_two = search.search(context, jobs=2, candidates=SMALL)
    assert first.design == second.design
    assert json.dumps(first.figures, default=float) == json.dumps(second.figures, default=float)
    assert [result.key() for result in results_one] == [result.key() for result in results_two]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_search_takes_the_better_design_in_either_order(context, order):
    best, results = search.search(context, jobs=1, candidates=[SMALL[index] for index in order])
    assert best.key() == max(result.key() for result in results)
    assert (best.design.pair_fingers, best.design.tail_fingers) == (64, 24)


class SinglePole:
    """A bias whose loop is one pole at a set unity-gain frequency, whatever Rz and Cc."""

    def __init__(self, unity):
        self.unity = unity

    def loop_gains(self, rz_values, cc_values, frequencies):
        return np.array([single_pole(1e4, self.unity, frequencies) for _ in cc_values])


def unity_for_slope(slope_vus, slew):
    return scipy.optimize.brentq(lambda unity: miller.follower_slope(slew, unity) - slope_vus * 1e6, 1e6, 1e10)


# 100 uA into 2 pF slews at 50 V/us; each corner's unity sets its slope
@pytest.mark.parametrize("slowest, met", [(29.5, False), (30.5, True)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slew_is_met_only_at_every_pairing(slowest, met, order):
    keys = [("tt", 27, "typ"), ("ss", 85, "wcs")]
    slopes = [(slowest, 40.0)[index] for index in order]
    rows = {"ugb": {"min": 40}, "phase_margin": {"min": 55}, "slew_rate": {"min": 30}}
    context = SimpleNamespace(
        rows=rows,
        pairings=[SimpleNamespace(process=process, temperature=temperature, res=section, cap=section)
                  for process, temperature, section in keys],
        rz_values={(section, temperature): np.full(len(search.RZ_LENGTHS), 1e3) for _, temperature, section in keys},
        cc_values={(section, temperature): np.full(len(search.CC_SIDES), 2e-12) for _, temperature, section in keys})
    bases = {(process, temperature): SinglePole(unity_for_slope(slope, 50e6))
             for (process, temperature, _), slope in zip(keys, slopes)}

    _, (_, _, slew_met) = search.choose_compensation(bases, context, [(0, 0)], 100e-6)
    assert bool(slew_met) == met


def test_headroom_rule_refuses_a_starved_tail(context):
    starved = miller.Design(pair_fingers=48, pair_length=0.5, load_fingers=12, load_length=5.0,
                            output_fingers=36, output_length=1.5, tail_fingers=160, source_fingers=100,
                            source_length=2.0, cc_side=30, rz_length=2)
    result = search.evaluate(starved, context)
    assert not result.feasible
    assert any(rule.startswith("headroom") for rule in result.broken)


def test_broken_rule_still_writes_the_views(tmp_path, monkeypatch, capsys):
    starved = (("source_length", (2.0,)), ("tail_fingers", (160,)), ("source_fingers", (100,)),
               ("pair_fingers", (48,)), ("pair_length", (0.5,)), ("load_fingers", (12,)),
               ("load_length", (5.0,)), ("output_fingers", (36,)), ("output_length", (1.5,)))
    monkeypatch.setattr(search, "GRID", starved)
    status = cli.main(["size", str(SPEC), "--limits", str(LIMITS_PATH), "--out", str(tmp_path),
                       "--jobs", "1"])
    assert status == 1
    record = json.loads((tmp_path / "miller_ota" / "sizing.json").read_text())
    assert any(rule.startswith("headroom") for rule in record["broken_rules"])
    assert (tmp_path / "miller_ota" / "miller_ota.sch").is_file()
    assert "breaks headroom" in capsys.readouterr().err
