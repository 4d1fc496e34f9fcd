# ==============================================================================
# test_pole_pair.py  f0 and Q of the complex pole pair
# ==============================================================================

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "pole_pair.py"
CASES  = Path(__file__).parent / "cases" / "pole_pair"

spec = importlib.util.spec_from_file_location("pole_pair", SCRIPT)
pole_pair = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pole_pair)

FREQUENCY = np.logspace(2, 7, 501)


# ------------------------------------------------------------------------------
# Responses with known answers
# ------------------------------------------------------------------------------

def biquad(frequency, f0, q, gain=1.0):
    s = 1j * frequency / f0
    return gain / (s * s + s / q + 1)


def real_pole(frequency, fp):
    return 1 / (1 + 1j * frequency / fp)


def minus_90_crossing(frequency, response):
    phase = np.unwrap(np.angle(response))
    index = np.nonzero(phase < -math.pi / 2)[0][0]
    return float(np.interp(-math.pi / 2, phase[index:index - 2:-1], frequency[index:index - 2:-1]))


def write_table(path, frequency, response, header=" frequency real(v(vout)) imag(v(vout))"):
    with open(path, "w") as table:
        table.write(header + "\n")
        np.savetxt(table, np.column_stack([frequency, response.real, response.imag]))
    return path


@pytest.mark.parametrize("f0, q", [(200e3, 0.707), (100e3, 0.6), (400e3, 0.9), (150e3, 0.55)])
def test_pure_biquad(f0, q):
    pair = pole_pair.pole_pair(FREQUENCY, biquad(FREQUENCY, f0, q, gain=0.99))
    assert pair.f0_hz == pytest.approx(f0, rel=1e-4)
    assert pair.q == pytest.approx(q, rel=1e-4)
    assert pair.dc_gain == pytest.approx(0.99, rel=1e-6)
    assert pair.order == 2


def test_biquad_with_a_real_pole_near_f0():
    # A pole at 250 kHz moves the -90 degree point far below f0, and the pair
    # must still be read where it is.
    response = biquad(FREQUENCY, 200e3, 0.707) * real_pole(FREQUENCY, 250e3)
    assert minus_90_crossing(FREQUENCY, response) < 150e3
    pair = pole_pair.pole_pair(FREQUENCY, response)
    assert pair.f0_hz == pytest.approx(200e3, rel=1e-4)
    assert pair.q == pytest.approx(0.707, rel=1e-4)
    assert pair.order == 3


def test_zero_and_far_poles_leave_the_pair():
    # feedthrough zero above the band and two poles near its top
    s = 1j * FREQUENCY
    response = biquad(FREQUENCY, 230e3, 0.72) * (1 + s / (2 * math.pi * 30e6)) \
        * real_pole(FREQUENCY, 1.6e6) * real_pole(FREQUENCY, 4e6)
    pair = pole_pair.pole_pair(FREQUENCY, response)
    assert pair.f0_hz == pytest.approx(230e3, rel=1e-3)
    assert pair.q == pytest.approx(0.72, rel=1e-3)


@pytest.mark.parametrize("first, second", [((200e3, 0.7), (1.2e6, 0.6)), ((1.2e6, 0.6), (200e3, 0.7))])
def test_lower_pair_is_taken_in_both_orders(first, second):
    response = biquad(FREQUENCY, *first) * biquad(FREQUENCY, *second)
    pair = pole_pair.pole_pair(FREQUENCY, response)
    assert pair.f0_hz == pytest.approx(200e3, rel=1e-3)
    assert pair.q == pytest.approx(0.7, rel=1e-3)


def test_third_revision_response():
    # The third revision's extracted core at tt and 27 C: a real pole near
    # 510 kHz ahead of the loop, and the -90 degree point at 197 kHz.
    frequency, response = pole_pair.read_response(CASES / "third_revision_tt_27.txt")
    assert minus_90_crossing(frequency, response) == pytest.approx(196.6e3, rel=2e-3)
    pair = pole_pair.pole_pair(frequency, response)
    assert pair.f0_hz == pytest.approx(284.5e3, rel=5e-3)
    assert pair.q == pytest.approx(0.584, rel=5e-3)


# ------------------------------------------------------------------------------
# Responses that must fail
# ------------------------------------------------------------------------------

def test_garbled_response_fails():
    generator = np.random.default_rng(7)
    response = biquad(FREQUENCY, 200e3, 0.707) * (1 + 0.3 * generator.standard_normal(FREQUENCY.size))
    with pytest.raises(pole_pair.PolePairError, match="no rational fit"):
        pole_pair.pole_pair(FREQUENCY, response)


def test_single_real_pole_has_no_pair():
    with pytest.raises(pole_pair.PolePairError, match="no complex pole pair"):
        pole_pair.pole_pair(FREQUENCY, real_pole(FREQUENCY, 200e3))


def test_overdamped_pair_has_no_complex_pair():
    with pytest.raises(pole_pair.PolePairError, match="no complex pole pair"):
        pole_pair.pole_pair(FREQUENCY, biquad(FREQUENCY, 200e3, 0.3))


def test_flat_response_has_no_corner():
    with pytest.raises(pole_pair.PolePairError, match="-3 dB"):
        pole_pair.pole_pair(FREQUENCY, np.ones_like(FREQUENCY, dtype=complex))


def test_short_sweep_fails():
    short = FREQUENCY[FREQUENCY < 1e6]
    with pytest.raises(pole_pair.PolePairError, match="does not cover"):
        pole_pair.pole_pair(short, biquad(short, 200e3, 0.707))


def test_falling_frequencies_fail():
    with pytest.raises(pole_pair.PolePairError, match="do not rise"):
        pole_pair.pole_pair(FREQUENCY[::-1], biquad(FREQUENCY[::-1], 200e3, 0.707))


def test_unstable_pair_fails():
    s = 1j * FREQUENCY / 200e3
    with pytest.raises(pole_pair.PolePairError, match="right half plane"):
        pole_pair.pole_pair(FREQUENCY, 1 / (s * s - s / 0.707 + 1))


def test_not_finite_response_fails():
    response = biquad(FREQUENCY, 200e3, 0.707)
    response[100] = np.nan
    with pytest.raises(pole_pair.PolePairError, match="not finite"):
        pole_pair.pole_pair(FREQUENCY, response)


# ------------------------------------------------------------------------------
# Response files
# ------------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    path = write_table(tmp_path / "response_27.txt", FREQUENCY, biquad(FREQUENCY, 210e3, 0.71))
    frequency, response = pole_pair.read_response(path)
    assert pole_pair.pole_pair(frequency, response).f0_hz == pytest.approx(210e3, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency vm(vout)\n1 2\n", "header"),
    (" frequency real(v(vout)) imag(v(vout))\n1e2 1.0\n", "fields"),
    (" frequency real(v(vout)) imag(v(vout))\n1e2 1.0 x\n", "does not parse"),
    (" frequency real(v(vout)) imag(v(vout))\n1e2 1.0 nan\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "response_27.txt"
    path.write_text(text)
    with pytest.raises(pole_pair.PolePairError, match=message):
        pole_pair.read_response(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pole_pair.PolePairError, match="not written"):
        pole_pair.read_response(tmp_path / "response_27.txt")


# ------------------------------------------------------------------------------
# Figures over several responses
# ------------------------------------------------------------------------------

def test_tc_in_both_orders():
    rising = {c: 200e3 * (1 + 1e-4 * (c - 27)) for c in pole_pair.TEMPERATURES}
    falling = {c: 200e3 * (1 - 1e-4 * (c - 27)) for c in pole_pair.TEMPERATURES}
    assert pole_pair.tc_ppm(rising) == pytest.approx(100, rel=1e-9)
    assert pole_pair.tc_ppm(falling) == pytest.approx(100, rel=1e-9)


def test_tc_is_against_f0_at_27_c():
    values = {c: 200e3 for c in pole_pair.TEMPERATURES}
    values[-40] = 203.3e3
    assert pole_pair.tc_ppm(values) == pytest.approx(1e6 * 3.3e3 / (200e3 * 165))


def test_tc_with_a_missing_temperature_fails():
    values = {c: 200e3 for c in pole_pair.TEMPERATURES if c != 125}
    with pytest.raises(pole_pair.PolePairError, match="125 C"):
        pole_pair.tc_ppm(values)


@pytest.mark.parametrize("values", [[0.98, 1.01], [1.01, 0.98]])
def test_worst_shift_in_both_orders(values):
    assert pole_pair.worst_shift_pct(values, 1.0) == pytest.approx(2.0)


def test_line_sensitivity_sign_and_scale():
    assert pole_pair.line_pct_per_v(200e3, 201.44e3, 200e3) == pytest.approx(2.0)
    assert pole_pair.line_pct_per_v(201.44e3, 200e3, 200e3) == pytest.approx(2.0)


# ------------------------------------------------------------------------------
# Post step
# ------------------------------------------------------------------------------

def known_f0(celsius):
    return 200e3 * (1 + 1e-4 * (celsius - 27))


def run_post(folder, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments, "--folder", str(folder)],
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = (field.strip() for field in line.split("="))
        result.setdefault(name, []).append(float(value))
    return result


def test_sweep_figures(tmp_path):
    for celsius in pole_pair.TEMPERATURES:
        write_table(tmp_path / f"response_{celsius}.txt", FREQUENCY,
                    biquad(FREQUENCY, known_f0(celsius), 0.7, gain=0.995) * real_pole(FREQUENCY, 1.5e6))
    result = run_post(tmp_path, "sweep", "--q-name", "q_sweep", "--nominal-q-name", "q")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["f0_khz"] == pytest.approx([known_f0(c) / 1e3 for c in pole_pair.TEMPERATURES], rel=1e-4)
    assert len(values["q_sweep"]) == 9 and values["q"] == pytest.approx([0.7], rel=1e-4)
    assert values["f0_tc_ppm"] == pytest.approx([100], rel=1e-3)
    assert values["f0_nom_khz"] == pytest.approx([200], rel=1e-4)
    assert values["dc_gain_db"][0] == pytest.approx(20 * math.log10(0.995), abs=1e-4)


def test_sweep_with_a_missing_temperature_fails(tmp_path):
    for celsius in pole_pair.TEMPERATURES[:-1]:
        write_table(tmp_path / f"response_{celsius}.txt", FREQUENCY, biquad(FREQUENCY, 200e3, 0.7))
    result = run_post(tmp_path, "sweep")
    assert result.returncode == 1
    assert "response_125.txt" in result.stderr
    assert "f0_tc_ppm" not in result.stdout


def test_drive_figures(tmp_path):
    for end, scale in ((1, 1.0), (2, 0.99)):
        for celsius in pole_pair.DRIVE_TEMPERATURES:
            write_table(tmp_path / f"drive_{end}_{celsius}.txt", FREQUENCY,
                        biquad(FREQUENCY, scale * known_f0(celsius), 0.7))
    result = run_post(tmp_path, "drive")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert len(values["f0_khz"]) == 6
    assert values["f0_nom_khz"] == pytest.approx([200, 198], rel=1e-4)
    assert values["f0_ends_pct"] == pytest.approx([1.0], rel=1e-3)


def test_levels_figures(tmp_path):
    for celsius in pole_pair.LEVEL_TEMPERATURES:
        for level, scale in (("0.3", 1.015), ("0.4", 1.0), ("0.5", 0.99)):
            write_table(tmp_path / f"level_{celsius}_{level}.txt", FREQUENCY,
                        biquad(FREQUENCY, scale * known_f0(celsius), 0.7))
    result = run_post(tmp_path, "levels")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert len(values["q_level"]) == 9
    assert values["f0_level_pct"] == pytest.approx([1.5], rel=1e-3)


def test_supply_figures(tmp_path):
    for index, f0 in ((1, 199e3), (2, 201e3), (3, 200e3)):
        write_table(tmp_path / f"supply_{index}.txt", FREQUENCY, biquad(FREQUENCY, f0, 0.7))
    result = run_post(tmp_path, "supply")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["f0_line_pct_per_v"] == pytest.approx([100 * 2 / (200 * 0.36)], rel=1e-3)


def test_post_without_a_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "sweep"], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"}, timeout=120)
    assert result.returncode != 0
