# ----------------------------------------------------------------------------
# mixer.py  M-path passive mixer impedances
# ----------------------------------------------------------------------------
import math

BALUN_RATIO = 4


# ---- source after the balun ------------------------------------------------
def source_port(source_resistance, switch_ron, differential=False):
    """Source resistance and switch resistance as seen by the mixer.

    The differential mixer sits behind a 1:4 balun and has two switches in
    series across its input (thesis Appendix B.4).
    """
    if differential:
        return BALUN_RATIO * source_resistance, 2 * switch_ron
    return source_resistance, switch_ron


# ---- harmonic factor -------------------------------------------------------
def gamma(paths):
    return (paths ** 2 / math.pi ** 2) * math.sin(math.pi / paths) ** 2


# ---- matched resistances ---------------------------------------------------
def baseband_resistance(source_resistance, switch_ron, paths, differential=False):
    z_s, r_on = source_port(source_resistance, switch_ron, differential)
    return paths * (z_s - r_on) / gamma(paths)


def rf_resistance(source_resistance, switch_ron, paths, differential=False):
    r_bb = baseband_resistance(source_resistance, switch_ron, paths, differential)
    return gamma(paths) * r_bb / paths


def equivalent_resistance(source_resistance, switch_ron, paths, differential=False):
    z_s, r_on = source_port(source_resistance, switch_ron, differential)
    r_rf = rf_resistance(source_resistance, switch_ron, paths, differential)
    # The thesis prints R_eq = (R_S + r_on) || R_RF (24.75 ohm), but its own
    # 25 ohm and 3.18 nF follow from R_S || (r_on + R_RF), which is used here.
    return z_s * (r_on + r_rf) / (z_s + r_on + r_rf)


def baseband_capacitance_max(bandwidth, source_resistance, switch_ron, paths, differential=False):
    r_eq = equivalent_resistance(source_resistance, switch_ron, paths, differential)
    return 2 / (2 * math.pi * paths * r_eq * bandwidth)


def source_at_baseband(source_resistance, switch_ron, paths, differential=False):
    """R_src, the source and switch seen from one baseband node."""
    z_s, r_on = source_port(source_resistance, switch_ron, differential)
    return paths * (z_s + r_on) / gamma(paths)


def harmonic_shunt(source_resistance, switch_ron, paths, differential=False):
    """R_sh, the shunt at RF from the mixer's higher harmonics."""
    z_s, r_on = source_port(source_resistance, switch_ron, differential)
    g = gamma(paths)
    return g * (z_s + r_on) / (1 - g)


# ---- frequency response ----------------------------------------------------
def baseband_impedance(offset, r_bb, c_bb):
    return r_bb / (1 + 2j * math.pi * offset * r_bb * c_bb)


def rf_impedance(frequency, lo_frequency, r_bb, c_bb, source_resistance, switch_ron, paths,
                 differential=False):
    """Z_RF of thesis eq. 3.2, with Z_BB taken at f - f_LO."""
    z_s, r_on = source_port(source_resistance, switch_ron, differential)
    g = gamma(paths)
    z_bb = baseband_impedance(frequency - lo_frequency, r_bb, c_bb)
    return (r_on + z_s) * g * z_bb / (paths * (r_on + z_s) + (1 - g) * z_bb)


def s11(frequency, lo_frequency, r_bb, c_bb, source_resistance, switch_ron, paths,
        differential=False):
    z_s, r_on = source_port(source_resistance, switch_ron, differential)
    z_rf = rf_impedance(frequency, lo_frequency, r_bb, c_bb, source_resistance, switch_ron,
                        paths, differential)
    return (r_on + z_rf - z_s) / (r_on + z_rf + z_s)


def s11_db(frequency, lo_frequency, r_bb, c_bb, source_resistance, switch_ron, paths,
           differential=False):
    reflection = s11(frequency, lo_frequency, r_bb, c_bb, source_resistance, switch_ron,
                     paths, differential)
    if reflection == 0:
        return -math.inf
    return 20 * math.log10(abs(reflection))


# ---- complex feedback ------------------------------------------------------
def gm_bound(feedback_resistance, q):
    """Largest gm of the complex-feedback cell, gm < 1/(R_F Q)."""
    return 1 / (feedback_resistance * q)
