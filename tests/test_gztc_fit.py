# ==============================================================================
# test_gztc_fit.py  ACM fit of ID-VG sweeps and sweep file checks
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from gztc.fit import (
    MissingTemperatureError, SweepFormatError, acm_current, acm_gate_voltage,
    combine_fits, fit_sweep, fit_temperature, format_sweep, parse_sweep, read_sweep,
)
from gztc.model import GztcError

CASES       = Path(__file__).parent / "cases" / "gztc"
VOLT_PER_K  = 8.617333262e-5
T_NOM       = 300.15

# known device
VT0         = 0.95
ALPHA_VT0   = -1.4e-3
ALPHA_MU    = -1.6
N_NOM       = 1.45
TC_N        = -2.4e-3
I_S_NOM     = 4e-6


# ------------------------------------------------------------------------------
# Synthetic ACM device, written out here
# ------------------------------------------------------------------------------

def known_device(temp_c):
    kelvin = temp_c + 273.15
    n = N_NOM * np.exp(TC_N * (kelvin - T_NOM))
    vt0 = VT0 * (1.0 + ALPHA_VT0 * (kelvin - T_NOM))
    i_s = I_S_NOM * (kelvin / T_NOM) ** (ALPHA_MU + 2.0) * n / N_NOM
    return i_s, vt0, n, kelvin


def known_curve(temp_c, currents):
    i_s, vt0, n, kelvin = known_device(temp_c)
    x = np.sqrt(1.0 + currents / i_s)
    gate = vt0 + n * VOLT_PER_K * kelvin * (x - 2.0 + np.log(x - 1.0))
    return gate, currents


def synthetic_sweep(temperatures=(-40.0, 0.0, 27.0, 85.0, 125.0)):
    currents = np.logspace(-9, -5, 81)
    return {temp_c: known_curve(temp_c, currents) for temp_c in temperatures}


# ------------------------------------------------------------------------------
# Coefficients from a known device
# ------------------------------------------------------------------------------

def test_synthetic_device_returns_known_coefficients(tmp_path):
    path = tmp_path / "synthetic.txt"
    path.write_text(format_sweep(synthetic_sweep(), {"l_um": 2}))

    fit = fit_sweep(read_sweep(path), 1e-9, 1e-5)

    assert fit.alpha_vt0 == pytest.approx(ALPHA_VT0, rel=0.05)
    assert fit.alpha_mu == pytest.approx(ALPHA_MU, rel=0.05)
    assert fit.tc_n == pytest.approx(TC_N, rel=0.05)
    assert fit.vt0_nominal == pytest.approx(VT0, rel=0.05)
    assert fit.n_nominal == pytest.approx(N_NOM, rel=0.05)


def test_slope_factor_coefficient_sign_and_size_are_tight(tmp_path):
    path = tmp_path / "synthetic.txt"
    path.write_text(format_sweep(synthetic_sweep()))

    fit = fit_sweep(read_sweep(path), 1e-9, 1e-5)

    assert fit.tc_n < 0.0
    assert fit.tc_n == pytest.approx(TC_N, rel=0.01)
    assert fit.alpha_mu == pytest.approx(ALPHA_MU, abs=0.02)


def test_specific_current_is_recovered_at_every_temperature():
    fits = [fit_temperature(*curve, temp_c, 1e-9, 1e-5)
            for temp_c, curve in synthetic_sweep().items()]
    coefficients = combine_fits(fits)
    for temp_c in (-40.0, 42.5, 125.0):
        i_s, _, _, kelvin = known_device(temp_c)
        assert coefficients.specific_current(kelvin) == pytest.approx(i_s, rel=1e-3)


def test_coefficients_do_not_depend_on_temperature_order():
    fits = [fit_temperature(*curve, temp_c, 1e-9, 1e-5)
            for temp_c, curve in synthetic_sweep().items()]
    forward = combine_fits(fits)
    backward = combine_fits(fits[::-1])
    assert backward.alpha_mu == pytest.approx(forward.alpha_mu, rel=1e-12)
    assert backward.tc_n == pytest.approx(forward.tc_n, rel=1e-12)
    assert backward.alpha_vt0 == pytest.approx(forward.alpha_vt0, rel=1e-12)


def test_gate_voltage_and_current_invert_each_other():
    gate = np.linspace(0.5, 1.6, 23)
    current = acm_current(gate, 3e-6, 1.0, 1.5, 350.0)
    np.testing.assert_allclose(acm_gate_voltage(current, 3e-6, 1.0, 1.5, 350.0), gate, atol=1e-9)


def test_window_with_too_few_points_is_refused():
    gate, current = synthetic_sweep()[27.0]
    with pytest.raises(SweepFormatError):
        fit_temperature(gate, current, 27.0, 1e-7, 2e-7)


def test_weak_inversion_window_alone_is_refused():
    # I_S and VT0 cannot be told apart from an exponential, so the search runs off
    gate, current = known_curve(27.0, np.logspace(-12, -10, 30))
    with pytest.raises(GztcError):
        fit_temperature(gate, current, 27.0, 1e-13, 1e-9)


def test_single_temperature_has_no_coefficient():
    gate, current = synthetic_sweep()[27.0]
    with pytest.raises(GztcError):
        combine_fits([fit_temperature(gate, current, 27.0, 1e-9, 1e-5)])


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_valid_case_file_is_read():
    sweep = read_sweep(CASES / "valid.txt")
    assert sweep.temperatures == [-40.0, 27.0, 125.0]
    assert sweep.metadata["l_um"] == "2"
    gate, current = sweep.curves[27.0]
    assert len(gate) == 8
    assert np.all(np.diff(gate) > 0.0)
    assert current[0] == pytest.approx(1e-8)


def test_sweep_lacking_a_temperature_is_rejected():
    with pytest.raises(MissingTemperatureError, match="125"):
        read_sweep(CASES / "missing_125.txt")


def test_required_temperatures_can_be_set():
    sweep = read_sweep(CASES / "missing_125.txt", required=(-40.0, 27.0))
    assert sweep.temperatures == [-40.0, 27.0]
    with pytest.raises(MissingTemperatureError):
        read_sweep(CASES / "valid.txt", required=(-40.0, 27.0, 85.0))


@pytest.mark.parametrize("name, message", [
    ("empty.txt",            "empty"),
    ("header_only.txt",      "without data"),
    ("no_header.txt",        "expected header"),
    ("non_numeric.txt",      "non-numeric"),
    ("wrong_columns.txt",    "columns"),
    ("few_points.txt",       "points at 125"),
    ("negative_current.txt", "magnitude"),
])
def test_garbled_file_is_rejected(name, message):
    with pytest.raises(SweepFormatError, match=message):
        read_sweep(CASES / name)


def test_missing_file_is_an_error():
    with pytest.raises(OSError):
        read_sweep(CASES / "absent.txt")


def test_non_finite_field_is_rejected():
    text = "temp_c vg_v id_a\n" + "\n".join(f"27 {0.5 + 0.1 * k:.1f} 1e-9" for k in range(8))
    with pytest.raises(SweepFormatError, match="non-finite"):
        parse_sweep(text.replace("1e-9", "nan", 1), required=(27.0,))


def test_format_and_parse_round_trip():
    curves = synthetic_sweep((-40.0, 27.0, 125.0))
    sweep = parse_sweep(format_sweep(curves, {"w_um": 200}))
    assert sweep.metadata == {"w_um": "200"}
    for temp_c, (gate, current) in curves.items():
        np.testing.assert_allclose(sweep.curves[temp_c][0], gate, atol=5e-4)
        np.testing.assert_allclose(sweep.curves[temp_c][1], current, rtol=1e-5)
