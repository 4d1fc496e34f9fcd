# ==============================================================================
# test_gztc_model.py  gm temperature model, level solver and sizing
# ==============================================================================

import numpy as np
import pytest

from gztc import model
from gztc.model import (
    FlatCurveError, GztcError, LevelRangeError, NoOverlapError,
    check_overlap, gm_drift_ppm, gm_model, size_pair, solve_level, strong_limit,
    tc_end_to_end, tc_required, value_range, weak_limit,
)

ROOM        = 300.15
PHI_PER_K   = 1.380649e-23 / 1.602176634e-19
DENSE       = np.logspace(-2, 4, 4001)


# ------------------------------------------------------------------------------
# Reference formulas written out here
# ------------------------------------------------------------------------------

def closed_form(level, alpha_mu, temperature):
    x = np.sqrt(1.0 + level)
    return ((alpha_mu + 2.0) - (alpha_mu + 1.0) * 2.0 * x / (x + 1.0)) / temperature


def acm_gm(temperature, current, alpha_mu, tc_n, level0, t0):
    n = 1.4 * np.exp(tc_n * (temperature - t0))
    i_s = (1.0 / level0) * (temperature / t0) ** (alpha_mu + 2.0) * n / 1.4
    x = np.sqrt(1.0 + current / i_s)
    return 2.0 * i_s * (x - 1.0) / (n * PHI_PER_K * temperature)


def flat_coefficient_by_difference(level, alpha_mu, tc_n, temperature):
    # TC that zeroes dgm/dT when dI/dT = TC * I, from finite differences
    step_t, step_i = 1e-3, 1e-6
    dgm_dt = (acm_gm(temperature + step_t, 1.0, alpha_mu, tc_n, level, temperature)
              - acm_gm(temperature - step_t, 1.0, alpha_mu, tc_n, level, temperature)) / (2 * step_t)
    dgm_di = (acm_gm(temperature, 1.0 + step_i, alpha_mu, tc_n, level, temperature)
              - acm_gm(temperature, 1.0 - step_i, alpha_mu, tc_n, level, temperature)) / (2 * step_i)
    return -dgm_dt / dgm_di


# ------------------------------------------------------------------------------
# Required coefficient
# ------------------------------------------------------------------------------

def test_weak_and_strong_ends_for_alpha_mu_minus_2p5():
    assert tc_required(0.01, -2.5, ROOM) == pytest.approx(3332e-6, rel=0.02)
    assert tc_required(1e4, -2.5, ROOM) == pytest.approx(8329e-6, rel=0.05)


def test_rises_monotonically_for_alpha_mu_minus_2p5():
    values = tc_required(DENSE, -2.5, ROOM)
    assert np.all(np.diff(values) > 0.0)


def test_limits_are_one_over_t_and_minus_alpha_over_t():
    assert weak_limit(-2.5, ROOM) == pytest.approx(1.0 / ROOM, rel=1e-12)
    assert strong_limit(-2.5, ROOM) == pytest.approx(2.5 / ROOM, rel=1e-12)
    assert weak_limit(-2.5, ROOM) * 1e6 == pytest.approx(3331.7, abs=0.1)
    assert strong_limit(-2.5, ROOM) * 1e6 == pytest.approx(8329.2, abs=0.1)


@pytest.mark.parametrize("alpha_mu", [-2.5, -1.5, -0.5, 0.3])
def test_general_form_reduces_to_closed_form_without_tc_n(alpha_mu):
    np.testing.assert_allclose(tc_required(DENSE, alpha_mu, 315.65),
                               closed_form(DENSE, alpha_mu, 315.65), rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("alpha_mu, tc_n, level", [
    (-2.5, 0.0, 0.05),
    (-2.5, 0.0, 30.0),
    (-1.5, -2.3e-3, 0.1),
    (-1.5, -2.3e-3, 3.0),
    (-0.5, 1.0e-3, 10.0),
])
def test_matches_finite_difference_of_acm_gm(alpha_mu, tc_n, level):
    expected = flat_coefficient_by_difference(level, alpha_mu, tc_n, 315.65)
    assert tc_required(level, alpha_mu, 315.65, tc_n) == pytest.approx(expected, rel=1e-6)


def test_tc_n_shifts_the_curve_without_tilting_it():
    tc_n = -2.25e-3
    shift = tc_required(DENSE, -1.5, 315.65, tc_n) - tc_required(DENSE, -1.5, 315.65)
    np.testing.assert_allclose(shift, tc_n, rtol=1e-9)


def test_falls_with_inversion_for_alpha_mu_between_minus_1_and_0():
    values = tc_required(DENSE, -0.5, 315.65)
    assert np.all(np.diff(values) < 0.0)

    target = float(tc_required(5.0, -0.5, 315.65))
    assert solve_level(target, -0.5, 315.65) == pytest.approx(5.0, rel=1e-9)


# ------------------------------------------------------------------------------
# Level solver
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("alpha_mu, tc_n, level", [
    (-2.5, 0.0, 0.02),
    (-2.5, 0.0, 4.0),
    (-2.5, 0.0, 5e3),
    (-1.5, -2.3e-3, 0.5),
    (-0.5, 0.0, 40.0),
])
def test_solver_returns_the_level(alpha_mu, tc_n, level):
    target = float(tc_required(level, alpha_mu, model.T_MID, tc_n))
    assert solve_level(target, alpha_mu, tc_n=tc_n) == pytest.approx(level, rel=1e-8)


@pytest.mark.parametrize("alpha_mu, tc_n, tc_ref", [
    (-2.5, 0.0, 5000e-6),
    (-2.5, 0.0, 3200e-6),
    (-1.5, -2.3e-3, 1670e-6),
    (-0.5, 0.0, 2000e-6),
])
def test_solved_level_leaves_under_10_ppm_per_k(alpha_mu, tc_n, tc_ref):
    level = solve_level(tc_ref, alpha_mu, tc_n=tc_n)
    assert abs(gm_drift_ppm(level, tc_ref, alpha_mu, tc_n=tc_n)) < 10.0


def test_unsolved_level_shows_drift():
    level = solve_level(5000e-6, -2.5)
    assert abs(gm_drift_ppm(2.0 * level, 5000e-6, -2.5)) > 100.0


@pytest.mark.parametrize("tc_ref", [2000e-6, 9000e-6, -1e-3])
def test_coefficient_outside_range_is_refused(tc_ref):
    with pytest.raises(LevelRangeError):
        solve_level(tc_ref, -2.5, ROOM)


@pytest.mark.parametrize("limit", [weak_limit, strong_limit])
@pytest.mark.parametrize("alpha_mu, tc_n", [(-2.5, 0.0), (-1.5, -2.3e-3), (-0.5, 0.0)])
def test_limits_exactly_are_refused(limit, alpha_mu, tc_n):
    with pytest.raises(LevelRangeError):
        solve_level(limit(alpha_mu, ROOM, tc_n), alpha_mu, ROOM, tc_n)


def test_ends_of_the_level_range_are_accepted():
    low = float(tc_required(model.LEVEL_MIN, -2.5, ROOM))
    high = float(tc_required(model.LEVEL_MAX, -2.5, ROOM))
    assert solve_level(low, -2.5, ROOM) == pytest.approx(model.LEVEL_MIN, rel=1e-9)
    assert solve_level(high, -2.5, ROOM) == pytest.approx(model.LEVEL_MAX, rel=1e-9)


@pytest.mark.parametrize("tc_n", [0.0, -2.3e-3, 1e-3])
def test_flat_case_is_refused(tc_n):
    with pytest.raises(FlatCurveError):
        solve_level(1.0 / ROOM + tc_n, -1.0, ROOM, tc_n)
    with pytest.raises(FlatCurveError):
        solve_level(1.0 / ROOM + tc_n, -1.0 + 0.5 * model.FLAT_TOLERANCE, ROOM, tc_n)


def test_errors_are_value_errors():
    for error in (GztcError, LevelRangeError, FlatCurveError, NoOverlapError):
        assert issubclass(error, ValueError)


# ------------------------------------------------------------------------------
# End-to-end coefficient
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("level, alpha_mu, tc_n", [(0.05, -1.5, -2.3e-3), (3.0, -2.5, 0.0)])
def test_end_to_end_coefficient_gives_equal_gm_at_the_ends(level, alpha_mu, tc_n):
    coefficient = tc_end_to_end(level, alpha_mu, model.T_MID, tc_n)
    cold = gm_model(model.T_LOW, level, coefficient, alpha_mu, model.T_MID, tc_n)
    hot = gm_model(model.T_HIGH, level, coefficient, alpha_mu, model.T_MID, tc_n)
    assert hot == pytest.approx(cold, rel=1e-9)
    assert coefficient == pytest.approx(tc_required(level, alpha_mu, model.T_MID, tc_n), rel=0.1)


# ------------------------------------------------------------------------------
# Pair sizing
# ------------------------------------------------------------------------------

def test_pair_sizing_known_values():
    phi_t = PHI_PER_K * ROOM
    size = size_pair(gm=10e-6, level=3.0, n=1.5, i_sq=50e-9, temperature=ROOM)

    assert size.tail == pytest.approx(10e-6 * 1.5 * phi_t * 3.0, rel=1e-12)
    assert size.drain == pytest.approx(0.5 * size.tail, rel=1e-12)
    assert size.w_over_l == pytest.approx(size.drain / (3.0 * 50e-9), rel=1e-12)
    assert size.gm_over_id == pytest.approx(2.0 / (1.5 * phi_t * 3.0), rel=1e-12)


def test_pair_sizing_refuses_bad_input():
    with pytest.raises(GztcError):
        size_pair(gm=-1e-6, level=1.0, n=1.5, i_sq=50e-9)
    with pytest.raises(LevelRangeError):
        size_pair(gm=1e-6, level=2e4, n=1.5, i_sq=50e-9)


# ------------------------------------------------------------------------------
# Ranges and overlap
# ------------------------------------------------------------------------------

def test_value_range_in_both_orders():
    assert value_range([900e-6, 2800e-6]) == (900e-6, 2800e-6)
    assert value_range([2800e-6, 900e-6]) == (900e-6, 2800e-6)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_value_range_refuses_empty_or_non_finite(values):
    with pytest.raises(GztcError):
        value_range(values)


def test_overlap_in_both_orders():
    required = [920e-6, 1670e-6, 2315e-6, 2770e-6]
    reference = [2500e-6, 3200e-6]
    expected = (2500e-6, 2770e-6)

    assert check_overlap(required, reference) == pytest.approx(expected)
    assert check_overlap(required[::-1], reference[::-1]) == pytest.approx(expected)
    assert check_overlap(reference, required) == pytest.approx(expected)


def test_overlap_of_a_single_point_is_accepted():
    assert check_overlap([1e-3, 2e-3], [2e-3, 3e-3]) == (2e-3, 2e-3)


@pytest.mark.parametrize("required, reference", [
    ([920e-6, 2770e-6], [3100e-6, 3300e-6]),
    ([2770e-6, 920e-6], [3300e-6, 3100e-6]),
    ([3100e-6, 3300e-6], [920e-6, 2770e-6]),
    ([3300e-6, 3100e-6], [2770e-6, 920e-6]),
])
def test_disjoint_ranges_are_refused(required, reference):
    with pytest.raises(NoOverlapError):
        check_overlap(required, reference)
