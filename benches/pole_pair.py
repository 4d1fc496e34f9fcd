#!/usr/bin/env python3
# ==============================================================================
# pole_pair.py  f0 and Q of the filter's complex pole pair
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TEMPERATURES  = (-40, -20, 0, 27, 45, 65, 85, 105, 125)
NOMINAL_C     = 27
TC_SPAN_C     = 165.0

# The fit runs from the sweep's start to ten times the specified 200 kHz.
# Above that the response sits 40 dB down, where the pairs' gate feedthrough
# shapes it.
BAND_LOW_HZ   = 100.0
BAND_HIGH_HZ  = 2e6
MIN_POINTS    = 40
MAX_ORDER     = 8
ITERATIONS    = 60
FIT_TOLERANCE = 2e-4   # largest |fit / response - 1| over the band
CANCELLED     = 0.02   # a zero this close to a pole, relatively, cancels it

SUPPLY_LOW_V  = 1.62
SUPPLY_HIGH_V = 1.98


class PolePairError(Exception):
    pass


@dataclass
class PolePair:
    f0_hz: float
    q: float
    dc_gain: float
    order: int
    fit_error: float


# ------------------------------------------------------------------------------
# Response files
# ------------------------------------------------------------------------------
# ngspice's wrdata with wr_singlescale and wr_vecnames: a header line, then
# frequency, real and imaginary part of vout against a 1 V source.

def read_response(path):
    path = Path(path)
    if not path.is_file():
        raise PolePairError(f"{path.name} was not written")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise PolePairError(f"{path.name} is empty")
    header = lines[0].split()
    if len(header) != 3 or header[0] != "frequency":
        raise PolePairError(f"{path.name} has no frequency, real, imaginary header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise PolePairError(f"{path.name} line {number} holds {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PolePairError(f"{path.name} line {number} does not parse")
    data = np.array(rows, dtype=float).reshape(-1, 3)
    if not np.all(np.isfinite(data)):
        raise PolePairError(f"{path.name} holds a value that is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ------------------------------------------------------------------------------
# Rational fit
# ------------------------------------------------------------------------------
# Sanathanan-Koerner iteration: N(s) - H D(s) is solved by least squares,
# weighted by 1/|H D_previous|, so that the error it minimises tends to the
# relative error of N/D. s is scaled to the -3 dB point to keep the powers
# of the Vandermonde columns near one.

def _check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise PolePairError("frequency and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise PolePairError("the sweep holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise PolePairError("the sweep's frequencies do not rise")
    if frequency[0] > BAND_LOW_HZ * 1.001 or frequency[-1] < BAND_HIGH_HZ * 0.999:
        raise PolePairError(f"the sweep does not cover {BAND_LOW_HZ:g} Hz to {BAND_HIGH_HZ:g} Hz")
    band = frequency <= BAND_HIGH_HZ * 1.001
    if np.count_nonzero(band) < MIN_POINTS:
        raise PolePairError(f"the sweep holds fewer than {MIN_POINTS} points in its band")
    if np.any(np.abs(response[band]) == 0):
        raise PolePairError("the response is zero in the band")
    return frequency[band], response[band]


def _corner_frequency(frequency, response):
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise PolePairError("the response has no -3 dB point in the band")
    return frequency[below[0]]


def _solve(s, response, numerator_order, denominator_order):
    weight = 1.0 / np.abs(response)
    previous = np.ones_like(s)
    poles = None
    for _ in range(ITERATIONS):
        scale = weight / np.abs(previous)
        columns = [s ** k for k in range(numerator_order + 1)]
        columns += [-response * s ** k for k in range(1, denominator_order + 1)]
        matrix = np.array(columns).T * scale[:, None]
        target = response * scale
        stacked = np.vstack([matrix.real, matrix.imag])
        norms = np.linalg.norm(stacked, axis=0)
        norms[norms == 0] = 1.0
        solution, *_ = np.linalg.lstsq(stacked / norms,
                                       np.concatenate([target.real, target.imag]), rcond=None)
        solution = solution / norms
        numerator = solution[:numerator_order + 1]
        denominator = np.concatenate([[1.0], solution[numerator_order + 1:]])
        previous = np.polyval(denominator[::-1], s)
        new_poles = np.sort_complex(np.roots(denominator[::-1]))
        if poles is not None and new_poles.shape == poles.shape and \
                np.max(np.abs(new_poles - poles) / np.maximum(np.abs(new_poles), 1e-30)) < 1e-10:
            break
        poles = new_poles
    fitted = np.polyval(numerator[::-1], s) / previous
    error = float(np.max(np.abs(fitted / response - 1)))
    return numerator, denominator, error


def fit(frequency, response):
    """Lowest-order rational fit of the response within FIT_TOLERANCE.
    Returns poles and zeros in Hz (s / 2 pi), the order and the fit error."""
    frequency, response = _check_sweep(frequency, response)
    scale_hz = _corner_frequency(frequency, response)
    s = 1j * frequency / scale_hz
    best = math.inf
    for order in range(2, MAX_ORDER + 1):
        numerator, denominator, error = _solve(s, response, order - 1, order)
        best = min(best, error)
        if error <= FIT_TOLERANCE:
            poles = np.roots(denominator[::-1]) * scale_hz
            zeros = np.roots(numerator[::-1]) * scale_hz if order > 1 else np.array([])
            dc_gain = numerator[0] / denominator[0]
            return poles, zeros, float(dc_gain), order, error
    raise PolePairError(f"no rational fit up to order {MAX_ORDER} within {FIT_TOLERANCE:g} "
                        f"(best {best:.3g})")


def pole_pair(frequency, response):
    """The complex pole pair of lowest natural frequency in the fit."""
    poles, zeros, dc_gain, order, error = fit(frequency, response)
    if np.any((poles.real > 0) & (np.abs(poles) < BAND_HIGH_HZ)):
        raise PolePairError("the fit puts a pole in the right half plane within the band")
    pairs = []
    for pole in poles:
        if pole.imag <= 1e-9 * abs(pole) or pole.real >= 0:
            continue
        if zeros.size and np.min(np.abs(zeros - pole)) < CANCELLED * abs(pole):
            continue
        pairs.append(pole)
    if not pairs:
        raise PolePairError("the fit holds no complex pole pair")
    pole = min(pairs, key=abs)
    f0 = abs(pole)
    if f0 > BAND_HIGH_HZ:
        raise PolePairError(f"the pole pair at {f0:.4g} Hz lies above the band")
    return PolePair(f0_hz=f0, q=f0 / (-2 * pole.real), dc_gain=dc_gain, order=order, fit_error=error)


# ------------------------------------------------------------------------------
# Figures over a set of responses
# ------------------------------------------------------------------------------

def tc_ppm(f0_by_temperature):
    missing = [c for c in TEMPERATURES if c not in f0_by_temperature]
    if missing:
        raise PolePairError(f"no f0 at {', '.join(f'{c} C' for c in missing)}")
    values = [f0_by_temperature[c] for c in TEMPERATURES]
    return 1e6 * (max(values) - min(values)) / (f0_by_temperature[NOMINAL_C] * TC_SPAN_C)


def worst_shift_pct(values, reference):
    if not values:
        raise PolePairError("no values to compare")
    return 100 * max(abs(value / reference - 1) for value in values)


def line_pct_per_v(f0_low, f0_high, f0_own):
    return 100 * abs(f0_high - f0_low) / (f0_own * (SUPPLY_HIGH_V - SUPPLY_LOW_V))


# ------------------------------------------------------------------------------
# Bench modes
# ------------------------------------------------------------------------------
# Each mode reads the files its deck wrote in the run folder and prints
# figures as name = value.

def _pair(folder, name):
    frequency, response = read_response(folder / name)
    try:
        return pole_pair(frequency, response)
    except PolePairError as error:
        raise PolePairError(f"{name}: {error}")


def sweep(folder, q_name, nominal_q_name):
    lines = []
    pairs = {}
    for celsius in TEMPERATURES:
        pair = _pair(folder, f"response_{celsius}.txt")
        pairs[celsius] = pair
        lines += [f"f0_khz = {pair.f0_hz / 1e3:.6g}",
                  f"{q_name} = {pair.q:.6g}",
                  f"dc_gain_db = {20 * math.log10(abs(pair.dc_gain)):.6g}"]
    nominal = pairs[NOMINAL_C]
    lines += [f"f0_tc_ppm = {tc_ppm({c: p.f0_hz for c, p in pairs.items()}):.6g}",
              f"f0_nom_khz = {nominal.f0_hz / 1e3:.6g}",
              f"q_nom = {nominal.q:.6g}"]
    if nominal_q_name:
        lines.append(f"{nominal_q_name} = {nominal.q:.6g}")
    return lines


DRIVE_ENDS         = (1, 2)
DRIVE_TEMPERATURES = (-40, 27, 125)


def drive(folder):
    lines = []
    f0 = {}
    for end in DRIVE_ENDS:
        for celsius in DRIVE_TEMPERATURES:
            pair = _pair(folder, f"drive_{end}_{celsius}.txt")
            f0[end, celsius] = pair.f0_hz
            lines += [f"f0_khz = {pair.f0_hz / 1e3:.6g}", f"q = {pair.q:.6g}"]
            if celsius == NOMINAL_C:
                lines.append(f"f0_nom_khz = {pair.f0_hz / 1e3:.6g}")
    shift = max(worst_shift_pct([f0[2, c]], f0[1, c]) for c in DRIVE_TEMPERATURES)
    lines.append(f"f0_ends_pct = {shift:.6g}")
    return lines


LEVEL_TEMPERATURES = (-40, 27, 125)
LEVELS             = ("0.3", "0.4", "0.5")


def levels(folder):
    lines = []
    worst = 0.0
    for celsius in LEVEL_TEMPERATURES:
        pairs = {level: _pair(folder, f"level_{celsius}_{level}.txt") for level in LEVELS}
        for level in LEVELS:
            lines.append(f"q_level = {pairs[level].q:.6g}")
        others = [pairs[level].f0_hz for level in LEVELS if level != "0.4"]
        worst = max(worst, worst_shift_pct(others, pairs["0.4"].f0_hz))
    lines.append(f"f0_level_pct = {worst:.6g}")
    return lines


def supply(folder):
    low = _pair(folder, "supply_1.txt").f0_hz
    high = _pair(folder, "supply_2.txt").f0_hz
    own = _pair(folder, "supply_3.txt").f0_hz
    return [f"f0_line_pct_per_v = {line_pct_per_v(low, high, own):.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="f0 and Q of the complex pole pair of vout")
    parser.add_argument("mode", choices=("sweep", "drive", "levels", "supply"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--q-name", default="q", help="name of Q at each temperature (sweep)")
    parser.add_argument("--nominal-q-name", help="also print Q at 27 C under this name (sweep)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pole_pair: no run folder (--folder or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        if args.mode == "sweep":
            lines = sweep(folder, args.q_name, args.nominal_q_name)
        elif args.mode == "drive":
            lines = drive(folder)
        elif args.mode == "levels":
            lines = levels(folder)
        else:
            lines = supply(folder)
    except PolePairError as error:
        print(f"pole_pair: FAILED, {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
