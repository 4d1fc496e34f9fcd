# ==============================================================================
# test_model.py  real-number model in Icarus and Verilator
# ==============================================================================

import importlib.util
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, fsolve

ROOT        = Path(__file__).resolve().parents[1]
CASES       = Path(__file__).parent / "cases" / "model"
BENCH       = ROOT / "benches" / "model.py"
SIMULATORS  = {
    "icarus":    ROOT / "build" / "model" / "icarus" / "hopsack_biquad.vvp",
    "verilator": ROOT / "build" / "model" / "verilator" / "Vhopsack_biquad_tb",
}
NAMES       = ("gm1", "gm2", "gm3")
FIGURES     = ("f0_khz", "q", "dc_gain_db", "offset_mv", "linear_range_mv", "linear_range_ota")
RUN_LIMIT_S = 120

GM          = 17.8e-6
C1          = 20e-12
C2          = 10e-12
TAU         = 3.3e-7
POLE_R      = 2e5
VCM         = 0.4
NO_LAGS     = (0.0, 0.0, 0.0)

# about the OTAs' own lags at tt
LAGS        = (22.5e-9, 22.6e-9, 22.3e-9)

# Both simulators gave every printed digit (12 significant) alike on the
# realistic file, so the tolerance only allows for a change of compiler.
AGREEMENT   = 1e-9

# linear tables, where the pair has a closed form
EXACT       = 1e-8

# tanh(x) falls 1 % below x here
TANH_LIMIT  = brentq(lambda x: 1.0 - math.tanh(x) / x - 0.01, 0.01, 1.0)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

@dataclass
class Ota:
    curve: Callable
    vos: float = 0.0
    gout: float = 0.0
    square: float = 0.0
    cube: float = 0.0
    lag: float = 0.0
    vout: float = VCM
    first: float = -0.3
    step: float = 1e-3
    points: int = 601

    def grid(self):
        return self.first + self.step * np.arange(self.points)


def linear(gm):
    return lambda v: gm * v


def tanh_curve(gm, scale, asymmetry=0.0):
    return lambda v: gm * scale * np.tanh(v / scale) * (1.0 + asymmetry * np.tanh(v / scale))


def two_sided(gm, scale_negative, scale_positive):
    return lambda v: np.where(v < 0.0,
                              gm * scale_negative * np.tanh(v / scale_negative),
                              gm * scale_positive * np.tanh(v / scale_positive))


# tau is the pole's resistor times its capacitance to ground alone
def write_parameters(path, otas, c1=C1, c2=C2, tau=TAU, couple_out=0.0, couple_n1=0.0):
    lines = [
        "hopsack_biquad_parameters 4",
        "corner tt",
        "temperature_c 27",
        f"vcm_v {VCM!r}",
        f"c1_f {c1!r}",
        f"c2_f {c2!r}",
        f"pole_r_ohm {POLE_R!r}",
        f"pole_c_f {tau / POLE_R!r}",
        f"couple_out_f {couple_out!r}",
        f"couple_n1_f {couple_n1!r}",
    ]
    for name, ota in zip(NAMES, otas):
        lines += [
            f"ota {name}",
            f"vos_v {ota.vos!r}",
            f"gout_s {ota.gout!r}",
            f"gout_square_a_v2 {ota.square!r}",
            f"gout_cube_a_v3 {ota.cube!r}",
            f"lag_s {ota.lag!r}",
            f"vout_v {ota.vout!r}",
            f"points {ota.points}",
            f"vid_first_v {ota.first!r}",
            f"vid_step_v {ota.step!r}",
            "current_a",
        ]
        values = [f"{value:.17g}" for value in ota.curve(ota.grid())]
        lines += [" ".join(values[i:i + 8]) for i in range(0, len(values), 8)]
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")
    return path


def realistic_otas(lags=NO_LAGS):
    return [
        Ota(tanh_curve(1.01 * GM, 0.072, 0.04), vos=-1.2e-4, gout=3.1e-9, square=2.3e-7, cube=-8.9e-7,
            lag=lags[0]),
        Ota(tanh_curve(0.99 * GM, 0.074, -0.03), vos=2.0e-4, gout=2.9e-9, square=-1.5e-7, cube=8.5e-7,
            lag=lags[1]),
        Ota(tanh_curve(1.00 * GM, 0.070, 0.02), vos=5.0e-4, gout=3.0e-9, square=1.9e-7, cube=-4.0e-7,
            lag=lags[2]),
    ]


# gm2 carries only C2's current, about 7 mV of input at 20 kHz and 200 mVpp.
# It clamps beyond 4 mV here, so harmonics up to the ninth stand out.
def clipping_otas():
    return [
        Ota(linear(GM), gout=3e-9),
        Ota(linear(GM), gout=3e-9, first=-0.004, points=9),
        Ota(tanh_curve(GM, 0.07), gout=3e-9),
    ]


# ------------------------------------------------------------------------------
# Hand formulas
# ------------------------------------------------------------------------------

# Without coupling or lag, H(s) = P(s) (gm1 gm2 + (gm3 - gm2)(C1 s + g1)) /
# ((C1 s + g1)(C2 s + G) + gm1 gm2). Otherwise the nodal equations of vinf, n1
# and vout are solved at each s, with each transconductance gm (1 - s lag).
def nodal_matrix(s, gms, gouts, c1, c2, tau, couple_out, couple_n1, lags=NO_LAGS):
    g1, g2, g3 = gouts
    s = np.asarray(s, dtype=complex)
    gm1, gm2, gm3 = (gm * (1.0 - s * lag) for gm, lag in zip(gms, lags))
    matrix = np.zeros(s.shape + (3, 3), dtype=complex)
    matrix[..., 0, 0] = 1.0 / POLE_R + s * (tau / POLE_R + couple_out + couple_n1)
    matrix[..., 0, 1] = -s * couple_n1
    matrix[..., 0, 2] = -s * couple_out
    matrix[..., 1, 0] = -(gm1 + s * couple_n1)
    matrix[..., 1, 1] = s * (c1 + couple_n1) + g1
    matrix[..., 1, 2] = gm1
    matrix[..., 2, 0] = gm2 - gm3 - s * couple_out
    matrix[..., 2, 1] = -gm2
    matrix[..., 2, 2] = s * (c2 + couple_out) + g2 + g3 + gm3
    return matrix


def transfer(s, gms, gouts, c1, c2, tau, couple_out=0.0, couple_n1=0.0, lags=NO_LAGS):
    matrix = nodal_matrix(s, gms, gouts, c1, c2, tau, couple_out, couple_n1, lags)
    source = np.zeros(matrix.shape[:-1] + (1,), dtype=complex)
    source[..., 0, 0] = 1.0 / POLE_R
    return np.linalg.solve(matrix, source)[..., 2, 0]


def pair_of(poles):
    pairs = [pole for pole in poles if pole.imag > 0.0]
    assert len(pairs) == 1, f"no single complex pole pair in {poles}"
    pole = pairs[0]
    assert pole.real < 0.0, f"the pair {pole} is not damped"
    return abs(pole) / (2.0 * math.pi), abs(pole) / (-2.0 * pole.real)


# The nodal matrix is G + s C, so the poles are the eigenvalues of -C^-1 G.
def linear_response(gms, gouts, c1=C1, c2=C2, tau=TAU, couple_out=0.0, couple_n1=0.0, lags=NO_LAGS):
    args = (gms, gouts, c1, c2, tau, couple_out, couple_n1, lags)
    conductance = nodal_matrix(0.0, *args).real
    capacitance = nodal_matrix(1.0, *args).real - conductance
    f0, q = pair_of(np.linalg.eigvals(-np.linalg.solve(capacitance, conductance)))
    gain = transfer(0.0, *args).real
    return f0, q, gain


# Without coupling the pair is the root of
# (C1 s + g1)((C2 - gm3 lag3) s + G) + gm1 gm2 (1 - s lag1)(1 - s lag2).
def closed_form_pair(gms, gouts, c1=C1, c2=C2, lags=NO_LAGS):
    gm1, gm2, gm3 = gms
    g1, g2, g3 = gouts
    lag1, lag2, lag3 = lags
    total = gm3 + g2 + g3
    c2_net = c2 - gm3 * lag3
    square = c1 * c2_net + gm1 * gm2 * lag1 * lag2
    linear_term = c1 * total + c2_net * g1 - gm1 * gm2 * (lag1 + lag2)
    constant = gm1 * gm2 + g1 * total
    return (math.sqrt(constant / square) / (2.0 * math.pi),
            math.sqrt(constant * square) / linear_term)


def linear_rest(gms, otas, vin=VCM):
    gm1, gm2, gm3 = gms
    first, second, third = otas
    g1, g2, g3 = first.gout, second.gout, third.gout
    matrix = np.array([[g1, gm1], [gm2, -(gm3 + g2 + g3)]])
    right = np.array([
        gm1 * (vin - first.vos) + g1 * first.vout,
        gm2 * (vin + second.vos) - g2 * second.vout - gm3 * (vin - third.vos) - g3 * third.vout,
    ])
    n1, vout = np.linalg.solve(matrix, right)
    return vout


# ------------------------------------------------------------------------------
# Independent linearisation and integration
# ------------------------------------------------------------------------------

# Each lag is carried as gk0 lagk times the rate of the OTA's input, with gk0
# the table's slope at zero, which puts transcapacitances into the matrix.
def capacitance_matrix(otas, splines, c1, c2, tau, couple_out, couple_n1):
    first, second, third = (float(spline(0.0, 1)) * ota.lag for spline, ota in zip(splines, otas))
    return np.array([
        [tau / POLE_R + couple_out + couple_n1, -couple_n1, -couple_out],
        [-couple_n1 + first, c1 + couple_n1, -first],
        [-couple_out - second + third, second, c2 + couple_out - third],
    ])


def reference_pair(otas, c1=C1, c2=C2, tau=TAU, couple_out=0.0, couple_n1=0.0, vin=VCM):
    splines = [CubicSpline(ota.grid(), ota.curve(ota.grid()), bc_type="natural") for ota in otas]
    capacitance = capacitance_matrix(otas, splines, c1, c2, tau, couple_out, couple_n1)

    def table(k, vid, order=0):
        assert otas[k].grid()[0] < vid < otas[k].grid()[-1], "rest point outside a table"
        return float(splines[k](vid, order))

    def output(k, delta, order=0):
        ota = otas[k]
        if order == 0:
            return ota.gout * delta + ota.square * delta ** 2 + ota.cube * delta ** 3
        return ota.gout + 2.0 * ota.square * delta + 3.0 * ota.cube * delta ** 2

    first, second, third = otas

    # vinf rests on vin, so only n1 and vout are solved for
    def currents(state):
        n1, vout = state
        return [table(0, vin - vout - first.vos) - output(0, n1 - first.vout),
                table(1, n1 - vin - second.vos) - output(1, vout - second.vout)
                + table(2, vin - vout - third.vos) - output(2, vout - third.vout)]

    n1, vout = fsolve(currents, [VCM, VCM], xtol=1e-13)
    assert np.max(np.abs(currents([n1, vout]))) < 1e-15, "no rest point"
    slope1 = table(0, vin - vout - first.vos, 1)
    slope2 = table(1, n1 - vin - second.vos, 1)
    slope3 = table(2, vin - vout - third.vos, 1)

    # rows are the currents into vinf, n1 and vout, columns their voltages
    jacobian = np.array([
        [-1.0 / POLE_R, 0.0, 0.0],
        [slope1, -output(0, n1 - first.vout, 1), -slope1],
        [slope3 - slope2, slope2, -slope3 - output(1, vout - second.vout, 1)
         - output(2, vout - third.vout, 1)],
    ])
    return pair_of(np.linalg.eigvals(np.linalg.solve(capacitance, jacobian)))


def reference_thd(otas, frequency, amplitude, c1=C1, c2=C2, tau=TAU, couple_out=0.0,
                  couple_n1=0.0, periods=8):
    splines = [CubicSpline(ota.grid(), ota.curve(ota.grid()), bc_type="natural") for ota in otas]
    inverse = np.linalg.inv(capacitance_matrix(otas, splines, c1, c2, tau, couple_out, couple_n1))

    def current(k, vid):
        grid = otas[k].grid()
        return float(splines[k](min(max(vid, grid[0]), grid[-1])))

    def output(k, vid, node):
        ota = otas[k]
        delta = node - ota.vout
        return current(k, vid - ota.vos) - ota.gout * delta - ota.square * delta ** 2 - ota.cube * delta ** 3

    def slopes(t, state, vin):
        vinf, n1, vout = state
        i1 = output(0, vinf - vout, n1)
        i2 = output(1, n1 - vinf, vout)
        i3 = output(2, vinf - vout, vout)
        return inverse @ np.array([(vin(t) - vinf) / POLE_R, i1, i2 + i3])

    rest = solve_ivp(slopes, (0.0, 200e-6), [VCM, VCM, VCM], args=(lambda t: VCM,),
                     method="DOP853", rtol=1e-11, atol=1e-15, first_step=1e-9).y[:, -1]
    period = 1.0 / frequency
    drive = lambda t: VCM + amplitude * math.sin(2.0 * math.pi * frequency * t)
    solution = solve_ivp(slopes, (0.0, periods * period), rest, args=(drive,),
                         method="DOP853", rtol=1e-11, atol=1e-15, first_step=1e-9, dense_output=True)

    count = 4096
    times = (periods - 1) * period + period * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(solution.sol(times)[2]))
    return 20.0 * math.log10(math.sqrt(np.sum(spectrum[2:10] ** 2)) / spectrum[1])


# ------------------------------------------------------------------------------
# Running the model
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session", autouse=True)
def builds():
    result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make model failed:\n{result.stdout}\n{result.stderr}")
    for name, path in SIMULATORS.items():
        if not path.is_file():
            pytest.fail(f"no {name} build of the model at {path}")


def run_model(simulator, params, *plusargs):
    command = [str(SIMULATORS[simulator]), f"+params={params}", *plusargs]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT_S)


def figures(result, thd=False):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            name, text = match.groups()
            values[name] = text if name == "linear_range_ota" else float(text)
    expected = set(FIGURES) | ({"thd_dbc"} if thd else set())
    assert set(values) == expected, result.stdout
    return values


def error_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("ERROR:")]


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_reference_pair_without_coupling_is_the_closed_form():
    gms = (1.1 * GM, 0.9 * GM, 1.05 * GM)
    gouts = (0.3e-6, 0.1e-6, 0.2e-6)
    for tau in (TAU, 2 * TAU, 5 * TAU):
        f0, q, _ = linear_response(gms, gouts, tau=tau)
        assert (f0, q) == pytest.approx(closed_form_pair(gms, gouts), rel=1e-9)

    f0, q, gain = linear_response((GM, GM, GM), (0.0, 0.0, 0.0))
    assert f0 == pytest.approx(200.32038e3, rel=1e-7)
    assert q == pytest.approx(math.sqrt(0.5), rel=1e-9)
    assert gain == pytest.approx(1.0, rel=1e-12)


def test_reference_pair_zeroes_the_nodal_determinant():
    gms = (1.1 * GM, 0.9 * GM, 1.05 * GM)
    gouts = (0.3e-6, 0.1e-6, 0.2e-6)
    args = (gms, gouts, 17.5e-12, 6.07e-12, 3.5e-7, 0.3e-12, 0.1e-12)
    f0, q, _ = linear_response(*args)
    omega = 2.0 * math.pi * f0
    pole = omega * complex(-1.0 / (2.0 * q), math.sqrt(1.0 - 1.0 / (4.0 * q * q)))

    at_pole = abs(np.linalg.det(nodal_matrix(pole, *args)))
    nearby = abs(np.linalg.det(nodal_matrix(1.01 * pole, *args)))
    assert at_pole < 1e-7 * nearby


def test_nodal_solution_without_coupling_is_the_closed_form():
    gms = (1.1 * GM, 0.9 * GM, 1.05 * GM)
    gouts = (0.3e-6, 0.1e-6, 0.2e-6)
    for frequency in (1e3, 2e5, 3e6):
        s = 2j * math.pi * frequency
        gm1, gm2, gm3 = gms
        g1, g2, g3 = gouts
        closed = (gm1 * gm2 + (gm3 - gm2) * (C1 * s + g1)) / (
            (1.0 + s * TAU) * ((C1 * s + g1) * (C2 * s + gm3 + g2 + g3) + gm1 * gm2))
        assert transfer(s, gms, gouts, C1, C2, TAU) == pytest.approx(closed, rel=1e-10)


# Swapping C1 and C2 doubles Q. Without coupling the input pole does not move
# the pair, so the third and fourth cases give the first one's figures,
# although the third's -90 degree point lies 15 % lower. The fourth puts the
# real pole below the pair, where the cubic is divided from the other end.
@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("c1, c2, tau, f0_khz, q", [
    (20e-12, 10e-12, TAU, 200.32038, 0.70710678),
    (10e-12, 20e-12, TAU, 200.32038, 1.41421356),
    (20e-12, 10e-12, 2 * TAU, 200.32038, 0.70710678),
    (20e-12, 10e-12, 15 * TAU, 200.32038, 0.70710678),
    (17.5e-12, 6.07e-12, 3.53e-7, 274.86963, 0.58894579),
])
def test_ideal_otas_give_the_known_f0_and_q(tmp_path, simulator, c1, c2, tau, f0_khz, q):
    params = write_parameters(tmp_path / "ideal.txt", [Ota(linear(GM))] * 3, c1, c2, tau)
    closed_f0, closed_q = closed_form_pair((GM, GM, GM), (0.0, 0.0, 0.0), c1, c2)

    values = figures(run_model(simulator, params))

    assert closed_f0 / 1e3 == pytest.approx(f0_khz, rel=1e-7)
    assert closed_q == pytest.approx(q, rel=1e-7)
    assert values["f0_khz"] == pytest.approx(closed_f0 / 1e3, rel=EXACT)
    assert values["q"] == pytest.approx(closed_q, rel=EXACT)
    assert values["dc_gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(0.0, abs=1e-6)


# The coupling of vinf to vout and to n1 through the pair gates. The two
# values are swapped between the cases, so that a model that mixes them up
# misses one of them.
@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("couple_out, couple_n1", [(0.3e-12, 0.1e-12), (0.1e-12, 0.3e-12)])
def test_gate_coupling_follows_the_nodal_solution(tmp_path, simulator, couple_out, couple_n1):
    c1, c2, tau = 17.5e-12, 6.07e-12, 3.5e-7
    params = write_parameters(tmp_path / "coupled.txt", [Ota(linear(GM))] * 3, c1, c2, tau,
                              couple_out, couple_n1)
    f0, q, _ = linear_response((GM, GM, GM), (0.0, 0.0, 0.0), c1, c2, tau, couple_out, couple_n1)
    swapped_f0, swapped_q, _ = linear_response((GM, GM, GM), (0.0, 0.0, 0.0), c1, c2, tau,
                                               couple_n1, couple_out)
    uncoupled_f0, uncoupled_q, _ = linear_response((GM, GM, GM), (0.0, 0.0, 0.0), c1, c2, tau)

    values = figures(run_model(simulator, params))

    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=EXACT)
    assert values["q"] == pytest.approx(q, rel=EXACT)
    assert abs(q / uncoupled_q - 1) > 1e-3
    assert abs(f0 / swapped_f0 - 1) > 1e-3


# ------------------------------------------------------------------------------
# OTA lag
# ------------------------------------------------------------------------------

def test_reference_pair_with_lags_is_the_closed_form():
    gms = (1.1 * GM, 0.9 * GM, 1.05 * GM)
    gouts = (0.3e-6, 0.1e-6, 0.2e-6)
    for lags in ((30e-9, 0.0, 0.0), (0.0, 30e-9, 0.0), (0.0, 0.0, 30e-9), (22e-9, 24e-9, 26e-9)):
        f0, q, _ = linear_response(gms, gouts, lags=lags)
        assert (f0, q) == pytest.approx(closed_form_pair(gms, gouts, lags=lags), rel=1e-9)


# gm3's lag takes gm3 lag3 off C2 and raises f0, while the lags of gm1 and gm2
# take gm1 gm2 (lag1 + lag2) off the damping and raise Q. Twice the lags, or
# lags of the other sign, move f0 or Q by 2 % or more in every case.
@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("lags, f0_khz, q", [
    ((0.0, 0.0, 30e-9), 205.89314433, 0.687968023),
    ((30e-9, 30e-9, 0.0), 200.17772648, 0.747528725),
    ((25e-9, 35e-9, 30e-9), 205.74255757, 0.727309908),
])
def test_lags_give_the_known_f0_and_q(tmp_path, simulator, lags, f0_khz, q):
    otas = [Ota(linear(GM), lag=lag) for lag in lags]
    params = write_parameters(tmp_path / "lagged.txt", otas)
    closed_f0, closed_q = closed_form_pair((GM, GM, GM), NO_LAGS, lags=lags)
    for wrong in (tuple(2.0 * lag for lag in lags), tuple(-lag for lag in lags)):
        wrong_f0, wrong_q = closed_form_pair((GM, GM, GM), NO_LAGS, lags=wrong)
        assert max(abs(wrong_f0 / closed_f0 - 1), abs(wrong_q / closed_q - 1)) > 0.02

    values = figures(run_model(simulator, params))

    assert closed_f0 / 1e3 == pytest.approx(f0_khz, rel=1e-8)
    assert closed_q == pytest.approx(q, rel=1e-8)
    assert values["f0_khz"] == pytest.approx(closed_f0 / 1e3, rel=EXACT)
    assert values["q"] == pytest.approx(closed_q, rel=EXACT)
    assert values["dc_gain_db"] == pytest.approx(0.0, abs=1e-6)


# Without coupling the pair holds lag1 and lag2 only as their sum and product.
# The couplings tie vinf into the loop, so lags swapped between gm1 and gm2
# move the pair, and a model that mixes them up misses one case.
@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("lags", [(20e-9, 30e-9, 25e-9), (30e-9, 20e-9, 25e-9)])
def test_lags_with_coupling_follow_the_nodal_solution(tmp_path, simulator, lags):
    c1, c2, tau, couple_out, couple_n1 = 17.5e-12, 6.07e-12, 3.5e-7, 0.3e-12, 0.1e-12
    otas = [Ota(linear(GM), lag=lag) for lag in lags]
    params = write_parameters(tmp_path / "lagged_coupled.txt", otas, c1, c2, tau, couple_out, couple_n1)
    f0, q, _ = linear_response((GM, GM, GM), NO_LAGS, c1, c2, tau, couple_out, couple_n1, lags)
    swapped = (lags[1], lags[0], lags[2])
    swapped_f0, _, _ = linear_response((GM, GM, GM), NO_LAGS, c1, c2, tau, couple_out, couple_n1, swapped)

    values = figures(run_model(simulator, params))

    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=EXACT)
    assert values["q"] == pytest.approx(q, rel=EXACT)
    assert abs(f0 / swapped_f0 - 1) > 1e-3


# The reference linearises the tanh tables, offsets and output terms with the
# spline's own derivative at a rest point found by fsolve, where the model takes
# central differences about its settled state.
@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("lags", [NO_LAGS, LAGS], ids=["instant", "lagged"])
@pytest.mark.parametrize("couple_out, couple_n1", [(0.0, 0.0), (0.2e-12, 0.08e-12)])
def test_realistic_otas_follow_an_independent_linearisation(tmp_path, simulator, couple_out, couple_n1,
                                                            lags):
    otas = realistic_otas(lags)
    otas[0].vos, otas[1].vos, otas[2].vos = 3e-3, -4e-3, 2.5e-3
    params = write_parameters(tmp_path / "linearised.txt", otas, couple_out=couple_out,
                              couple_n1=couple_n1)
    f0, q = reference_pair(otas, couple_out=couple_out, couple_n1=couple_n1)

    values = figures(run_model(simulator, params))

    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-7)
    assert values["q"] == pytest.approx(q, rel=1e-7)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("lags", [NO_LAGS, LAGS], ids=["instant", "lagged"])
def test_thd_with_coupling_matches_an_independent_integration(tmp_path, simulator, lags):
    otas = realistic_otas(lags)
    params = write_parameters(tmp_path / "coupled_thd.txt", otas, couple_out=0.2e-12,
                              couple_n1=0.08e-12)
    expected = reference_thd(otas, 40e3, 0.05, couple_out=0.2e-12, couple_n1=0.08e-12)

    values = figures(run_model(simulator, params, "+thd", "+thd_freq=40e3", "+thd_amp=0.05"),
                     thd=True)

    assert values["thd_dbc"] == pytest.approx(expected, abs=1e-3)


# ------------------------------------------------------------------------------
# Unequal OTAs
# ------------------------------------------------------------------------------

# The last two cases leave the gm3 - gm2 term in the numerator, with either
# sign. That term moves the zeros and leaves the pair.
@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("scales, gouts", [
    ((1.1, 0.9, 1.0), (0.3e-6, 0.1e-6, 0.2e-6)),
    ((0.9, 1.1, 1.0), (0.1e-6, 0.3e-6, 0.2e-6)),
    ((1.0, 0.9, 1.1), (0.2e-6, 0.1e-6, 0.3e-6)),
    ((1.0, 1.1, 0.9), (0.2e-6, 0.3e-6, 0.1e-6)),
])
def test_unequal_otas_follow_the_linear_formulas(tmp_path, simulator, scales, gouts):
    gms = tuple(scale * GM for scale in scales)
    otas = [Ota(linear(gm), gout=gout) for gm, gout in zip(gms, gouts)]
    params = write_parameters(tmp_path / "unequal.txt", otas)
    f0, q, gain = linear_response(gms, gouts)

    values = figures(run_model(simulator, params))

    assert (f0, q) == pytest.approx(closed_form_pair(gms, gouts), rel=1e-9)
    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=EXACT)
    assert values["q"] == pytest.approx(q, rel=EXACT)
    assert values["dc_gain_db"] == pytest.approx(20.0 * math.log10(gain), abs=1e-5)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("narrowest", [0, 1, 2])
def test_worst_linear_range_is_named_wherever_it_sits(tmp_path, simulator, narrowest):
    scales = np.roll([0.05, 0.08, 0.11], narrowest)
    gouts = (0.2e-6, 0.1e-6, 0.15e-6)
    otas = [Ota(tanh_curve(GM, scale), gout=gout) for scale, gout in zip(scales, gouts)]
    params = write_parameters(tmp_path / "ranges.txt", otas)
    f0, q, _ = linear_response((GM, GM, GM), gouts)

    values = figures(run_model(simulator, params))

    assert values["linear_range_ota"] == NAMES[narrowest]
    assert values["linear_range_mv"] == pytest.approx(TANH_LIMIT * 0.05 * 1e3, rel=1e-3)
    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-6)
    assert values["q"] == pytest.approx(q, rel=1e-6)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("narrow_side", [-1, 1])
def test_linear_range_takes_the_narrower_side(tmp_path, simulator, narrow_side):
    narrow, wide = 0.04, 0.12
    sides = (narrow, wide) if narrow_side < 0 else (wide, narrow)
    otas = [Ota(tanh_curve(GM, 0.1)), Ota(two_sided(GM, *sides)), Ota(tanh_curve(GM, 0.09))]
    params = write_parameters(tmp_path / "sides.txt", otas)

    values = figures(run_model(simulator, params))

    assert values["linear_range_ota"] == "gm2"
    assert values["linear_range_mv"] == pytest.approx(TANH_LIMIT * narrow * 1e3, rel=1e-3)


# ------------------------------------------------------------------------------
# Offset and DC gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("offsets", [(2e-3, -3e-3, 1.5e-3), (-1.5e-3, 3e-3, -2e-3)])
def test_offset_and_dc_gain_match_the_hand_formula(tmp_path, simulator, offsets):
    gouts = (0.3e-6, 0.1e-6, 0.2e-6)
    table_outputs = (0.45, 0.35, 0.5)
    otas = [Ota(linear(GM), vos=vos, gout=gout, vout=vout)
            for vos, gout, vout in zip(offsets, gouts, table_outputs)]
    params = write_parameters(tmp_path / "offset.txt", otas)
    _, _, gain = linear_response((GM, GM, GM), gouts)
    rest = linear_rest((GM, GM, GM), otas)

    values = figures(run_model(simulator, params))

    assert values["offset_mv"] == pytest.approx((rest - VCM) * 1e3, abs=1e-6)
    assert values["dc_gain_db"] == pytest.approx(20.0 * math.log10(gain), abs=1e-6)
    assert abs(values["offset_mv"]) > 1.0


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("otas, frequency, amplitude, plusargs", [
    (realistic_otas(), 40e3, 0.05, ["+thd_freq=40e3", "+thd_amp=0.05"]),
    (clipping_otas(), 20e3, 0.1, []),
], ids=["smooth", "clipping"])
def test_thd_matches_an_independent_integration(tmp_path, simulator, otas, frequency,
                                                amplitude, plusargs):
    params = write_parameters(tmp_path / "thd.txt", otas)
    expected = reference_thd(otas, frequency, amplitude)

    values = figures(run_model(simulator, params, "+thd", *plusargs), thd=True)

    assert values["thd_dbc"] == pytest.approx(expected, abs=1e-3)


# Slow against f0, vout follows vin less gm1's output term over gm, so to first
# order a square term q on gm1 gives HD2 = q a / (2 gm) and a cube term c gives
# HD3 = c a^2 / (4 gm). The cube is kept small, because at ten times this value
# the harmonic's own feedback takes 0.5 dB off it.
@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("square, cube, expected", [
    (2e-6, 0.0, 20.0 * math.log10(2e-6 * 0.1 / (2.0 * GM))),
    (0.0, 4e-6, 20.0 * math.log10(4e-6 * 0.1 ** 2 / (4.0 * GM))),
], ids=["square", "cube"])
def test_output_curvature_gives_the_static_harmonics(tmp_path, simulator, square, cube, expected):
    otas = [Ota(linear(GM), square=square, cube=cube), Ota(linear(GM)), Ota(linear(GM))]
    params = write_parameters(tmp_path / "curvature.txt", otas)

    values = figures(run_model(simulator, params, "+thd", "+thd_freq=5e3"), thd=True)

    assert values["thd_dbc"] == pytest.approx(expected, abs=0.1)
    assert values["thd_dbc"] == pytest.approx(reference_thd(otas, 5e3, 0.1), abs=1e-3)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_thd_is_printed_only_when_asked(simulator):
    figures(run_model(simulator, CASES / "valid.txt"), thd=False)


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("plusarg", ["+thd_freq=20k", "+thd_amp=", "+thd_freq=0", "+thd_amp=-0.1"])
def test_bad_thd_plusarg_stops_the_run(simulator, plusarg):
    result = run_model(simulator, CASES / "valid.txt", "+thd", plusarg)

    assert result.returncode != 0
    assert error_lines(result), result.stdout


# ------------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------------

GARBLED = [
    ("empty.txt",                "expected 'hopsack_biquad_parameters', found the end of the file"),
    ("wrong_version.txt",        "format version 1 is not 4"),
    ("version_3.txt",            "format version 3 is not 4"),
    ("key_out_of_place.txt",     "expected 'c1_f', found 'c2_f'"),
    ("missing_key.txt",          "expected 'current_a', found '-5.34e-06'"),
    ("ota_out_of_order.txt",     "expected ota 'gm1', found 'gm2'"),
    ("bad_number.txt",           "gout_s is not a number: '3.1e-9.5'"),
    ("bad_table_value.txt",      "gm1 table value 1 is not a number: '-2.67e-O6'"),
    ("short_table.txt",          "gm2 table holds 4 values, points is 5"),
    ("few_points.txt",           "gm1 points must be a whole number from 4"),
    ("fractional_points.txt",    "gm3 points must be a whole number from 4"),
    ("zero_step.txt",            "gm2 vid_step_v must be above zero"),
    ("negative_step.txt",        "gm3 vid_step_v must be above zero"),
    ("zero_capacitance.txt",     "c2_f must be above zero"),
    ("negative_capacitance.txt", "c1_f must be above zero"),
    ("missing_pole.txt",         "expected 'pole_r_ohm', found 'ota'"),
    ("missing_square.txt",       "expected 'gout_square_a_v2', found 'gout_cube_a_v3'"),
    ("bad_cube.txt",             "gout_cube_a_v3 is not a number: '-8.9e-7x'"),
    ("missing_lag.txt",          "expected 'lag_s', found 'vout_v'"),
    ("bad_lag.txt",              "lag_s is not a number: '22.5ns'"),
    ("infinite_lag.txt",         "lag_s is not finite: '1e999'"),
    ("infinite_table_value.txt", "gm1 table value 4 is not finite: '1e400'"),
    ("large_lag.txt",            "the capacitance matrix has a determinant of"),
    ("bad_pole.txt",             "pole_r_ohm is not a number: '330kohm'"),
    ("zero_pole.txt",            "pole_c_f must be above zero, found 0"),
    ("negative_pole.txt",        "pole_r_ohm must be above zero, found -330000"),
    ("short_pole.txt",           "pole_r_ohm x pole_c_f must be at least 1e-07 s, found 4.95e-08 s"),
    ("negative_coupling.txt",    "couple_out_f must not be negative, found -1e-13"),
    ("negative_coupling_n1.txt", "couple_n1_f must not be negative, found -5e-14"),
    ("bad_coupling.txt",         "couple_n1_f is not a number: '5e-14F'"),
    ("trailing_junk.txt",        "expected 'end', found 'stop'"),
    ("extra_value.txt",          "expected 'end', found '8.01e-06'"),
    ("after_end.txt",            "found 'ota' after end"),
]


@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("name, message", GARBLED)
def test_garbled_file_stops_the_run(simulator, name, message):
    result = run_model(simulator, CASES / name)

    assert result.returncode != 0
    errors = error_lines(result)
    assert errors and message in errors[0], result.stdout
    assert "f0_khz" not in result.stdout


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_missing_file_stops_the_run(tmp_path, simulator):
    result = run_model(simulator, tmp_path / "absent.txt")

    assert result.returncode != 0
    assert error_lines(result) and "cannot open" in error_lines(result)[0]


# Q of 0.25 splits the pair into two real poles
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_overdamped_filter_stops_the_run(simulator):
    result = run_model(simulator, CASES / "overdamped.txt")

    assert result.returncode != 0
    errors = error_lines(result)
    assert errors and "no complex pole pair" in errors[0], result.stdout
    assert "f0_khz" not in result.stdout and "q =" not in result.stdout


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_run_without_a_file_stops(simulator):
    result = subprocess.run([str(SIMULATORS[simulator])], cwd=ROOT, capture_output=True,
                            text=True, timeout=RUN_LIMIT_S)

    assert result.returncode != 0
    assert error_lines(result)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_unbroken_case_file_runs(simulator):
    values = figures(run_model(simulator, CASES / "valid.txt"))
    f0, q = closed_form_pair((GM, GM, GM), (0.0, 0.0, 0.0))

    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=EXACT)
    assert values["q"] == pytest.approx(q, rel=EXACT)
    assert values["linear_range_mv"] == pytest.approx(300.0 / 0.99, rel=1e-6)


# ------------------------------------------------------------------------------
# Simulator agreement
# ------------------------------------------------------------------------------

def test_icarus_and_verilator_agree(tmp_path):
    params = write_parameters(tmp_path / "realistic.txt", realistic_otas(LAGS), 2.0412e-11, 1.0234e-11)

    icarus = figures(run_model("icarus", params, "+thd"), thd=True)
    verilator = figures(run_model("verilator", params, "+thd"), thd=True)

    assert icarus["linear_range_ota"] == verilator["linear_range_ota"]
    for name, value in icarus.items():
        if name != "linear_range_ota":
            assert verilator[name] == pytest.approx(value, rel=AGREEMENT, abs=1e-12), name


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

SWEEP       = np.logspace(2, 7, 501)
PAIR_F0     = 285e3
PAIR_Q      = 0.584
INPUT_POLE  = 490e3


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pair_f0(celsius):
    return PAIR_F0 * (1 + 1e-4 * (celsius - 27))


def third_order(frequency, f0, q=PAIR_Q, pole=INPUT_POLE):
    s = 1j * frequency / f0
    return 1.0 / ((s * s + s / q + 1.0) * (1.0 + 1j * frequency / pole))


def write_rows(path, header, rows):
    with open(path, "w") as table:
        table.write(header + "\n")
        np.savetxt(table, rows, fmt="%.15e")


# The files and echoed lines of model_filter.sp, with impedance columns from
# the nodal matrix of the coupled linear filter.
def write_filter_run(folder, bench, ratio=0.95, response=third_order, lags=NO_LAGS):
    lines = []
    for celsius in bench.TEMPERATURES:
        f0 = pair_f0(celsius)
        values = response(SWEEP, f0)
        write_rows(folder / f"response_{celsius}.txt", " frequency real(v(vout)) imag(v(vout))",
                   np.column_stack([SWEEP, values.real, values.imag]))
        extraction = float(f"{ratio * f0:.6g}")
        lines.append(f"filter {celsius} {extraction:.6g}")
        for band, frequency in ((1, extraction), (2, bench.HIGH_FREQ_HZ)):
            impedance = np.linalg.inv(nodal_matrix(2j * math.pi * frequency, (GM, GM, GM), (0.0, 0.0, 0.0),
                                                   C1, C2, TAU, 0.2e-12, 0.1e-12, lags))
            for node in range(3):
                column = impedance[:, node]
                row = [frequency] + [part for value in column for part in (value.real, value.imag)]
                write_rows(folder / f"column_{celsius}_{band}_{node}.txt",
                           " frequency v(xdut.vinf) v(xdut.n1) v(vout)", np.array([row]))
    return "\n".join(lines + ["done"]) + "\n"


def minus_90_point(frequency, response):
    phase = np.unwrap(np.angle(response))
    return frequency[np.argmax(phase < -math.pi / 2)]


def test_bench_reads_the_transistor_pair(tmp_path, bench):
    text = write_filter_run(tmp_path, bench)

    result = bench.filter_figures(tmp_path, text)

    assert minus_90_point(SWEEP, third_order(SWEEP, PAIR_F0)) < 0.75 * PAIR_F0
    for celsius in bench.TEMPERATURES:
        assert result[celsius]["f0"] == pytest.approx(pair_f0(celsius), rel=1e-4)
        assert result[celsius]["q"] == pytest.approx(PAIR_Q, rel=1e-4)
        assert result[celsius]["extraction"]["frequency"] == pytest.approx(0.95 * pair_f0(celsius), rel=1e-5)
        assert result[celsius]["high"]["frequency"] == bench.HIGH_FREQ_HZ


@pytest.mark.parametrize("ratio", [0.86, 1.14])
def test_extraction_within_the_span_is_taken(tmp_path, bench, ratio):
    bench.filter_figures(tmp_path, write_filter_run(tmp_path, bench, ratio))


@pytest.mark.parametrize("ratio", [0.84, 1.16])
def test_extraction_far_from_the_pair_fails(tmp_path, bench, ratio):
    text = write_filter_run(tmp_path, bench, ratio)

    with pytest.raises(bench.BenchError, match="extraction frequency .* at -40 C lies more than 15 %"):
        bench.filter_figures(tmp_path, text)


def test_missing_response_fails(tmp_path, bench):
    text = write_filter_run(tmp_path, bench)
    (tmp_path / "response_125.txt").unlink()

    with pytest.raises(bench.BenchError, match="response_125.txt was not written"):
        bench.filter_figures(tmp_path, text)


def test_garbled_response_fails(tmp_path, bench):
    text = write_filter_run(tmp_path, bench)
    (tmp_path / "response_45.txt").write_text((CASES / "garbled_response.txt").read_text())

    with pytest.raises(bench.BenchError, match="response_45.txt line 62 holds 2 fields"):
        bench.filter_figures(tmp_path, text)


def test_response_without_a_pair_fails(tmp_path, bench):
    text = write_filter_run(tmp_path, bench, response=lambda frequency, f0: 1.0 / (1.0 + 1j * frequency / f0))

    with pytest.raises(bench.BenchError, match="response_-40.txt: the fit holds no complex pole pair"):
        bench.filter_figures(tmp_path, text)


def test_echoed_line_with_two_numbers_fails(tmp_path, bench):
    text = write_filter_run(tmp_path, bench).replace("filter 27 ", "filter 27 0.584 ")

    with pytest.raises(bench.BenchError, match="printed the extraction frequency"):
        bench.filter_figures(tmp_path, text)


# 1.5 % high at -40 C and 1.9 % low at 125 C, then the other way round
@pytest.mark.parametrize("cold, hot", [(1.015, 0.981), (0.981, 1.015)])
def test_worst_model_error_in_both_orders(bench, cold, hot):
    transistor = {celsius: 285.0 for celsius in bench.TEMPERATURES}
    model = dict(transistor)
    model[-40] = 285.0 * cold
    model[125] = 285.0 * hot

    assert bench.worst_error_pct(model, transistor) == pytest.approx(1.9, rel=1e-9)


def test_bench_without_its_environment_exits_non_zero():
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), str(BENCH)], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"},
                            timeout=RUN_LIMIT_S)

    assert result.returncode == 1
    assert "FAILED, missing environment" in result.stderr


# ------------------------------------------------------------------------------
# Model bench lags
# ------------------------------------------------------------------------------

OTA_SWEEP = np.logspace(4, 7, 61)
BENCH_LAGS = (20e-9, 30e-9, 25e-9)


def lagged_ota(bench, name, lag):
    grid = bench.TABLE_FIRST + bench.TABLE_STEP * np.arange(bench.TABLE_POINTS)
    return {"name": name, "vos": 0.0, "gout": 0.0, "square": 0.0, "cube": 0.0, "gm": GM,
            "table": GM * grid, "ac": (OTA_SWEEP, GM * (1.0 - 2j * math.pi * OTA_SWEEP * lag))}


def test_lag_reads_the_phase_of_the_transconductance(bench):
    for lag in (25e-9, -10e-9):
        assert bench.ota_lag(lagged_ota(bench, "gm1", lag), 270e3) == pytest.approx(lag, rel=1e-9)

    ota = lagged_ota(bench, "gm2", 25e-9)
    ota["ac"] = (OTA_SWEEP, -ota["ac"][1])
    with pytest.raises(bench.BenchError, match="gm2 has a transconductance of -1.78e-05 S"):
        bench.ota_lag(ota, 270e3)


# A synthetic filter with lagged OTAs, taken through the bench's extraction and
# parameter file into the model. C2 must come back without gm3's lag, and the
# model's pair must be that of the synthetic filter.
@pytest.mark.parametrize("simulator", SIMULATORS)
def test_bench_lags_rebuild_the_synthetic_filter(tmp_path, bench, simulator):
    transistor = bench.filter_figures(tmp_path, write_filter_run(tmp_path, bench, lags=BENCH_LAGS))
    otas = [lagged_ota(bench, name, lag) for name, lag in zip(bench.OTAS, BENCH_LAGS)]

    caps = bench.capacitances(transistor[27], otas[2], 27)
    for ota in otas:
        ota["lag"] = bench.ota_lag(ota, caps["extraction"])
    path = tmp_path / "params.txt"
    bench.write_parameters(path, "tt", 27, caps, otas)
    f0, q, _ = linear_response((GM, GM, GM), NO_LAGS, C1, C2, TAU, 0.2e-12, 0.1e-12, BENCH_LAGS)
    instant_f0, _, _ = linear_response((GM, GM, GM), NO_LAGS, C1, C2, TAU, 0.2e-12, 0.1e-12)

    values = figures(run_model(simulator, path))

    assert caps["c1"] == pytest.approx(C1, rel=1e-9)
    assert caps["c2"] == pytest.approx(C2, rel=1e-9)
    assert caps["pole_r"] == pytest.approx(POLE_R, rel=1e-9)
    assert caps["pole_c"] == pytest.approx(TAU / POLE_R, rel=1e-9)
    assert [ota["lag"] for ota in otas] == pytest.approx(BENCH_LAGS, rel=1e-9)
    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-8)
    assert values["q"] == pytest.approx(q, rel=1e-8)
    assert abs(f0 / instant_f0 - 1) > 0.01
