# ----------------------------------------------------------------------------
# test_handcalc.py  hand calculation against a full-circuit run
# ----------------------------------------------------------------------------
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from domgm import handcalc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "design" / "miller_ota" / "sizing.json"
TT = handcalc.CORNERS[0]


# ---- inputs that must fail -------------------------------------------------
def test_missing_sizing_fails(tmp_path):
    with pytest.raises(handcalc.CalcError, match="cannot read"):
        handcalc.load_sizing(tmp_path / "absent.json")


def test_garbled_sizing_fails():
    with pytest.raises(handcalc.CalcError, match="not valid JSON"):
        handcalc.load_sizing(CASES / "sizing_garbled.json")


def test_sizing_without_output_stage_fails():
    with pytest.raises(handcalc.CalcError, match="differ"):
        handcalc.load_sizing(CASES / "sizing_without_m6.json")


def test_command_exits_nonzero_on_bad_sizing():
    assert handcalc.main([str(CASES / "sizing_garbled.json")]) == 1


def test_unparsed_sweep_line_fails():
    header = "v-sweep " + " ".join(handcalc.QUANTITIES)
    good = " ".join(["1e-3"] * (len(handcalc.QUANTITIES) + 1))
    text = "\n".join([header] + [good] * 150 + ["0.5 nan?"])
    with pytest.raises(handcalc.CalcError, match="unparsed"):
        handcalc.parse_sweep(text, "M1 at tt")


def test_short_sweep_fails():
    header = "v-sweep " + " ".join(handcalc.QUANTITIES)
    good = " ".join(["1e-3"] * (len(handcalc.QUANTITIES) + 1))
    with pytest.raises(handcalc.CalcError, match="short"):
        handcalc.parse_sweep("\n".join([header] + [good] * 10), "M1 at tt")


# ---- interpolation ---------------------------------------------------------
def test_current_between_points_interpolates():
    rows = [{"ids": 1e-6, "vgs": 0.30}, {"ids": 3e-6, "vgs": 0.40}]
    assert handcalc.at_current(rows, 2e-6)["vgs"] == pytest.approx(0.35)


@pytest.mark.parametrize("current", [0.5e-6, 3.5e-6])
def test_current_outside_sweep_fails(current):
    rows = [{"ids": 1e-6, "vgs": 0.30}, {"ids": 3e-6, "vgs": 0.40}]
    with pytest.raises(handcalc.CalcError, match="outside"):
        handcalc.at_current(rows, current)


# ---- second simulation -----------------------------------------------------
def circuit_deck(sizing):
    width = sizing["finger_width_um"]
    lines = [".subckt miller_ota INP INN OUT IBIAS VDD VSS"]
    for d in sizing["devices"]:
        lines.append(f"X{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} "
                     f"w={width * d['fingers']}u l={d['l_um']}u ng={d['fingers']}")
    rz, cc = sizing["rz"], sizing["cc"]
    lines.append(f"XRZ {rz['plus']} {rz['minus']} {rz['bulk']} rppd w={rz['w_um']}u l={rz['l_um']}u b=0")
    lines.append(f"XCC {cc['top']} {cc['bottom']} cap_cmim w={cc['w_um']}u l={cc['l_um']}u")
    lines.append(".ends")
    subckt = "\n".join(lines)
    return f"""* full-circuit check of the hand calculation
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
{subckt}
Vdd vdd 0 1.2
Vcm cm 0 0.4
Ib ibias 0 10u
Xdut cm inn out ibias vdd 0 miller_ota
Vin cm src dc 0 ac 1
Lloop out inn 1G
Cloop inn src 1
Cload out cm 2p
Rload out cm 5k
.control
op
print v(xdut.tail)
ac dec 50 1 10G
let gain = db(v(out)/v(src))
let phase = 180 / pi * cph(v(out)/v(src))
print gain[0]
meas ac unity when gain=0
meas ac phase_unity find phase when gain=0
let margin = 180 + phase_unity - phase[0]
print unity margin
noise v(out) Vin lin 2 1e6 2e6
setplot noise1
print inoise_spectrum[0]
.endc
.end
"""


def test_hand_calculation_agrees_with_circuit_at_tt(tmp_path):
    sizing = handcalc.load_sizing(SIZING)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (tmp_path / ".spiceinit").write_text((kit / "libs.tech/ngspice/.spiceinit").read_text()
                                         + handcalc.SINGLE_THREAD)
    (tmp_path / "circuit.sp").write_text(circuit_deck(sizing))
    run = subprocess.run(["ngspice", "-b", "circuit.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    tail = float(re.search(r"v\(xdut\.tail\)\s*=\s*(\S+)", run.stdout).group(1))
    gain = float(re.search(r"gain\[0\]\s*=\s*(\S+)", run.stdout).group(1))

    unity = float(re.search(r"^unity\s*=\s*(\S+)", run.stdout, re.M).group(1))
    margin = float(re.search(r"^margin\s*=\s*(\S+)", run.stdout, re.M).group(1))
    noise = float(re.search(r"inoise_spectrum\[0\]\s*=\s*(\S+)", run.stdout).group(1))

    (figures, _), = handcalc.calculate(SIZING, str(tmp_path / "points"), 1, [TT])
    assert figures["tail_v"] == pytest.approx(tail, abs=0.015)
    assert figures["dc_gain_db"] == pytest.approx(gain, abs=1.0)
    assert figures["en_1mhz_nv"] == pytest.approx(noise * 1e9, rel=0.05)
    assert figures["ugb_mhz"] == pytest.approx(unity / 1e6, rel=0.15)

    # The pole-zero model ignores part of the capacitance at N1 and reads the
    # margin high (85 against 71 degrees at tt), so only its sense is held.
    assert margin < figures["pm_deg"] < margin + 20


def test_passives_match_the_kit_sheet_values():
    sizing = handcalc.load_sizing(SIZING)
    rz, cc = sizing["rz"], sizing["cc"]

    # rppd 260 ohm per square and 35 ohm um at each head; cap_cmim 1.5 fF/um2
    # and 40 aF/um of edge, at the typical sections
    assert handcalc.resistor_value(rz, TT) == pytest.approx(260 * rz["l_um"] / rz["w_um"]
                                                          + 2 * 35 / rz["w_um"])
    assert handcalc.capacitor_value(cc, TT) * 1e12 == pytest.approx(
        1.5e-3 * cc["w_um"] * cc["l_um"] + 40e-6 * 2 * (cc["w_um"] + cc["l_um"]))
