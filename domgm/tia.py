# ----------------------------------------------------------------------------
# tia.py  TIA loop gain and the op-amp it needs
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass

from scipy.optimize import brentq

# ---- next stage ------------------------------------------------------------
NEXT_STAGE_RESISTANCE = 5e3
NEXT_STAGE_CAPACITANCE = 2e-12

# ---- A0 ceiling ------------------------------------------------------------
# Largest A0 that two stages can give into the TIA load. The sizing's grid
# reaches 48.65 dB at the worst corner with a simple mirror load (search
# a0_tia_best_db of design/miller_ota/sizing.json), and an ideal low-voltage
# cascode would add at most 7.7 dB, so 56.3 dB, rounded down.
A0_CEILING_DB = 56.3

# ---- solver ----------------------------------------------------------------
A0_SEARCH = (1.0, 1e9)
GBW_SEARCH = (1e3, 1e12)
GRID_POINTS = 241
BISECTIONS = 100


class TiaError(ValueError):
    pass


def db(ratio):
    return 20 * math.log10(ratio)


# ---- network ---------------------------------------------------------------
@dataclass(frozen=True)
class Network:
    """One baseband node and its TIA, in ohm and farad."""

    source_resistance: float
    baseband_capacitance: float
    series_resistance: float
    feedback_resistance: float
    feedback_capacitance: float
    load_resistance: float = NEXT_STAGE_RESISTANCE
    load_capacitance: float = NEXT_STAGE_CAPACITANCE

    def input_impedance(self, frequency):
        omega = 2 * math.pi * frequency
        baseband = self.source_resistance / (1 + 1j * omega * self.source_resistance
                                             * self.baseband_capacitance)
        return self.series_resistance + baseband

    def feedback_impedance(self, frequency):
        omega = 2 * math.pi * frequency
        return self.feedback_resistance / (1 + 1j * omega * self.feedback_resistance
                                           * self.feedback_capacitance)

    def feedback_factor(self, frequency):
        z_in = self.input_impedance(frequency)
        return z_in / (z_in + self.feedback_impedance(frequency))

    def load_impedance(self, frequency):
        """Everything OUT drives: the next stage and Z_F + Z_in."""
        omega = 2 * math.pi * frequency
        admittance = (1 / self.load_resistance + 1j * omega * self.load_capacitance
                      + 1 / (self.feedback_impedance(frequency) + self.input_impedance(frequency)))
        return 1 / admittance


def series_resistance(r_bb, feedback_resistance, a0):
    """R_series that makes R_series + R_F/(1 + A0) equal R_BB."""
    return r_bb - feedback_resistance / (1 + a0)


# ---- loop gain -------------------------------------------------------------
def open_loop_gain(a0, gbw, frequency):
    return a0 / (1 + 1j * frequency * a0 / gbw)


def error_db(loop):
    """Transimpedance error |20 log10 |T/(1 + T)||, positive for loss and peaking."""
    return abs(db(abs(loop / (1 + loop))))


def loop_gain(network, a0, gbw, frequency):
    return open_loop_gain(a0, gbw, frequency) * network.feedback_factor(frequency)


def transimpedance_error_db(network, a0, gbw, frequency):
    return error_db(loop_gain(network, a0, gbw, frequency))


# ---- smallest passing value ------------------------------------------------
def smallest(excess, low, high):
    """Smallest x in [low, high] above which excess(x) <= 0 holds, on a log grid.

    excess is continuous and positive where x fails. The grid finds the
    largest failing point first, so a pass followed by a failure further up
    (peaking) is never taken, and brentq then finds the edge in that step.
    """
    grid = [low * (high / low) ** (index / (GRID_POINTS - 1)) for index in range(GRID_POINTS)]
    results = [excess(value) <= 0 for value in grid]
    if not results[-1]:
        return None
    failing = [index for index, passed in enumerate(results) if not passed]
    if not failing:
        return low

    below, above = grid[failing[-1]], grid[failing[-1] + 1]
    if excess(above) == 0:
        return above
    return brentq(excess, below, above, xtol=1e-12 * above, rtol=1e-14, maxiter=BISECTIONS)


# ---- op-amp requirement ----------------------------------------------------
@dataclass(frozen=True)
class Requirement:
    a0: float
    gbw: float
    edge_frequency: float
    error_dc_db: float
    error_edge_db: float
    beta_dc: complex
    beta_edge: complex
    load_dc: float
    load_edge: complex

    @property
    def a0_db(self):
        return db(self.a0)


def derive(network, edge_frequency, limit_dc_db, limit_edge_db):
    """Smallest A0 for the DC error, then the smallest GBW for the edge error."""
    if network.feedback_factor(0).real <= 0:
        raise TiaError(f"the feedback factor at DC is {network.feedback_factor(0).real:.4g}, "
                       "so no A0 can close the loop")

    def dc_excess(a0):
        return transimpedance_error_db(network, a0, math.inf, 0) - limit_dc_db

    a0 = smallest(dc_excess, *A0_SEARCH)
    if a0 is None:
        raise TiaError(f"no A0 up to {db(A0_SEARCH[1]):.0f} dB meets {limit_dc_db} dB at DC")

    def edge_excess(gbw):
        return transimpedance_error_db(network, a0, gbw, edge_frequency) - limit_edge_db

    gbw = smallest(edge_excess, *GBW_SEARCH)
    if gbw is None:
        reached = transimpedance_error_db(network, a0, GBW_SEARCH[1], edge_frequency)
        raise TiaError(f"with A0 = {db(a0):.2f} dB the error at {edge_frequency / 1e6:g} MHz "
                       f"stays at {reached:.3f} dB for any GBW up to {GBW_SEARCH[1] / 1e9:g} GHz, "
                       f"above {limit_edge_db} dB")

    return Requirement(
        a0=a0,
        gbw=gbw,
        edge_frequency=edge_frequency,
        error_dc_db=transimpedance_error_db(network, a0, gbw, 0),
        error_edge_db=transimpedance_error_db(network, a0, gbw, edge_frequency),
        beta_dc=network.feedback_factor(0),
        beta_edge=network.feedback_factor(edge_frequency),
        load_dc=network.load_impedance(0).real,
        load_edge=network.load_impedance(edge_frequency),
    )
