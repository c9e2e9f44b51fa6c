# ----------------------------------------------------------------------------
# test_slice_hand.py  slice prediction with a finite op-amp gain
# ----------------------------------------------------------------------------
import math

import pytest

from domgm import mixer, slice as tia_slice

LO      = 900e6
SOURCE  = 50.0
R_ON    = 5.0
PATHS   = 4
NETWORK = dict(c_bb=795.8e-12, r_series=219.0, r_f=1000.0, c_f=79.6e-12)


# ---- transimpedance --------------------------------------------------------
# At 1 Hz offset C_BB and C_F are open. The TIA input is R_F/(1 + A), and the
# output is A/(1 + A) of the TIA current through R_F. The two gains stand for
# a weak and a typical op-amp corner.
@pytest.mark.parametrize("a0", [10.0, 300.0])
def test_transimpedance_with_a_finite_gain(a0):
    predicted = tia_slice.predict(LO + 1.0, LO, SOURCE, R_ON, PATHS, c_rf=0.0, a0=a0, gbw=1e15,
                                  **NETWORK)
    g = mixer.gamma(PATHS)
    z_bb = NETWORK["r_series"] + NETWORK["r_f"] / (1 + a0)
    branch = g * z_bb / PATHS
    shunt = g * (SOURCE + R_ON) / (1 - g)
    current = math.sqrt(g) / PATHS * shunt / (branch + shunt)
    hand = 2 * current * NETWORK["r_f"] * a0 / (1 + a0)
    assert predicted["zt_dbohm"] == pytest.approx(20 * math.log10(hand), abs=1e-4)


def test_lower_gain_gives_less_transimpedance():
    def zt(a0):
        return tia_slice.predict(LO + 1.0, LO, SOURCE, R_ON, PATHS, c_rf=0.0, a0=a0, gbw=1e15,
                                 **NETWORK)["zt_dbohm"]
    assert zt(300.0) - zt(10.0) > 0.5


# ---- settling time ---------------------------------------------------------
# C_BB sees R_src beside R_series + R_F/(1 + A0). Each case has the other
# time constant shorter, so the greater is taken in both orders.
@pytest.mark.parametrize("c_bb, r_src, c_f, a0, tau", [
    (1e-9,      100.0,  10e-12,  9.0,   1e-9 * 100 * 200 / 300),
    (1e-9,      100.0,  100e-12, 9.0,   1000 * 100e-12),
    (795.8e-12, 1000.0, 10e-12,  250.0, 795.8e-12 * 1000 * (100 + 1000 / 251) / (1100 + 1000 / 251)),
])
def test_settling_time_by_hand(c_bb, r_src, c_f, a0, tau):
    assert tia_slice.settling_time(c_bb, r_src, 100.0, 1000.0, c_f, a0) == pytest.approx(tau, rel=1e-12)
