# ----------------------------------------------------------------------------
# test_sizing_picks.py  worst-case picks of both searches
# ----------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from domgm import cli, mismatch
from domgm.sizing import folded, limits, miller, run, search

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = ROOT / "specs" / "halow_zif4.yaml"
MILLER = ROOT / "signoff" / "miller_ota.limits.toml"
FOLDED = ROOT / "signoff" / "folded_ota.limits.toml"

# tt and ss_hot differ in process and temperature, so every pick and every
# pairing of passives can tell them apart.
CORNERS = ("tt", "ss_hot")
ORDERS  = [CORNERS, CORNERS[::-1]]

DESIGN = miller.Design(pair_fingers=64, pair_length=0.5, load_fingers=12, load_length=5.0,
                       output_fingers=36, output_length=1.5, tail_fingers=24, source_fingers=110,
                       source_length=1.5, cc_side=30, rz_length=2)


@pytest.fixture(scope="module")
def full():
    return run.context(SPEC, MILLER)[1]


def narrowed(context, names):
    corners = [next(corner for corner in context.corners if corner.name == name) for name in names]
    return search.Context(context.rows, corners, context.passives, correction=context.correction,
                          offset=context.offset, tia=context.tia, pelgrom=context.pelgrom)


@pytest.fixture(scope="module")
def points(full):
    return {corner.name: miller.operating_point(DESIGN, corner) for corner in full.corners
            if corner.name in CORNERS}


# ---- supply current --------------------------------------------------------
def test_corners_draw_unequal_currents(points):
    currents = [op.supply_current for op in points.values()]
    assert abs(currents[0] - currents[1]) > 1e-6


@pytest.mark.parametrize("names", ORDERS)
def test_supply_current_is_the_greatest_over_the_corners(full, points, names):
    result = search.evaluate(DESIGN, narrowed(full, names))
    drawn = {name: sum(op.currents[device] for device in ("M5", "M7", "M8")) * 1e6
             for name, op in points.items()}
    assert result.idd_ua == pytest.approx(max(drawn.values()), rel=1e-9)
    assert result.figures["margins"]["supply_current"] == pytest.approx(
        limits.margin(full.rows["supply_current"], max(drawn.values())), rel=1e-9)


# ---- headroom --------------------------------------------------------------
@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("reverse", [False, True])
def test_predicted_headroom_is_the_least_of_the_devices(full, points, name, reverse):
    op = points[name]
    order = list(op.points.items())
    if reverse:
        order.reverse()
    shuffled = miller.OperatingPoint(op.corner, op.voltages, op.currents, dict(order))
    rz = full.passives.resistance(DESIGN.rz_width, DESIGN.rz_length, op.corner.res, op.corner.temperature)
    cc = full.passives.capacitance(DESIGN.cc_side, DESIGN.cc_side, op.corner.cap, op.corner.temperature)
    predicted = miller.predict(DESIGN, shuffled, rz, cc, capacitances=full.correction)

    spare = [(point["vds"] - point["vdsat"] - miller.HEADROOM) * 1e3 for point in op.points.values()]
    assert max(spare) - min(spare) > 100
    assert predicted.headroom_mv == pytest.approx(min(spare), abs=1e-9)


# ---- pairing of passives with each MOS corner ------------------------------
def by_hand(base, context, corner, side, length):
    """Least UGB and PM margins of one (Cc, Rz) over the nine passive sections."""
    rows = context.rows
    ugb, pm = [], []
    for res in limits.PASSIVE_SECTIONS:
        for cap in limits.PASSIVE_SECTIONS:
            rz = context.passives.resistance(search.RZ_WIDTH, length, res, corner.temperature)
            cc = context.passives.capacitance(side, side, cap, corner.temperature)
            loop = base.loop_gains([rz], [cc], search.FREQUENCIES)
            _, unity, margin = miller.crossings(search.FREQUENCIES, loop)
            ugb.append((unity[0] / 1e6 - rows["ugb"]["min"]) / rows["ugb"]["min"])
            pm.append((margin[0] - rows["phase_margin"]["min"]) / rows["phase_margin"]["min"])
    return min(ugb), min(pm)


@pytest.mark.parametrize("names", ORDERS)
def test_compensation_is_judged_on_the_sections_of_each_mos_corner(full, points, names):
    context = narrowed(full, names)
    bases = {(op.corner.process, op.corner.temperature): miller.Base(DESIGN, op, full.correction)
             for op in (points[name] for name in names)}
    combo = (4, 10)
    side, length = search.CC_SIDES[combo[0]], search.RZ_LENGTHS[combo[1]]
    tail = min(op.currents["M5"] for op in points.values())
    best, (worst_ugb, worst_pm, _) = search.choose_compensation(bases, context, [combo], tail)

    margins = [by_hand(bases[(op.corner.process, op.corner.temperature)], context, op.corner, side, length)
               for op in (points[name] for name in names)]
    assert best == 0
    assert worst_ugb == pytest.approx(min(ugb for ugb, _ in margins), rel=1e-9)
    assert worst_pm == pytest.approx(min(pm for _, pm in margins), rel=1e-9)


# ---- folded search through domgm size --------------------------------------
# Two feasible designs of the folded grid, the second with the smaller worst
# margin, walked in both orders. Every corner of the limits is kept, because the command reads
# them from the file.
PAIR_FINGERS = (48, 32)
FOLDED_GRID = (
    ("pair_fingers",     None),
    ("pair_length",      (0.5,)),
    ("tail_fingers",     (48,)),
    ("branch_fingers",   (10,)),
    ("sink_length",      (1.0,)),
    ("cascode_fingers",  (32,)),
    ("cascode_length",   (0.5,)),
    ("mirror_fingers",   (4,)),
    ("mirror_length",    (2.0,)),
    ("pcascode_fingers", (32,)),
    ("pcascode_length",  (0.5,)),
    ("vcn_fingers",      (3,)),
    ("vcp_length",       (5.0,)),
    ("vcn_length",       (2.0,)),
)


@pytest.mark.parametrize("fingers", [PAIR_FINGERS, PAIR_FINGERS[::-1]])
def test_folded_size_runs_with_its_offset(tmp_path, monkeypatch, fingers):
    grid = tuple((name, fingers if axis is None else axis) for name, axis in FOLDED_GRID)
    monkeypatch.setattr(folded, "GRID", grid)
    status = cli.main(["size", str(SPEC), "--cell", "folded_ota", "--limits", str(FOLDED),
                       "--out", str(tmp_path), "--jobs", "1"])
    record = json.loads((tmp_path / "folded_ota" / "sizing.json").read_text())
    assert status == 0, record["broken_rules"]
    assert record["search"]["designs"] == 2 and record["search"]["feasible"] == 2
    pair = next(device for device in record["devices"] if device["name"] == "M1")
    assert pair["fingers"] == 48

    # offset of the chosen design at one corner, recomputed
    design = folded.Design(**{name: axis[0] for name, axis in grid if name != "pair_fingers"},
                           pair_fingers=48)
    _, corners = limits.read(FOLDED)
    corner = next(corner for corner in corners if corner.name == "ss_hot")
    op = folded.operating_point(design, corner)
    sigma = folded.offset_sigma(mismatch.load(), design, op) * 1e3
    assert record["predicted"]["ss_hot"]["offset_sigma_mv"] == pytest.approx(sigma, abs=1e-4)
    assert "offset_sigma" in record["margins"]
