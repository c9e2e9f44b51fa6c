# ----------------------------------------------------------------------------
# test_mixer.py  M-path mixer equations against the thesis numbers
# ----------------------------------------------------------------------------
import math

from pathlib import Path

import pytest

from domgm import mixer, spec

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "miller_ota.limits.toml"

# Single-ended and differential ports of thesis Appendix B.4
SINGLE = (50, 5, 4, False)
DIFFERENTIAL = (50, 5, 4, True)


# ---- gamma -----------------------------------------------------------------
def test_gamma_four_paths():
    assert mixer.gamma(4) == pytest.approx(8 / math.pi ** 2, rel=1e-12)
    assert round(mixer.gamma(4), 2) == 0.81


@pytest.mark.parametrize("paths, expected", [
    (2, 4 / math.pi ** 2),
    (3, 9 / math.pi ** 2 * 0.75),
    (8, 64 / math.pi ** 2 * (1 - math.sqrt(0.5)) / 2),
])
def test_gamma_other_paths(paths, expected):
    assert mixer.gamma(paths) == pytest.approx(expected, rel=1e-12)


# ---- R_BB, R_RF, R_eq ------------------------------------------------------
# The fault sin_not_squared is caught here, and its entry in
# signoff/miller_ota.toml waits for this message.
@pytest.mark.parametrize("port, thesis, hand", [
    (SINGLE,       222, 4 * (50 - 5) * math.pi ** 2 / 8),
    (DIFFERENTIAL, 938, 4 * (200 - 10) * math.pi ** 2 / 8),
])
def test_baseband_resistance(port, thesis, hand):
    r_bb = mixer.baseband_resistance(*port)
    assert r_bb == pytest.approx(hand, rel=1e-9), \
        f"R_BB off the thesis B.4 value: {r_bb:.2f} ohm against {hand:.2f} ohm"
    assert round(r_bb) == thesis, \
        f"R_BB off the thesis B.4 value: {r_bb:.2f} ohm against {thesis} ohm"


@pytest.mark.parametrize("port, thesis", [(SINGLE, 45), (DIFFERENTIAL, 190)])
def test_rf_resistance(port, thesis):
    assert mixer.rf_resistance(*port) == pytest.approx(thesis, rel=1e-9)


@pytest.mark.parametrize("port, thesis", [(SINGLE, 25), (DIFFERENTIAL, 100)])
def test_equivalent_resistance(port, thesis):
    assert mixer.equivalent_resistance(*port) == pytest.approx(thesis, rel=1e-9)


def test_equivalent_resistance_is_not_the_printed_form():
    # (R_S + r_on) || R_RF, as printed in B.4, gives 24.75 ohm and 3.215 nF
    printed = 55 * 45 / (55 + 45)
    assert printed == pytest.approx(24.75)
    assert mixer.equivalent_resistance(*SINGLE) != pytest.approx(printed, rel=1e-3)


# ---- C_BB,max --------------------------------------------------------------
def test_baseband_capacitance_single_ended_1mhz():
    c_max = mixer.baseband_capacitance_max(1e6, *SINGLE)
    assert c_max == pytest.approx(2 / (2 * math.pi * 4 * 25 * 1e6), rel=1e-9)
    assert round(c_max * 1e9, 2) == 3.18


def test_baseband_capacitance_differential_1mhz():
    c_max = mixer.baseband_capacitance_max(1e6, *DIFFERENTIAL)
    print(f"C_BB,max differential at 1 MHz: {c_max * 1e12:.1f} pF, thesis B.4 prints 797 pF")
    assert c_max == pytest.approx(2 / (2 * math.pi * 4 * 100 * 1e6), rel=1e-9)
    assert round(c_max * 1e12) == 796


@pytest.mark.parametrize("bandwidth, expected_pf", [
    (1e6, 3183.1), (2e6, 1591.5), (3e6, 1061.0), (4e6, 795.8), (5e6, 636.6),
])
def test_baseband_capacitance_takes_bandwidth(bandwidth, expected_pf):
    assert mixer.baseband_capacitance_max(bandwidth, *SINGLE) * 1e12 == pytest.approx(expected_pf, abs=0.05)


# C_BB defaults to C_BB,max at twice f_edge. For zif that is C_BB,max at the
# channel bandwidth; lif 2 MHz at 1.5 MHz has f_edge = 2.5 MHz, so 5 MHz.
@pytest.mark.parametrize("name, at_frequency, expected_pf", [
    ("halow_zif4", 4e6, 795.8),
    ("halow_lif2", 5e6, 636.6),
    ("halow_lif1", 3e6, 1061.0),
])
def test_default_baseband_capacitance(name, at_frequency, expected_pf):
    loaded = spec.load(ROOT / "specs" / f"{name}.yaml", LIMITS)
    c_bb = loaded.baseband["c_bb"]
    assert "baseband_pf" in loaded.defaulted
    assert c_bb == pytest.approx(2 / (2 * math.pi * 4 * 25 * at_frequency), rel=1e-9)
    assert c_bb * 1e12 == pytest.approx(expected_pf, abs=0.05)


def test_lif_default_is_not_channel_maximum():
    loaded = spec.load(ROOT / "specs" / "halow_lif2.yaml", LIMITS)
    assert loaded.baseband["c_bb_max_channel"] * 1e12 == pytest.approx(1591.5, abs=0.05)
    assert loaded.baseband["c_bb"] < 0.5 * loaded.baseband["c_bb_max_channel"]


# ---- source and shunt seen from the baseband -------------------------------
@pytest.mark.parametrize("port, hand", [
    (SINGLE,       4 * 55 * math.pi ** 2 / 8),
    (DIFFERENTIAL, 4 * 210 * math.pi ** 2 / 8),
])
def test_source_at_baseband(port, hand):
    assert mixer.source_at_baseband(*port) == pytest.approx(hand, rel=1e-9)
    if not port[3]:
        assert round(mixer.source_at_baseband(*port)) == 271


def test_harmonic_shunt():
    gamma = 8 / math.pi ** 2
    assert mixer.harmonic_shunt(*SINGLE) == pytest.approx(gamma * 55 / (1 - gamma), rel=1e-9)
    assert round(mixer.harmonic_shunt(*SINGLE)) == 235


def test_harmonic_shunt_two_paths_below_match():
    # M = 2: gamma = 4/pi^2, R_sh = 37.5 ohm against R_S - r_on = 45 ohm
    assert mixer.harmonic_shunt(50, 5, 2) == pytest.approx(37.48, abs=0.01)
    assert mixer.harmonic_shunt(50, 5, 3) > 45


# ---- Z_RF and S11 ----------------------------------------------------------
def rf_impedance_eq_3_4(offset, r_bb, c_bb, source_resistance, switch_ron, paths):
    """Thesis eq. 3.4, the same impedance written as a sum of admittances."""
    gamma = mixer.gamma(paths)
    omega = 2 * math.pi * offset
    return gamma / (paths / r_bb + 1j * omega * c_bb * paths
                    + (1 - gamma) / (switch_ron + source_resistance))


@pytest.mark.parametrize("offset", [-2e6, -0.5e6, 0, 0.5e6, 2e6])
def test_rf_impedance_two_forms(offset):
    r_bb, c_bb = mixer.baseband_resistance(*SINGLE), 795.8e-12
    f_lo = 900e6
    z_rf = mixer.rf_impedance(f_lo + offset, f_lo, r_bb, c_bb, *SINGLE)
    assert z_rf == pytest.approx(rf_impedance_eq_3_4(offset, r_bb, c_bb, *SINGLE[:3]), rel=1e-9)


def test_rf_impedance_sense():
    r_bb, c_bb = mixer.baseband_resistance(*SINGLE), 795.8e-12
    above = mixer.rf_impedance(900.5e6, 900e6, r_bb, c_bb, *SINGLE)
    below = mixer.rf_impedance(899.5e6, 900e6, r_bb, c_bb, *SINGLE)
    assert above.imag < 0 < below.imag
    assert above == pytest.approx(below.conjugate(), rel=1e-12)


def test_s11_at_lo():
    # Z_RF(f_LO) = R_RF || R_sh = 37.78 ohm, S11 = (5 + 37.78 - 50)/(5 + 37.78 + 50)
    r_bb = mixer.baseband_resistance(*SINGLE)
    z_rf = 45 * 235.34 / (45 + 235.34)
    hand = 20 * math.log10(abs((5 + z_rf - 50) / (5 + z_rf + 50)))
    assert mixer.s11_db(900e6, 900e6, r_bb, 795.8e-12, *SINGLE) == pytest.approx(hand, abs=0.01)
    assert hand == pytest.approx(-22.2, abs=0.05)


def test_s11_at_channel_edge():
    # Z_RF from eq. 3.4 at 2 MHz with the default C_BB, then S11 against 50 ohm
    loaded = spec.load(ROOT / "specs" / "halow_zif4.yaml", LIMITS)
    z_rf = rf_impedance_eq_3_4(2e6, 4 * 45 * math.pi ** 2 / 8, 2 / (2 * math.pi * 4 * 25 * 4e6), 50, 5, 4)
    hand = 20 * math.log10(abs((5 + z_rf - 50) / (5 + z_rf + 50)))
    assert loaded.baseband["s11_edge_db"] == pytest.approx(hand, abs=1e-6)
    assert hand == pytest.approx(-4.31, abs=0.01)


def test_s11_at_slice_tone():
    r_bb = mixer.baseband_resistance(*SINGLE)
    assert mixer.s11_db(900.5e6, 900e6, r_bb, 795.8e-12, *SINGLE) == pytest.approx(-12.7, abs=0.05)


def test_s11_differential_at_lo():
    r_bb = mixer.baseband_resistance(*DIFFERENTIAL)
    gamma = 8 / math.pi ** 2
    shunt = gamma * 210 / (1 - gamma)
    z_rf = 190 * shunt / (190 + shunt)
    hand = 20 * math.log10(abs((10 + z_rf - 200) / (10 + z_rf + 200)))
    assert mixer.s11_db(900e6, 900e6, r_bb, 199e-12, *DIFFERENTIAL) == pytest.approx(hand, abs=1e-6)


# ---- complex feedback ------------------------------------------------------
def test_gm_bound():
    assert mixer.gm_bound(1e3, 0.25) == pytest.approx(4e-3, rel=1e-12)
    assert mixer.gm_bound(2e3, 0.25) == pytest.approx(2e-3, rel=1e-12)
