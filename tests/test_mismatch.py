# ----------------------------------------------------------------------------
# test_mismatch.py  Pelgrom coefficients against a direct Monte Carlo of a pair
# ----------------------------------------------------------------------------
import dataclasses
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from domgm import mismatch
from domgm.gmid import build
from test_gmid import copy_kit as copy_kit_files

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASES = Path(__file__).parent / "cases"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


@pytest.fixture(scope="module")
def pelgrom():
    """The kit's coefficients, measured here when the cache lacks them (about 20 s)."""
    return mismatch.load(kit=KIT)


def copy_kit(folder):
    return copy_kit_files(folder, mismatch.MODEL_FILES + (mismatch.SPICEINIT,))


# ---- direct Monte Carlo of a pair ------------------------------------------
DIRECT_PAIRS = 200
DIRECT_SEED = 4242
# The sample sigma of n = 200 pairs has a relative standard error of 1/sqrt(2 (n - 1)) =
# 5.0 %. The prediction carries its own: A_VT, which is most of it, comes from the
# 8 fit cases of 200 pairs each (1.8 %). Together 5.3 %; the tolerance is three of them.
SAMPLING = math.hypot(1 / math.sqrt(2 * (DIRECT_PAIRS - 1)), 1 / math.sqrt(2 * 8 * 199))
TOLERANCE = 3 * SAMPLING
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")


def servo_deck(device, fingers, length, current, pairs=DIRECT_PAIRS, seed=DIRECT_SEED):
    """Pairs held at one drain current by a current source each, the gate set by a servo
    that keeps |VDS| at 0.4 V: dVGS read at the operating point, with no sweep and no
    inversion, as an independent check of mismatch.measure."""
    sign = build.polarity(device)
    source = (lambda node: f"0 {node}") if sign > 0 else (lambda node: f"{node} 0")

    def servo(gate, drain):
        # |VGS| = 0.6 (1 + tanh(200 (|VDS| - 0.4))): bounded to 0..1.2 V, so that the loop
        # cannot settle on gate current at a far-off gate voltage; |VDS| stays within 3 mV
        return (f"B{gate} {gate} 0 V = {sign * 0.6} * (1 + tanh({sign * 200} * "
                f"(v({drain}) - v(ref))))")
    lines = [f"* direct pairs {device} L {length} um {fingers} fingers",
             f".lib {KIT / mismatch.MODEL_FILES[0]} mos_tt_mismatch",
             f".option seed={seed}", ".temp 27", f"Vr ref 0 {sign * 0.4}",
             f"In {source('dn')} {current / fingers}", servo("gn", "dn"),
             f"Xn dn gn 0 0 {device} w=5u l={length}u mm_ok=0"]
    gates = []
    for pair in range(pairs):
        for side in "ab":
            drain, gate = f"d{pair}{side}", f"g{pair}{side}"
            gates.append(gate)
            lines += [f"I{pair}{side} {source(drain)} {current}",
                      servo(gate, drain)]
            lines += [f"X{pair}{side}{finger} {drain} {gate} 0 0 {device} w=5u l={length}u"
                      for finger in range(fingers)]
    nominal = f"@n.xn.n{device}"
    lines += [".control", "set numdgt=12", "op", f"print {nominal}[gm]", f"print {nominal}[ids]"]
    lines += [f"print v({gate})" for gate in gates]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def direct_sigma(folder, device, fingers, length, current):
    """(sigma of dVGS in V, gm/ID of the nominal device) over DIRECT_PAIRS pairs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((KIT / mismatch.SPICEINIT).read_text()
                                       + mismatch.SPICEINIT_TAIL)
    (folder / "direct.sp").write_text(servo_deck(device, fingers, length, current))
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"\berror\b", log, re.IGNORECASE), log[-2000:]
    values = {name.lower(): float(value)
              for name, value in (match.groups() for match in map(PRINTED.match, log.splitlines())
                                  if match)}
    gm_id = abs(values[f"@n.xn.n{device}[gm]"] / values[f"@n.xn.n{device}[ids]"])
    gates = [abs(values[f"v(g{pair}{side})"]) for pair in range(DIRECT_PAIRS) for side in "ab"]
    differences = [first - second for first, second in zip(gates[0::2], gates[1::2])]
    mean = sum(differences) / len(differences)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in differences) / (len(differences) - 1))
    return sigma, gm_id


@pytest.mark.parametrize("device, fingers, length, current", [
    (PMOS, 2, 0.75, 7e-6),     # moderate inversion, gm/ID about 14
    (NMOS, 2, 3.0, 25e-6),     # the load's length, gm/ID about 9
])
def test_prediction_matches_a_direct_monte_carlo(pelgrom, tmp_path, device, fingers, length,
                                                 current):
    assert (length, fingers) not in mismatch.FIT_GEOMETRIES + mismatch.CHECK_GEOMETRIES
    assert DIRECT_SEED not in {case.seed for case in mismatch.PLAN.cases()}
    sigma, gm_id = direct_sigma(tmp_path / "direct", device, fingers, length, current)
    predicted = pelgrom.sigma_vgs(device, fingers, length, gm_id)
    assert 5 <= gm_id <= 20
    assert predicted == pytest.approx(sigma, rel=TOLERANCE), (
        f"predicted {predicted * 1e3:.4f} mV, direct {sigma * 1e3:.4f} mV at gm/ID {gm_id:.2f}")


def test_every_measured_case_agrees_with_the_fit(pelgrom):
    """Fit and corner-check cases alike, each of 200 pairs: within three sampling errors."""
    record = pelgrom.record or json.loads(pelgrom.path.read_text())
    limit = 3 / math.sqrt(2 * (mismatch.PLAN.pairs - 1))
    names = [row["case"] for row in record["checks"]]
    assert names == [case.name for case in mismatch.PLAN.cases()]
    for row in record["checks"]:
        assert all(abs(ratio - 1) < limit for ratio in row["ratio"]), row


def test_coefficients_match_the_kit_constants(pelgrom):
    """A pair's A_VT is sqrt(2) delvto_mm um, within the 1.8 % sampling error of 8 cases."""
    text = (KIT / mismatch.MODEL_FILES[1]).read_text()
    for device, short in ((NMOS, "nmos"), (PMOS, "pmos")):
        delvto = float(re.search(rf"sg13g2_lv_{short}_delvto_mm\s*=\s*(\S+)", text)[1])
        measured = pelgrom.coefficients[device]["a_vt_mv_um"]
        assert measured == pytest.approx(math.sqrt(2) * delvto * 1e3, rel=0.06)


# ---- sense -----------------------------------------------------------------
GEOMETRIES = [(PMOS, 2, 0.5), (PMOS, 8, 0.5), (PMOS, 3, 2.0), (PMOS, 40, 0.5),
              (NMOS, 1, 0.35), (NMOS, 8, 3.0), (NMOS, 8, 5.0), (NMOS, 30, 2.0)]
ORDERED = [(first, second) for first in GEOMETRIES for second in GEOMETRIES
           if first[0] == second[0] and first != second]


@pytest.mark.parametrize("first, second", ORDERED,
                         ids=[f"{a[0][-4:]}-{a[1]}x{a[2]:g}-{b[1]}x{b[2]:g}" for a, b in ORDERED])
@pytest.mark.parametrize("gm_id", [6.0, 18.0])
def test_larger_area_gives_smaller_sigma(pelgrom, first, second, gm_id):
    area = [fingers * 5.0 * length for _, fingers, length in (first, second)]
    sigma = [pelgrom.sigma_vgs(*geometry, gm_id) for geometry in (first, second)]
    assert area[0] != area[1]
    assert (area[0] > area[1]) == (sigma[0] < sigma[1])


@pytest.mark.parametrize("small, large", [(20, 40), (40, 20)])
def test_larger_pair_gives_smaller_offset(pelgrom, small, large):
    load = (NMOS, 8, 3.0, 8.9)
    offsets = [mismatch.offset_sigma(pelgrom, (PMOS, fingers, 0.5, 18.0), load, 1.82e-3, 0.887e-3)
               for fingers in (small, large)]
    assert (offsets[0] > offsets[1]) == (small < large)


def test_offset_adds_the_load_referred_by_the_gm_ratio(pelgrom):
    pair, load = (PMOS, 40, 0.5, 18.2), (NMOS, 8, 3.0, 8.9)
    sigma_pair, sigma_load = pelgrom.sigma_vgs(*pair), pelgrom.sigma_vgs(*load)
    offset = mismatch.offset_sigma(pelgrom, pair, load, 1.82e-3, 0.887e-3)
    assert offset == pytest.approx(math.hypot(sigma_pair, 0.887 / 1.82 * sigma_load))
    assert 0.3e-3 < offset < 0.5e-3


# ---- refusals --------------------------------------------------------------
@pytest.mark.parametrize("device", ["sg13_hv_nmos", "nmos", ""])
def test_unknown_device_fails(pelgrom, device):
    with pytest.raises(mismatch.MismatchError, match="unknown device"):
        pelgrom.sigma_vgs(device, 4, 1.0, 10.0)
    with pytest.raises(mismatch.MismatchError, match="unknown device"):
        mismatch.offset_sigma(pelgrom, (PMOS, 40, 0.5, 18.0), (device, 8, 3.0, 8.9), 1e-3, 1e-3)


@pytest.mark.parametrize("arguments, message", [
    ((PMOS, 4, 0.13, 10.0), "outside the measured lengths"),
    ((PMOS, 4, 6.0, 10.0), "outside the measured lengths"),
    ((PMOS, 0, 1.0, 10.0), "fingers"),
    ((PMOS, 2.5, 1.0, 10.0), "fingers"),
    ((NMOS, 4, 1.0, 3.0), "gm/ID 3.0 is outside"),
    ((NMOS, 4, 1.0, 50.0), "gm/ID 50.0 is outside"),
])
def test_request_outside_the_measurement_fails(pelgrom, arguments, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        pelgrom.sigma_vgs(*arguments)


@pytest.mark.parametrize("gm_pair, gm_load", [(0.0, 1e-3), (1e-3, -1e-3), (float("nan"), 1e-3)])
def test_offset_needs_positive_transconductances(pelgrom, gm_pair, gm_load):
    with pytest.raises(mismatch.MismatchError, match="positive transconductance"):
        mismatch.offset_sigma(pelgrom, (PMOS, 40, 0.5, 18.0), (NMOS, 8, 3.0, 8.9), gm_pair, gm_load)


# ---- cache -----------------------------------------------------------------
def test_cache_is_reused_and_named_by_the_key(pelgrom, tmp_path):
    again = mismatch.load(kit=KIT)
    assert not again.built and again.coefficients == pelgrom.coefficients
    assert again.path.name == f"pelgrom_{mismatch.pelgrom_key(kit=KIT)}.json"
    assert again.path.parent == build.cache_root()
    assert not [path for path in again.path.parent.iterdir() if path.name.startswith(".pelgrom_")]
    record = json.loads(again.path.read_text())
    assert record["models"] == mismatch.model_digests(KIT)
    assert record["plan"]["pairs"] == 200


def test_unchanged_files_give_the_same_key(tmp_path):
    assert mismatch.pelgrom_key(kit=copy_kit(tmp_path)) == mismatch.pelgrom_key(kit=KIT)


@pytest.mark.parametrize("relative", mismatch.MODEL_FILES)
def test_changed_model_file_gives_a_new_key(tmp_path, relative):
    kit = copy_kit(tmp_path)
    before = mismatch.pelgrom_key(kit=kit)
    with open(kit / relative, "ab") as stream:
        stream.write(b"\n* changed\n")
    assert mismatch.pelgrom_key(kit=kit) != before


def test_changed_plan_gives_a_new_key():
    fewer = dataclasses.replace(mismatch.PLAN, pairs=100)
    assert mismatch.pelgrom_key(fewer, KIT) != mismatch.pelgrom_key(kit=KIT)


@pytest.mark.parametrize("relative", mismatch.MODEL_FILES)
def test_missing_model_file_fails_naming_it(tmp_path, relative):
    kit = copy_kit(tmp_path / "pdk")
    (kit / relative).unlink()
    with pytest.raises(mismatch.MismatchError, match=f"missing model file .*{Path(relative).name}"):
        mismatch.load(kit=kit, cache=tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


def test_unreadable_cache_file_fails(tmp_path):
    path = tmp_path / "cache" / f"pelgrom_{mismatch.pelgrom_key(kit=KIT)}.json"
    path.parent.mkdir()
    path.write_text("{not json")
    with pytest.raises(mismatch.MismatchError, match="unreadable .*remove it"):
        mismatch.load(kit=KIT, cache=tmp_path / "cache")


# ---- deck and output -------------------------------------------------------
SMALL = dataclasses.replace(mismatch.PLAN, pairs=2, fit=(), checks=())


def test_deck_draws_as_signoff_does():
    case = mismatch.Case(PMOS, "mos_ss", -40, 0.5, 3)
    text = mismatch.deck(case, SMALL, KIT)
    assert f".lib {KIT / mismatch.MODEL_FILES[0]} mos_ss_mismatch" in text
    assert f".option seed={case.seed}" in text and ".temp -40" in text
    devices = re.findall(r"(?m)^X\S+ (d\d[ab]) g 0 0 sg13_lv_pmos w=5u l=0.5u$", text)
    assert len(devices) == 2 * 2 * 3 and len(set(devices)) == 4
    assert "Xn n g 0 0 sg13_lv_pmos w=5u l=0.5u mm_ok=0" in text
    assert "dc Vg -0.1 -1.1 -0.01" in text and "Vd0a d0a 0 -0.4" in text


def test_every_case_has_a_seed_of_its_own():
    seeds = [case.seed for case in mismatch.PLAN.cases()]
    assert len(set(seeds)) == len(seeds)


def sweep_text(case, plan, rows=None):
    columns = mismatch.columns(case, plan)
    if rows is None:
        rows = []
        for gate in plan.vgs:
            current = 1e-6 * math.exp(10 * gate)
            rows.append(" ".join(f"{value:.9e}" for value in
                                 [gate, current, 10 * current, current]
                                 + [current] * (len(columns) - 3)))
    return "\n".join([" v-sweep " + " ".join(columns)] + rows) + "\n"


def test_clean_output_parses():
    case = mismatch.Case(NMOS, "mos_tt", 27, 1.0, 1)
    gate, current, gm_id, devices = mismatch.parse(sweep_text(case, SMALL), case, SMALL)
    assert devices.shape == (len(SMALL.vgs), 4)
    assert gm_id == pytest.approx(10.0)


@pytest.mark.parametrize("garble", ["word", "short", "header", "empty", "nan"])
def test_garbled_output_fails(garble):
    case = mismatch.Case(NMOS, "mos_tt", 27, 1.0, 1)
    text = sweep_text(case, SMALL)
    lines = text.splitlines()
    if garble == "word":
        lines[5] = lines[5].replace(lines[5].split()[2], "garbled")
    elif garble == "short":
        del lines[-3:]
    elif garble == "header":
        lines[0] = lines[0].replace("i(vd1b)", "i(vd1c)")
    elif garble == "empty":
        lines = []
    else:
        lines[5] = lines[5].replace(lines[5].split()[3], "nan")
    with pytest.raises(mismatch.MismatchError, match="garbled|empty"):
        mismatch.parse("\n".join(lines), case, SMALL)


def test_garbled_ngspice_output_fails_the_measurement(tmp_path, monkeypatch):
    """An ngspice on the PATH that writes a garbled sweep: load names it and caches nothing."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\ncp {CASES / 'mismatch_garbled.txt'} pairs.txt\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    plan = dataclasses.replace(SMALL, fit=(mismatch.Case(NMOS, "mos_tt", 27, 1.0, 1),
                                           mismatch.Case(PMOS, "mos_tt", 27, 1.0, 1)))
    with pytest.raises(mismatch.MismatchError, match="garbled"):
        mismatch.load(kit=KIT, cache=tmp_path / "cache", plan=plan)
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())


def test_ngspice_error_fails_the_measurement(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: unknown subckt: x0a0 d0a g 0 0 sg13_lv_nmos'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    plan = dataclasses.replace(SMALL, fit=(mismatch.Case(NMOS, "mos_tt", 27, 1.0, 1),))
    with pytest.raises(mismatch.MismatchError, match="failed .*unknown subckt"):
        mismatch.load(kit=KIT, cache=tmp_path / "cache", plan=plan)
