# ==============================================================================
# fit.py  ACM parameter fit of pfet ID-VG temperature sweeps
# ==============================================================================

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize_scalar

from .model import KELVIN_OFFSET, GztcError, thermal_voltage

# ------------------------------------------------------------------------------
# Sweep file format
# ------------------------------------------------------------------------------

HEADER                  = ("temp_c", "vg_v", "id_a")
REQUIRED_TEMPERATURES   = (-40.0, 27.0, 125.0)
MIN_POINTS              = 8
TEMPERATURE_MATCH       = 1e-6
T_NOMINAL               = KELVIN_OFFSET + 27.0


class SweepFormatError(GztcError):
    pass


class MissingTemperatureError(GztcError):
    pass


@dataclass
class Sweep:
    curves:     dict
    metadata:   dict = field(default_factory=dict)
    source:     str = ""

    @property
    def temperatures(self):
        return sorted(self.curves)


def parse_sweep(text, source="<text>", required=REQUIRED_TEMPERATURES, min_points=MIN_POINTS):
    metadata = {}
    rows = []
    header_seen = False

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue

        if line.startswith("#"):
            words = line[1:].split()
            if len(words) == 2:
                metadata[words[0]] = words[1]
            continue

        words = line.split()
        if not header_seen:
            if tuple(words) != HEADER:
                raise SweepFormatError(
                    f"{source}:{number}: expected header '{' '.join(HEADER)}', got '{line}'")
            header_seen = True
            continue

        if len(words) != len(HEADER):
            raise SweepFormatError(
                f"{source}:{number}: {len(words)} columns, expected {len(HEADER)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepFormatError(f"{source}:{number}: non-numeric field in '{line}'") from None
        if not all(np.isfinite(values)):
            raise SweepFormatError(f"{source}:{number}: non-finite field in '{line}'")
        if values[2] < 0.0:
            raise SweepFormatError(f"{source}:{number}: current must be a magnitude")
        rows.append(values)

    if not header_seen:
        raise SweepFormatError(f"{source}: empty sweep file")
    if not rows:
        raise SweepFormatError(f"{source}: header without data")

    # group by temperature
    table = np.array(rows)
    curves = {}
    for temp_c in np.unique(table[:, 0]):
        block = table[table[:, 0] == temp_c]
        if len(block) < min_points:
            raise SweepFormatError(
                f"{source}: {len(block)} points at {temp_c:g} C, at least {min_points} needed")
        order = np.argsort(block[:, 1])
        curves[float(temp_c)] = (block[order, 1], block[order, 2])

    missing = [t for t in required
               if not any(abs(t - have) <= TEMPERATURE_MATCH for have in curves)]
    if missing:
        raise MissingTemperatureError(
            f"{source}: no sweep at {', '.join(f'{t:g}' for t in missing)} C")

    return Sweep(curves=curves, metadata=metadata, source=source)


def read_sweep(path, required=REQUIRED_TEMPERATURES, min_points=MIN_POINTS):
    with open(path, encoding="ascii") as handle:
        text = handle.read()
    return parse_sweep(text, source=str(path), required=required, min_points=min_points)


def format_sweep(curves, metadata=None):
    lines = [f"# {key} {value}" for key, value in (metadata or {}).items()]
    lines.append(" ".join(HEADER))
    for temp_c in sorted(curves):
        vg, current = curves[temp_c]
        for gate, drain in zip(vg, current):
            lines.append(f"{temp_c:g} {gate:.3f} {drain:.5e}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ACM saturation law
# ------------------------------------------------------------------------------

def acm_shape(level):
    # x - 1 is taken as i_f / (x + 1) to keep precision at low levels
    level = np.asarray(level, dtype=float)
    x = np.sqrt(1.0 + level)
    return x - 2.0 + np.log(level / (x + 1.0))


def acm_gate_voltage(current, i_s, vt0, n, temperature):
    return vt0 + n * thermal_voltage(temperature) * acm_shape(current / i_s)


def acm_current(gate, i_s, vt0, n, temperature):
    # invert the saturation law by bisection on log i_f
    gate = np.atleast_1d(np.asarray(gate, dtype=float))
    target = (gate - vt0) / (n * thermal_voltage(temperature))
    low = np.full(gate.shape, -60.0)
    high = np.full(gate.shape, 30.0)
    for _ in range(200):
        middle = 0.5 * (low + high)
        above = acm_shape(np.exp(middle)) > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return i_s * np.exp(0.5 * (low + high))


# ------------------------------------------------------------------------------
# Fit at one temperature
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class TemperatureFit:
    temp_c:     float
    i_s:        float
    vt0:        float
    n:          float
    rms:        float
    points:     int

    @property
    def temperature(self):
        return self.temp_c + KELVIN_OFFSET


def _linear_part(gate, shape_term):
    design = np.column_stack([np.ones_like(shape_term), shape_term])
    solution, *_ = np.linalg.lstsq(design, gate, rcond=None)
    residual = gate - design @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def fit_temperature(gate, current, temp_c, id_min, id_max, min_points=MIN_POINTS):
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (current >= id_min) & (current <= id_max)
    if keep.sum() < min_points:
        raise SweepFormatError(
            f"{keep.sum()} points at {temp_c:g} C inside {id_min:.3g} to {id_max:.3g} A, "
            f"at least {min_points} needed")
    gate = gate[keep]
    current = current[keep]
    phi_t = float(thermal_voltage(temp_c + KELVIN_OFFSET))

    # VG is linear in VT0 and n once I_S is fixed, so only log I_S is searched
    def cost(log_i_s):
        _, rms = _linear_part(gate, phi_t * acm_shape(current / np.exp(log_i_s)))
        return rms

    centre = np.log(np.sqrt(current.min() * current.max()))
    grid = centre + np.linspace(-12.0, 12.0, 97)
    costs = [cost(value) for value in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise GztcError(f"I_S search at {temp_c:g} C ran to the edge of its range")

    result = minimize_scalar(cost, bounds=(grid[best - 1], grid[best + 1]),
                             method="bounded", options={"xatol": 1e-9})
    i_s = float(np.exp(result.x))
    (vt0, n), rms = _linear_part(gate, phi_t * acm_shape(current / i_s))
    if n <= 0.0:
        raise GztcError(f"fitted slope factor at {temp_c:g} C is not positive ({n:g})")
    return TemperatureFit(temp_c=float(temp_c), i_s=i_s, vt0=float(vt0), n=float(n),
                          rms=rms, points=int(keep.sum()))


# ------------------------------------------------------------------------------
# Temperature coefficients
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SweepFit:
    temperatures:   tuple
    alpha_vt0:      float
    alpha_mu:       float
    tc_n:           float
    vt0_nominal:    float
    n_nominal:      float
    mobility_fit:   tuple
    slope_fit:      tuple

    def slope_factor(self, temperature):
        intercept, slope = self.slope_fit
        return float(np.exp(intercept + slope * temperature))

    def specific_current(self, temperature):
        intercept, slope = self.mobility_fit
        return float(np.exp(intercept + slope * np.log(temperature))) * self.slope_factor(temperature)


def fit_sweep(sweep, id_min, id_max, min_points=MIN_POINTS):
    fits = tuple(fit_temperature(*sweep.curves[temp_c], temp_c, id_min, id_max, min_points)
                 for temp_c in sweep.temperatures)
    return combine_fits(fits)


def combine_fits(fits):
    if len(fits) < 2:
        raise GztcError("at least two temperatures are needed for a coefficient")
    kelvin = np.array([fit.temperature for fit in fits])
    i_s = np.array([fit.i_s for fit in fits])
    vt0 = np.array([fit.vt0 for fit in fits])
    n = np.array([fit.n for fit in fits])

    # I_S = n mu Cox phi_t^2 W/(2L), so I_S/n goes as T^(alpha_mu + 2)
    mobility_slope, mobility_intercept = np.polyfit(np.log(kelvin), np.log(i_s / n), 1)
    slope_slope, slope_intercept = np.polyfit(kelvin, np.log(n), 1)
    vt0_slope, vt0_intercept = np.polyfit(kelvin, vt0, 1)
    vt0_nominal = vt0_intercept + vt0_slope * T_NOMINAL

    return SweepFit(
        temperatures=fits,
        alpha_vt0=float(vt0_slope / vt0_nominal),
        alpha_mu=float(mobility_slope - 2.0),
        tc_n=float(slope_slope),
        vt0_nominal=float(vt0_nominal),
        n_nominal=float(np.exp(slope_intercept + slope_slope * T_NOMINAL)),
        mobility_fit=(float(mobility_intercept), float(mobility_slope)),
        slope_fit=(float(slope_intercept), float(slope_slope)),
    )
