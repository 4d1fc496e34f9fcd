# ==============================================================================
# model.py  all-region gm temperature model and level solver
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

BOLTZMANN       = 1.380649e-23
CHARGE          = 1.602176634e-19
KELVIN_OFFSET   = 273.15

T_LOW           = KELVIN_OFFSET - 40.0
T_HIGH          = KELVIN_OFFSET + 125.0
T_MID           = 0.5 * (T_LOW + T_HIGH)

LEVEL_MIN       = 1e-2
LEVEL_MAX       = 1e4
FLAT_TOLERANCE  = 1e-3
TC_TOLERANCE    = 1e-12


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

class GztcError(ValueError):
    pass


class LevelRangeError(GztcError):
    pass


class FlatCurveError(GztcError):
    pass


class NoOverlapError(GztcError):
    pass


# ------------------------------------------------------------------------------
# Basic quantities
# ------------------------------------------------------------------------------

def thermal_voltage(temperature):
    return BOLTZMANN * np.asarray(temperature, dtype=float) / CHARGE


def inversion_ratio(level):
    level = np.asarray(level, dtype=float)
    if np.any(level < 0.0):
        raise GztcError("inversion level must not be negative")
    x = np.sqrt(1.0 + level)
    return 2.0 * x / (x + 1.0)


def value_range(values, name="values"):
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise GztcError(f"{name}: no values")
    if not np.all(np.isfinite(array)):
        raise GztcError(f"{name}: non-finite value")
    return float(array.min()), float(array.max())


# ------------------------------------------------------------------------------
# Required tail coefficient
# ------------------------------------------------------------------------------

def tc_specific_current(alpha_mu, temperature=T_MID, tc_n=0.0):
    return (alpha_mu + 2.0) / temperature + tc_n


def tc_required(level, alpha_mu, temperature=T_MID, tc_n=0.0):
    tc_is = tc_specific_current(alpha_mu, temperature, tc_n)
    weak = tc_n + 1.0 / temperature
    return tc_is - inversion_ratio(level) * (tc_is - weak)


def weak_limit(alpha_mu, temperature=T_MID, tc_n=0.0):
    return tc_n + 1.0 / temperature


def strong_limit(alpha_mu, temperature=T_MID, tc_n=0.0):
    return tc_n - alpha_mu / temperature


# ------------------------------------------------------------------------------
# Level solver
# ------------------------------------------------------------------------------

def solve_level(tc_ref, alpha_mu, temperature=T_MID, tc_n=0.0):
    # The slope of TC_req against inversion carries (alpha_mu + 1) / T only.
    # TC_n moves both limits by the same amount and never tilts the curve, so
    # it cannot rescue the flat case and is not consulted here.
    if abs(alpha_mu + 1.0) < FLAT_TOLERANCE:
        raise FlatCurveError(
            f"alpha_mu = {alpha_mu:g} is within {FLAT_TOLERANCE:g} of -1: "
            "TC_req is the same at every inversion level")

    def residual(log_level):
        return float(tc_required(np.exp(log_level), alpha_mu, temperature, tc_n)) - tc_ref

    log_min = np.log(LEVEL_MIN)
    log_max = np.log(LEVEL_MAX)
    at_min = residual(log_min)
    at_max = residual(log_max)

    if abs(at_min) <= TC_TOLERANCE:
        return LEVEL_MIN
    if abs(at_max) <= TC_TOLERANCE:
        return LEVEL_MAX
    if at_min * at_max > 0.0:
        low, high = sorted((at_min + tc_ref, at_max + tc_ref))
        raise LevelRangeError(
            f"TC_ref = {tc_ref * 1e6:.1f} ppm/K has no level in "
            f"{LEVEL_MIN:g} to {LEVEL_MAX:g} (TC_req spans "
            f"{low * 1e6:.1f} to {high * 1e6:.1f} ppm/K)")

    root = brentq(residual, log_min, log_max, xtol=1e-13, rtol=1e-13, maxiter=200)
    return float(np.exp(root))


# ------------------------------------------------------------------------------
# gm under a linear tail current
# ------------------------------------------------------------------------------

def gm_model(temperature, level, tc_ref, alpha_mu, reference_temperature=T_MID, tc_n=0.0):
    temperature = np.asarray(temperature, dtype=float)
    delta = temperature - reference_temperature

    current = 1.0 + tc_ref * delta
    specific = (temperature / reference_temperature) ** (alpha_mu + 2.0) * np.exp(tc_n * delta) / level
    slope = np.exp(tc_n * delta)

    x = np.sqrt(1.0 + current / specific)
    return 2.0 * specific * (x - 1.0) / (slope * thermal_voltage(temperature))


def gm_drift_ppm(level, tc_ref, alpha_mu, temperature=T_MID, tc_n=0.0, half_span=1.0):
    cold = gm_model(temperature - half_span, level, tc_ref, alpha_mu, temperature, tc_n)
    hot = gm_model(temperature + half_span, level, tc_ref, alpha_mu, temperature, tc_n)
    centre = gm_model(temperature, level, tc_ref, alpha_mu, temperature, tc_n)
    return float((hot - cold) / (2.0 * half_span * centre)) * 1e6


# ------------------------------------------------------------------------------
# Pair sizing
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PairSize:
    level:        float
    gm:           float
    drain:        float
    tail:         float
    w_over_l:     float
    gm_over_id:   float


def size_pair(gm, level, n, i_sq, temperature=T_MID):
    if gm <= 0.0 or n <= 0.0 or i_sq <= 0.0:
        raise GztcError("gm, n and I_SQ must be positive")
    if not LEVEL_MIN <= level <= LEVEL_MAX:
        raise LevelRangeError(f"level {level:g} is outside {LEVEL_MIN:g} to {LEVEL_MAX:g}")

    x = np.sqrt(1.0 + level)
    tail = gm * n * float(thermal_voltage(temperature)) * (x + 1.0)
    drain = 0.5 * tail
    return PairSize(
        level=float(level),
        gm=float(gm),
        drain=float(drain),
        tail=float(tail),
        w_over_l=float(drain / (level * i_sq)),
        gm_over_id=float(gm / drain),
    )


# ------------------------------------------------------------------------------
# Overlap of required and reference coefficients
# ------------------------------------------------------------------------------

def check_overlap(tc_req_values, tc_ref_values):
    req_low, req_high = value_range(tc_req_values, "TC_req")
    ref_low, ref_high = value_range(tc_ref_values, "TC_ref")

    low = max(req_low, ref_low)
    high = min(req_high, ref_high)
    if low > high:
        raise NoOverlapError(
            f"TC_req {req_low * 1e6:.1f} to {req_high * 1e6:.1f} ppm/K and "
            f"TC_ref {ref_low * 1e6:.1f} to {ref_high * 1e6:.1f} ppm/K do not overlap")
    return low, high


def tc_end_to_end(level, alpha_mu, reference_temperature=T_MID, tc_n=0.0,
                  t_low=T_LOW, t_high=T_HIGH):
    # Linear tail coefficient that gives equal gm at t_low and t_high, with the
    # level defined at the reference temperature. The sweeps report the kit's
    # coefficient this way, so compare against this rather than tc_required.
    def residual(tc):
        cold = gm_model(t_low, level, tc, alpha_mu, reference_temperature, tc_n)
        hot = gm_model(t_high, level, tc, alpha_mu, reference_temperature, tc_n)
        return float(np.log(hot / cold))

    lowest = -0.9 / (t_high - reference_temperature)
    highest = 0.9 / (reference_temperature - t_low)
    return float(brentq(residual, lowest, highest, xtol=1e-12))
