# ==============================================================================
# test_gztc_extract.py  flat-gm coefficient from gm grids
# ==============================================================================

import numpy as np
import pytest

from gztc.extract import end_to_end_drift, flat_coefficient, gm_spread, read_table
from gztc.model import GztcError
from gztc.sweep import MULTIPLIERS, NOMINAL, REFERENCE_C, TEMPERATURES

TAILS = NOMINAL * np.array(MULTIPLIERS)


def flat_grid(coefficient, temps_c=TEMPERATURES, power=0.8):
    # gm is flat under the linear law with the given coefficient, by construction
    temps_c = np.asarray(temps_c, dtype=float)
    law = 1.0 + coefficient * (temps_c - REFERENCE_C)
    return (TAILS[None, :] / (NOMINAL * law[:, None])) ** power * 2e-5


# ------------------------------------------------------------------------------
# Flat-gm coefficient
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("coefficient", [920e-6, 1670e-6, 2770e-6, -500e-6])
def test_known_coefficient_is_recovered(coefficient):
    found = flat_coefficient(TEMPERATURES, TAILS, flat_grid(coefficient), NOMINAL, REFERENCE_C)
    assert found == pytest.approx(coefficient, abs=2e-6)


def test_coefficient_in_both_temperature_orders():
    grid = flat_grid(1670e-6)
    forward = flat_coefficient(TEMPERATURES, TAILS, grid, NOMINAL, REFERENCE_C)
    backward = flat_coefficient(TEMPERATURES[::-1], TAILS, grid[::-1], NOMINAL, REFERENCE_C)
    assert backward == pytest.approx(forward, abs=1e-12)


def test_coefficient_in_both_tail_orders():
    grid = flat_grid(2315e-6)
    forward = flat_coefficient(TEMPERATURES, TAILS, grid, NOMINAL, REFERENCE_C)
    backward = flat_coefficient(TEMPERATURES, TAILS[::-1], grid[:, ::-1], NOMINAL, REFERENCE_C)
    assert backward == pytest.approx(forward, abs=1e-12)


def test_coefficient_outside_the_grid_is_refused():
    with pytest.raises(GztcError, match="no flat-gm coefficient"):
        flat_coefficient(TEMPERATURES, TAILS, flat_grid(9000e-6), NOMINAL, REFERENCE_C)


def test_grid_of_wrong_shape_is_refused():
    with pytest.raises(GztcError):
        flat_coefficient(TEMPERATURES, TAILS, flat_grid(1e-3)[:, :-1], NOMINAL, REFERENCE_C)


def test_reference_outside_the_temperatures_is_refused():
    with pytest.raises(GztcError):
        flat_coefficient(TEMPERATURES, TAILS, flat_grid(1e-3), NOMINAL, 130.0)


# ------------------------------------------------------------------------------
# Residual drift and spread
# ------------------------------------------------------------------------------

def test_end_to_end_drift_in_both_orders():
    temps = np.array([-40.0, 42.5, 125.0])
    gm = np.array([1.0, 1.01, 1.0165])
    forward = end_to_end_drift(temps, gm, 42.5)
    backward = end_to_end_drift(temps[::-1], gm[::-1], 42.5)
    assert forward == pytest.approx(0.0165 / 1.01 / 165.0, rel=1e-12)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_falling_gm_gives_negative_drift():
    assert end_to_end_drift([-40.0, 42.5, 125.0], [1.02, 1.0, 0.99], 42.5) < 0.0


def test_spread_in_both_orders():
    assert gm_spread([1.0, 1.066, 1.03], 1.0) == pytest.approx(0.066)
    assert gm_spread([1.03, 1.066, 1.0][::-1], 1.0) == pytest.approx(0.066)


# ------------------------------------------------------------------------------
# Simulator tables
# ------------------------------------------------------------------------------

def test_table_is_read(tmp_path):
    path = tmp_path / "law.txt"
    path.write_text(" 4.0e-01 -4.0e+01 1.8e-05\n 4.0e-01 1.25e+02 1.8e-05\n")
    table = read_table(path, 3, 2)
    assert table.shape == (2, 3)
    assert table[1, 1] == 125.0


@pytest.mark.parametrize("text, columns, rows", [
    ("", 3, None),
    ("1 2 3\n1 2\n", 3, None),
    ("1 2 x\n", 3, None),
    ("1 2 nan\n", 3, None),
    ("1 2 3\n", 3, 2),
])
def test_bad_table_is_refused(tmp_path, text, columns, rows):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(GztcError):
        read_table(path, columns, rows)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(GztcError, match="missing"):
        read_table(tmp_path / "absent.txt", 3)
