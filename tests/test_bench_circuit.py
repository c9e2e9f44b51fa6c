# ----------------------------------------------------------------------------
# test_bench_circuit.py  bench figures of miller_ota against second estimates
# ----------------------------------------------------------------------------
import math

import pytest

from domgm import netlist
from domgm.sizing import miller
from test_benches import CASES, LIMITS, ROOT, run_bench

DESIGN = ROOT / "design" / "miller_ota"
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"]}
TT = CORNERS["tt"]

# Small-signal values of the schematic, read from its own .op
OPERATING_POINT = """miller_ota operating point for the hand estimates

.param vcm = 0.4
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Ibias  ibias  0      10u
Xdut   vcm out out ibias vdd 0 miller_ota
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
op
let tail_ua = @n.xdut.xm5.nsg13_lv_pmos[ids] * 1e6
let gm1_ms  = @n.xdut.xm1.nsg13_lv_pmos[gm] * 1e3
let gm6_ms  = @n.xdut.xm6.nsg13_lv_nmos[gm] * 1e3
let cc_pf   = @c.xdut.xcc.c1[capacitance] * 1e12
print tail_ua
print gm1_ms
print gm6_ms
print cc_pf
.endc

.end
"""


# Gate current of INN in the follower, through a 0 V source
GATE_CURRENT = """miller_ota gate current of INN

.param vcm = 0.4
Vdd    vdd    0      {vdd}
Vcm    vcm    0      {vcm}
Ibias  ibias  0      10u
Xdut   vcm inn out ibias vdd 0 miller_ota
Vgate  inn    out    0
Rload  out    vcm    5k
Cload  out    vcm    2p

.control
op
let gate_pa = abs(i(Vgate)) * 1e12
print gate_pa
.endc

.end
"""


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "miller_ota.spice"
    netlist.make_netlist(DESIGN / "miller_ota.sch", path)
    return path


@pytest.fixture(scope="module")
def point(cell, tmp_path_factory):
    figures = ("tail_ua", "gm1_ms", "gm6_ms", "cc_pf")
    return run_bench("op", cell, tmp_path_factory.mktemp("op"), deck=OPERATING_POINT,
                     corner=TT, figures=figures)


def open_loop(cell, folder, cextra, fprobe):
    return run_bench("open_loop_ac", cell, folder, {"cextra": cextra, "fprobe": fprobe},
                     deck=(CASES / "open_loop_ac.sp").read_text(), corner=TT,
                     figures=("open_dc_gain_db", "open_ugb_mhz", "open_pm_deg", "inn_cin_pf"))


# ---- loop probe ------------------------------------------------------------
def test_loop_probe_against_open_loop_with_input_capacitance(cell, tmp_path):
    probe = run_bench("ac", cell, tmp_path, corner=TT)

    bare = open_loop(cell, tmp_path, 0, probe["ugb_mhz"] * 1e6)
    loaded = open_loop(cell, tmp_path, bare["inn_cin_pf"] * 1e-12, probe["ugb_mhz"] * 1e6)
    print(f"probe {probe['pm_deg']:.2f} deg at {probe['ugb_mhz']:.2f} MHz; open loop "
          f"{bare['open_pm_deg']:.2f} deg bare, {loaded['open_pm_deg']:.2f} deg with "
          f"{bare['inn_cin_pf']:.3f} pF on OUT")

    assert 0.2 < bare["inn_cin_pf"] < 1.0
    assert bare["open_dc_gain_db"] == pytest.approx(probe["dc_gain_db"], abs=0.05)
    assert loaded["open_pm_deg"] == pytest.approx(probe["pm_deg"], abs=0.5)
    assert loaded["open_ugb_mhz"] == pytest.approx(probe["ugb_mhz"], rel=0.02)
    assert bare["open_pm_deg"] - probe["pm_deg"] > 1.5


# ---- DC loop of the open-loop benches --------------------------------------
@pytest.mark.parametrize("corner, low, high", [("tt", 50, 100), ("ff_hot", 150, 300)])
def test_gate_current_would_offset_a_resistive_loop(cell, tmp_path, corner, low, high):
    # 73 pA at tt and 191 pA at ff_hot: across 1 Gohm that is up to 0.19 V,
    # far past the 5 mV of dc_error, so the open-loop benches use 1 GH.
    figures = run_bench("gate", cell, tmp_path, deck=GATE_CURRENT, corner=CORNERS[corner],
                        figures=("gate_pa",))
    print(f"{corner}: {figures['gate_pa']:.1f} pA")
    assert low < figures["gate_pa"] < high


# ---- slew ------------------------------------------------------------------
def test_slope_against_slew_and_settling(cell, point, tmp_path):
    slew = run_bench("slew", cell, tmp_path, corner=TT)
    ac = run_bench("ac", cell, tmp_path, corner=TT)
    limit = point["tail_ua"] / point["cc_pf"]
    estimate = miller.follower_slope(limit * 1e6, ac["ugb_mhz"] * 1e6) / 1e6
    print(f"20-80 % slope {slew['sr_vus']:.2f} V/us, estimate {estimate:.2f} V/us from I_tail/Cc "
          f"{limit:.2f} V/us ({point['tail_ua']:.1f} uA, {point['cc_pf']:.3f} pF) and {ac['ugb_mhz']:.1f} MHz")

    # The bench reads about two thirds of the estimate. While OUT rises, TAIL
    # follows it and its own capacitance takes about a fifth of the tail
    # current, and the falling edge pauses after its first feedthrough step.
    assert 0.5 * estimate < slew["sr_vus"] < 2 * estimate


# ---- VSS rejection ---------------------------------------------------------
def vss_rejection_db(gm1, gm6, cc, frequency, load_resistance=5e3, load_capacitance=2e-12):
    """Follower with VSS ripple: above the dominant pole Cc ties M6's gate to OUT.

    KCL at the first stage's output and at OUT gives
    v_out / v_ss = 1 / (1 + gm1/(s Cc) + (1/R_L + s C_L - gm1)/gm6).
    """
    s = 2j * math.pi * frequency
    ratio = 1 + gm1 / (s * cc) + (1 / load_resistance + s * load_capacitance - gm1) / gm6
    return 20 * math.log10(abs(ratio))


def test_vss_rejection_against_gm6_and_cc(cell, point, tmp_path):
    psrr = run_bench("psrr", cell, tmp_path, corner=TT)
    estimate = vss_rejection_db(point["gm1_ms"] * 1e-3, point["gm6_ms"] * 1e-3,
                                point["cc_pf"] * 1e-12, 1e6)
    print(f"VSS rejection {psrr['psrr_vss_1mhz_db']:.2f} dB, hand {estimate:.2f} dB; "
          f"VDD {psrr['psrr_1mhz_db']:.2f} dB")

    assert psrr["psrr_vss_1mhz_db"] == pytest.approx(estimate, abs=1.5)
    assert psrr["psrr_1mhz_db"] > psrr["psrr_vss_1mhz_db"] + 10


def test_vss_rejection_formula_by_hand():
    # gm1 = 2 mS and Cc = 4 pF put gm1/(2 pi Cc) at 79.6 MHz, so at 1 MHz the
    # ratio is about 1 - 0.36 - j 79.6 with gm6 = 5 mS: 38.0 dB.
    assert vss_rejection_db(2e-3, 5e-3, 4e-12, 1e6) == pytest.approx(38.02, abs=0.01)
