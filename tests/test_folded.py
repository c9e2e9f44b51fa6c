# ----------------------------------------------------------------------------
# test_folded.py  folded-cascode bias, headroom rule and polarity
# ----------------------------------------------------------------------------
import dataclasses
import json

import pytest

from domgm.sizing import folded, miller
from test_benches import ROOT

SIZING = json.loads((ROOT / "design" / "folded_ota" / "sizing.json").read_text())
TT = miller.Corner("tt", "tt", 27)


def committed():
    devices = {device["name"]: device for device in SIZING["devices"]}
    return folded.Design(
        pair_fingers=devices["M1"]["fingers"], pair_length=devices["M1"]["l_um"],
        tail_fingers=devices["M5"]["fingers"],
        branch_fingers=devices["M3"]["fingers"] - devices["M5"]["fingers"] // 2,
        sink_length=devices["M3"]["l_um"], cascode_fingers=devices["M9"]["fingers"],
        cascode_length=devices["M9"]["l_um"], mirror_fingers=devices["M11"]["fingers"],
        mirror_length=devices["M11"]["l_um"], pcascode_fingers=devices["M13"]["fingers"],
        pcascode_length=devices["M13"]["l_um"], vcn_fingers=devices["M17"]["fingers"],
        vcp_length=devices["M20"]["l_um"], vcn_length=devices["M18"]["l_um"],
        source_length=devices["M5"]["l_um"])


def test_committed_sizing_is_the_design_it_names():
    design = committed()
    assert [(name, length, count) for name, _, _, length, count, *_ in design.devices()] == \
        [(device["name"], device["l_um"], device["fingers"]) for device in SIZING["devices"]]


def test_bias_balances_the_branches():
    op = folded.operating_point(committed(), TT)
    current = op.currents
    assert current["M1"] + current["M2"] == pytest.approx(current["M5"], rel=1e-4)
    assert current["M3"] == pytest.approx(current["M1"] + current["M9"], rel=1e-4)
    assert current["M11"] == pytest.approx(current["M13"], rel=1e-4)
    assert abs(op.voltages["OUT"] - miller.VCM) < 5e-3


def point(vds, vdsat):
    return {"vds": vds, "vdsat": vdsat}


@pytest.mark.parametrize("vdsat10, holds", [(0.1999, True), (0.2001, False)])
def test_output_stack_rule_just_past_its_edge(vdsat10, holds):
    points = {name: point(0.5, 0.1) for name in folded.SIGNAL_PATH}
    points["M4"], points["M10"] = point(0.2, 0.15), point(0.2, vdsat10)
    op = folded.FoldedPoint(TT, {"OUT": 0.4}, {}, points)
    assert (op.headroom()["output stack to VSS"] >= 0) == holds


@pytest.mark.parametrize("first, second", [(0.12, 0.08), (0.08, 0.12)])
def test_stack_above_takes_both_devices_in_either_order(first, second):
    points = {name: point(0.5, 0.1) for name in folded.SIGNAL_PATH}
    points["M12"], points["M14"] = point(0.4, first), point(0.4, second)
    op = folded.FoldedPoint(TT, {"OUT": 0.4}, {}, points)
    assert op.headroom()["output stack to VDD"] == pytest.approx(1.2 - 0.4 - 0.2 - 0.05)


def test_inputs_swapped_are_refused(monkeypatch):
    design = committed()
    devices = design.devices()

    def swapped(self):
        result = []
        for row in devices:
            if row[0] in ("M1", "M2"):
                row = row[:6] + ({"INP": "INN", "INN": "INP"}[row[6]],) + row[7:]
            result.append(row)
        return result

    monkeypatch.setattr(folded.Design, "devices", swapped)
    with pytest.raises(miller.ModelError):
        op = folded.operating_point(design, TT)
        folded.predict(design, op)


def test_unknown_length_fails():
    design = dataclasses.replace(committed(), sink_length=1.2)
    with pytest.raises(Exception, match="not a grid length"):
        folded.operating_point(design, TT)
