# ==============================================================================
# extract.py  flat-gm tail coefficient from simulated gm grids
# ==============================================================================

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .model import GztcError, value_range

# ------------------------------------------------------------------------------
# ngspice wrdata tables
# ------------------------------------------------------------------------------

def read_table(path, columns, rows=None):
    path = Path(path)
    if not path.is_file():
        raise GztcError(f"missing simulator output {path}")

    table = []
    with open(path, encoding="ascii") as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise GztcError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise GztcError(f"{path}:{number}: non-numeric field") from None
            if not all(np.isfinite(values)):
                raise GztcError(f"{path}:{number}: non-finite field")
            table.append(values)

    if not table:
        raise GztcError(f"{path}: no data")
    if rows is not None and len(table) != rows:
        raise GztcError(f"{path}: {len(table)} rows, expected {rows}")
    return np.array(table)


# ------------------------------------------------------------------------------
# Flat-gm coefficient
# ------------------------------------------------------------------------------

def linear_tail(nominal, coefficient, temps_c, reference_c):
    return nominal * (1.0 + coefficient * (np.asarray(temps_c, dtype=float) - reference_c))


def flat_coefficient(temps_c, tails, gm, nominal, reference_c):
    # gm[i, j] is gm at temps_c[i] and tails[j]. The result makes gm equal at
    # the coldest and hottest temperatures under the linear tail law.
    temps_c = np.asarray(temps_c, dtype=float)
    tails = np.asarray(tails, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if gm.shape != (temps_c.size, tails.size):
        raise GztcError(f"gm grid is {gm.shape}, expected {(temps_c.size, tails.size)}")
    if np.any(gm <= 0.0) or np.any(tails <= 0.0):
        raise GztcError("gm and tail currents must be positive")

    order = np.argsort(tails)
    log_tail = np.log(tails[order])
    cold_c, hot_c = value_range(temps_c, "temperatures")
    if not cold_c < reference_c < hot_c:
        raise GztcError(f"reference {reference_c:g} C is not inside {cold_c:g} to {hot_c:g} C")

    cold = CubicSpline(log_tail, np.log(gm[np.argmin(temps_c), order]))
    hot = CubicSpline(log_tail, np.log(gm[np.argmax(temps_c), order]))

    def residual(coefficient):
        low, high = linear_tail(nominal, coefficient, [cold_c, hot_c], reference_c)
        return float(hot(np.log(high)) - cold(np.log(low)))

    # keep both ends of the law inside the simulated currents
    smallest, largest = tails.min() / nominal, tails.max() / nominal
    lowest = max((1.0 - largest) / (reference_c - cold_c), (smallest - 1.0) / (hot_c - reference_c))
    highest = min((1.0 - smallest) / (reference_c - cold_c), (largest - 1.0) / (hot_c - reference_c))
    at_lowest, at_highest = residual(lowest), residual(highest)
    if at_lowest * at_highest > 0.0:
        raise GztcError(
            f"no flat-gm coefficient between {lowest * 1e6:.0f} and {highest * 1e6:.0f} ppm/K "
            "inside the simulated tail currents")
    return float(brentq(residual, lowest, highest, xtol=1e-12))


# ------------------------------------------------------------------------------
# Residual drift
# ------------------------------------------------------------------------------

def end_to_end_drift(temps_c, gm, reference_c):
    temps_c = np.asarray(temps_c, dtype=float)
    gm = np.asarray(gm, dtype=float)
    cold, hot = np.argmin(temps_c), np.argmax(temps_c)
    centre = float(np.interp(reference_c, np.sort(temps_c), gm[np.argsort(temps_c)]))
    return float((gm[hot] - gm[cold]) / (centre * (temps_c[hot] - temps_c[cold])))


def gm_spread(gm, reference):
    low, high = value_range(gm, "gm")
    return (high - low) / reference
