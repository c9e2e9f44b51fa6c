# ----------------------------------------------------------------------------
# test_folded_loop.py  folded loop gain and reverse conduction by hand
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from domgm.sizing import folded, miller
from domgm.sizing.devices import body_curves

DESIGN = folded.Design(pair_fingers=48, pair_length=0.5, tail_fingers=48, branch_fingers=10,
                       sink_length=1.0, cascode_fingers=32, cascode_length=0.5, mirror_fingers=4,
                       mirror_length=2.0, pcascode_fingers=32, pcascode_length=0.5, vcn_fingers=3,
                       vcp_length=5.0, vcn_length=2.0, source_length=1.0)
CORNERS = {"tt": miller.Corner("tt", "tt", 27), "ss_hot": miller.Corner("ss_hot", "ss", 85, "wcs", "wcs")}


@pytest.fixture(scope="module")
def points():
    return {name: folded.operating_point(DESIGN, corner) for name, corner in CORNERS.items()}


# ---- loop gain -------------------------------------------------------------
def middlebrook(circuit, frequencies):
    """Loop gain from the voltage and current injections taken apart.

    T_v is the voltage ratio across the probe, T_i the ratio of the injected
    current that enters OUT to the part that enters INN, and
    1/(1 + T) = 1/(1 + T_v) + 1/(1 + T_i).
    """
    voltage = circuit.solve(frequencies, {"Vprobe": 1.0})
    current = circuit.solve(frequencies, {"OUT": 1.0})
    t_v = -voltage["OUT"] / voltage["INN"]
    into_inn = -current["Vprobe"]
    t_i = (1 - into_inn) / into_inn
    return 1 / (1 / (1 + t_v) + 1 / (1 + t_i)) - 1


@pytest.mark.parametrize("name", CORNERS)
def test_loop_gain_is_middlebrooks(points, name):
    op = points[name]
    circuit = folded.network(DESIGN, op)
    loop = middlebrook(circuit, miller.FREQUENCIES)
    assert folded.loop_gain(circuit, miller.FREQUENCIES) == pytest.approx(loop, rel=1e-9)

    gain_db, unity, margin = miller.crossings(miller.FREQUENCIES, loop[None, :])
    predicted = folded.predict(DESIGN, op)
    assert predicted.dc_gain_db == pytest.approx(gain_db[0], abs=1e-6)
    assert predicted.ugb_mhz == pytest.approx(unity[0] / 1e6, rel=1e-6)
    assert predicted.pm_deg == pytest.approx(margin[0], abs=1e-4)


def test_corners_give_unequal_loops(points):
    ugb = [folded.predict(DESIGN, op).ugb_mhz for op in points.values()]
    assert abs(ugb[0] - ugb[1]) > 1


# ---- reverse conduction ----------------------------------------------------
# Drain and source swapped, a device carries the same current the other way.
# Forward, both devices see VGS 0.65 V and VSB 0.1 V.
DEVICES = [
    (miller.NMOS, 1.0, {"g": 0.75, "a": 0.30, "b": 0.10, "bulk": 0.0}),
    (miller.PMOS, 0.5, {"g": 0.45, "a": 1.10, "b": 0.80, "bulk": 1.2}),
]


@pytest.mark.parametrize("model, length, voltages", DEVICES)
@pytest.mark.parametrize("corner", CORNERS.values(), ids=CORNERS)
def test_reversed_device_carries_the_opposite_current(model, length, voltages, corner):
    table = body_curves(model, corner.section, corner.temperature, length)
    width = 40.0
    drain, source = ("a", "b") if model == miller.NMOS else ("b", "a")
    forward = folded.device_current(table, model, width, voltages, drain, "g", source, "bulk")
    reverse = folded.device_current(table, model, width, voltages, source, "g", drain, "bulk")
    assert forward == pytest.approx(width * table.id_w(0.65, abs(voltages["a"] - voltages["b"]), 0.1),
                                    rel=1e-12)
    assert forward > 1e-6
    assert reverse == pytest.approx(-forward, rel=1e-12)

