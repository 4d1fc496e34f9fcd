# ==============================================================================
# test_model.py  real-number model in Icarus and Verilator
# ==============================================================================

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
from scipy.optimize import brentq

ROOT        = Path(__file__).resolve().parents[1]
CASES       = Path(__file__).parent / "cases" / "model"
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

# Both simulators gave every printed digit (12 significant) alike on the
# realistic file, so the tolerance only allows for a change of compiler.
AGREEMENT   = 1e-9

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
        "hopsack_biquad_parameters 3",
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


def realistic_otas():
    return [
        Ota(tanh_curve(1.01 * GM, 0.072, 0.04), vos=-1.2e-4, gout=3.1e-9, square=2.3e-7, cube=-8.9e-7),
        Ota(tanh_curve(0.99 * GM, 0.074, -0.03), vos=2.0e-4, gout=2.9e-9, square=-1.5e-7, cube=8.5e-7),
        Ota(tanh_curve(1.00 * GM, 0.070, 0.02), vos=5.0e-4, gout=3.0e-9, square=1.9e-7, cube=-4.0e-7),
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

# Without coupling, H(s) = P(s) (gm1 gm2 + (gm3 - gm2)(C1 s + g1)) /
# ((C1 s + g1)(C2 s + G) + gm1 gm2). With it, the nodal equations of vinf, n1
# and vout are solved at each s.
def nodal_matrix(s, gms, gouts, c1, c2, tau, couple_out, couple_n1):
    gm1, gm2, gm3 = gms
    g1, g2, g3 = gouts
    s = np.asarray(s, dtype=complex)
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


def transfer(s, gms, gouts, c1, c2, tau, couple_out=0.0, couple_n1=0.0):
    matrix = nodal_matrix(s, gms, gouts, c1, c2, tau, couple_out, couple_n1)
    source = np.zeros(matrix.shape[:-1] + (1,), dtype=complex)
    source[..., 0, 0] = 1.0 / POLE_R
    return np.linalg.solve(matrix, source)[..., 2, 0]


# f0 where the phase crosses -90 degrees, Q as |H(f0)|/|H(0)|
def linear_response(gms, gouts, c1=C1, c2=C2, tau=TAU, couple_out=0.0, couple_n1=0.0):
    def phase(frequency):
        return np.angle(transfer(2j * math.pi * frequency, gms, gouts, c1, c2, tau,
                                 couple_out, couple_n1))

    # the first crossing on an unwrapped sweep, then a root between its points
    sweep = np.logspace(2, 7, 20001)
    unwrapped = np.unwrap(phase(sweep))
    index = int(np.argmax(unwrapped < -math.pi / 2))
    assert index > 0, "no -90 degree crossing from 100 Hz to 10 MHz"
    f0 = brentq(lambda f: phase(f) + math.pi / 2, sweep[index - 1], sweep[index], xtol=1e-9, rtol=1e-14)
    gain = transfer(0.0, gms, gouts, c1, c2, tau, couple_out, couple_n1).real
    q = abs(transfer(2j * math.pi * f0, gms, gouts, c1, c2, tau, couple_out, couple_n1)) / gain
    return f0, q, gain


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
# Independent integration for THD
# ------------------------------------------------------------------------------

def reference_thd(otas, frequency, amplitude, c1=C1, c2=C2, tau=TAU, couple_out=0.0,
                  couple_n1=0.0, periods=8):
    capacitance = np.array([
        [tau / POLE_R + couple_out + couple_n1, -couple_n1, -couple_out],
        [-couple_n1, c1 + couple_n1, 0.0],
        [-couple_out, 0.0, c2 + couple_out],
    ])
    inverse = np.linalg.inv(capacitance)
    splines = [CubicSpline(ota.grid(), ota.curve(ota.grid()), bc_type="natural") for ota in otas]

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

def test_reference_formula_without_the_pole_is_the_plain_biquad():
    f0, q, gain = linear_response((GM, GM, GM), (0.0, 0.0, 0.0), tau=1e-15)

    assert f0 == pytest.approx(GM / (2.0 * math.pi * math.sqrt(C1 * C2)), rel=1e-8)
    assert q == pytest.approx(math.sqrt(C2 / C1), rel=1e-8)
    assert gain == pytest.approx(1.0, rel=1e-12)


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


# Doubling the pole moves f0 by 15 % and Q by 1.5 % in the first case.
@pytest.mark.parametrize("simulator", SIMULATORS)
@pytest.mark.parametrize("c1, c2, tau", [(20e-12, 10e-12, TAU), (10e-12, 20e-12, TAU),
                                         (20e-12, 10e-12, 2 * TAU), (17.5e-12, 6.07e-12, 3.53e-7)])
def test_ideal_otas_give_the_known_f0_and_q(tmp_path, simulator, c1, c2, tau):
    params = write_parameters(tmp_path / "ideal.txt", [Ota(linear(GM))] * 3, c1, c2, tau)
    f0, q, _ = linear_response((GM, GM, GM), (0.0, 0.0, 0.0), c1, c2, tau)

    values = figures(run_model(simulator, params))

    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-5)
    assert values["q"] == pytest.approx(q, rel=1e-5)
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
    uncoupled_f0, uncoupled_q, _ = linear_response((GM, GM, GM), (0.0, 0.0, 0.0), c1, c2, tau)

    values = figures(run_model(simulator, params))

    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-5)
    assert values["q"] == pytest.approx(q, rel=1e-5)
    assert abs(q / uncoupled_q - 1) > 1e-3


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_thd_with_coupling_matches_an_independent_integration(tmp_path, simulator):
    otas = realistic_otas()
    params = write_parameters(tmp_path / "coupled_thd.txt", otas, couple_out=0.2e-12,
                              couple_n1=0.08e-12)
    expected = reference_thd(otas, 40e3, 0.05, couple_out=0.2e-12, couple_n1=0.08e-12)

    values = figures(run_model(simulator, params, "+thd", "+thd_freq=40e3", "+thd_amp=0.05"),
                     thd=True)

    assert values["thd_dbc"] == pytest.approx(expected, abs=1e-3)


# ------------------------------------------------------------------------------
# Unequal OTAs
# ------------------------------------------------------------------------------

# The last two cases leave the gm3 - gm2 term in the numerator, with either sign.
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

    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-5)
    assert values["q"] == pytest.approx(q, rel=1e-5)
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
    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-3)
    assert values["q"] == pytest.approx(q, rel=1e-3)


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
    ("wrong_version.txt",        "format version 1 is not 3"),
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


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_run_without_a_file_stops(simulator):
    result = subprocess.run([str(SIMULATORS[simulator])], cwd=ROOT, capture_output=True,
                            text=True, timeout=RUN_LIMIT_S)

    assert result.returncode != 0
    assert error_lines(result)


@pytest.mark.parametrize("simulator", SIMULATORS)
def test_unbroken_case_file_runs(simulator):
    values = figures(run_model(simulator, CASES / "valid.txt"))
    f0, q, _ = linear_response((GM, GM, GM), (0.0, 0.0, 0.0))

    assert values["f0_khz"] == pytest.approx(f0 / 1e3, rel=1e-5)
    assert values["q"] == pytest.approx(q, rel=1e-5)
    assert values["linear_range_mv"] == pytest.approx(300.0 / 0.99, rel=1e-6)


# ------------------------------------------------------------------------------
# Simulator agreement
# ------------------------------------------------------------------------------

def test_icarus_and_verilator_agree(tmp_path):
    params = write_parameters(tmp_path / "realistic.txt", realistic_otas(), 2.0412e-11, 1.0234e-11)

    icarus = figures(run_model("icarus", params, "+thd"), thd=True)
    verilator = figures(run_model("verilator", params, "+thd"), thd=True)

    assert icarus["linear_range_ota"] == verilator["linear_range_ota"]
    for name, value in icarus.items():
        if name != "linear_range_ota":
            assert verilator[name] == pytest.approx(value, rel=AGREEMENT, abs=1e-12), name
