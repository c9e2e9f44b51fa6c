# ----------------------------------------------------------------------------
# test_prediction.py  predicted GBW and noise of both cells against ngspice
# ----------------------------------------------------------------------------
import json

import pytest

from domgm import netlist
from domgm.sizing import gaincheck
from test_benches import LIMITS, ROOT, run_bench

CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
CELLS = ("miller_ota", "folded_ota")


# ---- the factor check ------------------------------------------------------
@pytest.mark.parametrize("planted, fails", [(1.51, True), (1 / 1.51, True), (1.49, False), (1 / 1.49, False)])
def test_factor_of_one_and_a_half_in_either_direction(planted, fails):
    failures = gaincheck.factor_failures({"ugb_mhz": 60.0 * planted}, {"ugb_mhz": 60.0})
    assert bool(failures) == fails


def test_only_the_figure_off_is_named():
    failures = gaincheck.factor_failures({"ugb_mhz": 60.0, "en_1mhz_nv": 14.0},
                                         {"ugb_mhz": 61.0, "en_1mhz_nv": 7.0})
    assert [name for name, _ in failures] == ["en_1mhz_nv"]


@pytest.mark.parametrize("simulated", [{}, {"ugb_mhz": float("nan")}, {"ugb_mhz": -60.0},
                                       {"ugb_mhz": "60 MHz"}])
def test_missing_or_garbled_simulation_fails(simulated):
    with pytest.raises(gaincheck.CheckError):
        gaincheck.factor_failures({"ugb_mhz": 60.0}, simulated)


# ---- both cells at tt and the two hot corners -------------------------------
@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for cell in CELLS:
        paths[cell] = folder / f"{cell}.spice"
        netlist.make_netlist(ROOT / "design" / cell / f"{cell}.sch", paths[cell])
    return paths


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_hot"])
def test_gbw_and_noise_within_one_and_a_half(cells, tmp_path, cell, corner):
    predicted = json.loads((ROOT / "design" / cell / "sizing.json").read_text())["predicted"][corner]
    decks = ROOT / "design" / cell / "benches"
    ac = run_bench("ac", cells[cell], tmp_path, corner=CORNERS[corner],
                   deck=(decks / "ac.sp").read_text())
    noise = run_bench("noise", cells[cell], tmp_path, corner=CORNERS[corner],
                      deck=(decks / "noise.sp").read_text())
    simulated = {"ugb_mhz": ac["ugb_mhz"], "en_1mhz_nv": noise["en_1mhz_nv"]}
    chosen = {name: predicted[name] for name in simulated}
    print(cell, corner, chosen, simulated, predicted["dc_gain_db"], ac["dc_gain_db"],
          predicted["pm_deg"], ac["pm_deg"])
    assert gaincheck.factor_failures(chosen, simulated) == []

    # the accuracy the sizing note claims, well inside the factor above
    assert predicted["dc_gain_db"] == pytest.approx(ac["dc_gain_db"], abs=1.0)
    assert predicted["ugb_mhz"] == pytest.approx(ac["ugb_mhz"], rel=0.1)
    assert predicted["pm_deg"] == pytest.approx(ac["pm_deg"], abs=5.0)
    assert predicted["en_1mhz_nv"] == pytest.approx(noise["en_1mhz_nv"], rel=0.1)


# ---- slew ------------------------------------------------------------------
# The sizing's slope puts the whole tail current into Cc, while part of it
# charges TAIL's own capacitance, which follows OUT on the rising edge. The
# case is kept as a listed miss until the prediction holds that share.
@pytest.mark.xfail(reason="domgm:miss:slew_prediction", strict=True)
@pytest.mark.parametrize("cell", CELLS)
def test_slew_prediction_within_one_and_a_half(cells, tmp_path, cell):
    predicted = json.loads((ROOT / "design" / cell / "sizing.json").read_text())["predicted"]["tt"]
    decks = ROOT / "design" / cell / "benches"
    slew = run_bench("slew", cells[cell], tmp_path, corner=CORNERS["tt"],
                     deck=(decks / "slew.sp").read_text())
    print(cell, predicted["sr_vus"], slew["sr_vus"])
    assert gaincheck.factor_failures({"sr_vus": predicted["sr_vus"]}, {"sr_vus": slew["sr_vus"]}) == []
