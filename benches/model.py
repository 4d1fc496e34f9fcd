#!/usr/bin/env python3
# ==============================================================================
# model.py  block runs, transistor filter and model figures
# ==============================================================================

import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

TEMPERATURES = (-40, -20, 0, 27, 45, 65, 85, 105, 125)
NOMINAL_C    = 27
TC_SPAN_C    = 165.0
VCM_V        = 0.4
VOUT_HOLD_V  = 0.4
GOUT_STEP_V  = 0.01
TABLE_FIRST  = -0.3
TABLE_STEP   = 1e-3
TABLE_POINTS = 601
RAMP_START_S = 200e-6
OFFSET_MAX_V = 0.02
LEVEL_FIRST  = 0.3
LEVEL_STEP   = 0.01
LEVEL_POINTS = 21
FLAT_MATCH   = 5e-4
HIGH_FREQ_HZ = 10e6
EXTRACT_SPAN = 0.15
OTAS         = ("gm1", "gm2", "gm3")
SETS         = ("comp", "flat")

OTA_DECK     = Path("benches/model_ota.sp")
FILTER_DECK  = Path("benches/model_filter.sp")
LARGE_DECK   = Path("benches/large.sp")
MODEL        = Path("build/model/verilator/Vhopsack_biquad_tb")
POLE_PAIR    = Path(__file__).resolve().parent / "pole_pair.py"

NGSPICE_TIMEOUT_S = 300
MODEL_TIMEOUT_S   = 120

# ngspice lines that void a run, besides a non-zero exit
SPICE_FAULT = re.compile(r"error|FAILED:|too small|singular", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# pole pair fit of the transistor responses, shared with the f0 benches
_spec = importlib.util.spec_from_file_location("pole_pair", POLE_PAIR)
pole_pair = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pole_pair)


def note(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name} names no file ({env[name]})")
    temperature = float(env["SIGNOFF_TEMP"])
    if temperature not in TEMPERATURES:
        raise BenchError(f"corner temperature {temperature:g} C is not one of the swept temperatures")
    env["temperature"] = int(temperature)
    return env


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def write_spiceinit(run_dir, root):
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{root}' )",
    ]
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck, env, run_dir):
    # The deck's title line stays first, ahead of the kit and the cells.
    lines = deck.read_text().splitlines(keepends=True)
    text = lines[0]
    text += f".include {env['SIGNOFF_HEADER']}\n"
    text += f".include {env['SIGNOFF_NETLIST']}\n"
    text += "".join(lines[1:])
    path = run_dir / deck.name
    path.write_text(text)
    return path


def run_ngspice(deck, run_dir, last_line="done"):
    log = run_dir / (deck.stem + ".log")
    err = run_dir / (deck.stem + ".err")
    started = time.monotonic()

    # stderr goes to a file of its own, because ngspice's notes on stderr can
    # land in the middle of an echoed line when both share one file
    with open(log, "w") as out, open(err, "w") as errors:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=run_dir, stdout=out, stderr=errors,
                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=NGSPICE_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck.name} ran past {NGSPICE_TIMEOUT_S} s (log {log})")
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH")
    text = log.read_text(errors="replace")
    error_text = err.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name} exited with status {result.returncode} (log {log}, {err})")
    faults = [line.strip() for line in (text + "\n" + error_text).splitlines()
              if SPICE_FAULT.search(line)]
    if faults:
        raise BenchError(f"{deck.name}: {faults[0]} (log {log}, {err})")
    if not any(re.fullmatch(last_line, line.strip()) for line in text.splitlines()):
        raise BenchError(f"{deck.name} did not reach its end (log {log})")
    note(f"{deck.name} took {time.monotonic() - started:.0f} s")
    return text


def echoed(text, tag):
    rows = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [tag]]
    try:
        return [[float(field) for field in row] for row in rows]
    except ValueError:
        raise BenchError(f"an echoed {tag} line does not parse")


def table_file(path, columns):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} does not parse ({error})")
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds {data.shape[1]} columns or a value that is not finite")
    return data


# ------------------------------------------------------------------------------
# OTA parameters
# ------------------------------------------------------------------------------

def zero_crossing(spline):
    roots = [root for root in spline.roots(extrapolate=False) if abs(root) < OFFSET_MAX_V]
    if len(roots) != 1:
        raise BenchError(f"{len(roots)} zero crossings of the output current within {OFFSET_MAX_V * 1e3:g} mV")
    return float(roots[0])


def ota_parameters(run_dir, text):
    # Supply currents per temperature, and the flat set held at the 27 C tails
    supply = {}
    for tag in SETS:
        rows = {int(row[0]): row[1:4] for row in echoed(text, tag)}
        if sorted(rows) != sorted(TEMPERATURES):
            raise BenchError(f"model_ota.sp printed {tag} supply currents for {sorted(rows)}")
        supply[tag] = rows
    for index, name in enumerate(OTAS):
        target = supply["comp"][NOMINAL_C][index]
        for celsius in TEMPERATURES:
            error = abs(supply["flat"][celsius][index] / target - 1)
            if error > FLAT_MATCH:
                raise BenchError(f"flat {name} at {celsius} C carries {error * 100:.3f} % off its 27 C current")

    grid = TABLE_FIRST + TABLE_STEP * np.arange(TABLE_POINTS)
    result = {tag: {} for tag in SETS}
    for celsius in TEMPERATURES:
        ramp = table_file(run_dir / f"ota_{celsius}.txt", 8)
        held = table_file(run_dir / f"gout_{celsius}.txt", 7)
        ac = table_file(run_dir / f"acgm_{celsius}.txt", 13)
        level = table_file(run_dir / f"level_{celsius}.txt", 7)
        ramp = ramp[ramp[:, 0] >= RAMP_START_S]
        vid = ramp[:, 1]
        if np.any(np.diff(vid) <= 0) or vid[0] > grid[0] - OFFSET_MAX_V or vid[-1] < grid[-1] + OFFSET_MAX_V:
            raise BenchError(f"the vid ramp at {celsius} C does not cover the table")
        if np.max(np.diff(vid)) > TABLE_STEP:
            raise BenchError(f"the vid ramp at {celsius} C steps more than {TABLE_STEP * 1e3:g} mV")
        if held.shape[0] != 3 or abs(held[1, 0]) > 1e-9:
            raise BenchError(f"gout_{celsius}.txt does not hold the three output points")
        levels = LEVEL_FIRST + LEVEL_STEP * np.arange(LEVEL_POINTS)
        if level.shape[0] != LEVEL_POINTS or np.max(np.abs(level[:, 0] - levels)) > 1e-9:
            raise BenchError(f"level_{celsius}.txt does not hold the {LEVEL_POINTS} levels")
        for set_index, tag in enumerate(SETS):
            otas = []
            for index, name in enumerate(OTAS):
                column = 3 * set_index + index
                spline = CubicSpline(vid, ramp[:, 2 + column])
                offset = zero_crossing(spline)
                slope = (held[2, 1 + column] - held[0, 1 + column]) / (2 * GOUT_STEP_V)
                # The level sweep moves the inputs with the output, so its slope
                # is not the output's own. Only its square and cube are kept.
                cube, square, _, _ = np.polyfit(level[:, 0] - VOUT_HOLD_V, level[:, 1 + column], 3)
                otas.append({
                    "name": name,
                    "vos": offset,
                    "gout": -slope,
                    "square": -square,
                    "cube": -cube,
                    "gm": float(spline(offset, 1)),
                    "table": spline(grid + offset),
                    "ac": (ac[:, 0], ac[:, 1 + 2 * column] + 1j * ac[:, 2 + 2 * column]),
                })
            result[tag][celsius] = otas
    return result


def ac_at(response, frequency):
    # Im(Y)/f is nearly flat over the sweep, so it is interpolated in place of Im(Y)
    scale, values = response
    if not scale[0] <= frequency <= scale[-1]:
        raise BenchError(f"{frequency:g} Hz lies outside the OTA's AC sweep")
    log_scale = np.log(scale)
    real = np.interp(np.log(frequency), log_scale, values.real)
    imag = frequency * np.interp(np.log(frequency), log_scale, values.imag / scale)
    return complex(real, imag)


# Y = gm (1 - j w lag) to first order, so a lag behind the input is positive
def ota_lag(ota, frequency):
    y = ac_at(ota["ac"], frequency)
    if not y.real > 0:
        raise BenchError(f"{ota['name']} has a transconductance of {y.real:g} S at {frequency / 1e3:.4g} kHz")
    lag = -y.imag / (2 * math.pi * frequency * y.real)
    if not math.isfinite(lag):
        raise BenchError(f"{ota['name']} has no finite lag at {frequency / 1e3:.4g} kHz")
    return lag


# ------------------------------------------------------------------------------
# Transistor filter
# ------------------------------------------------------------------------------

def transistor_pair(path):
    try:
        frequency, response = pole_pair.read_response(path)
    except pole_pair.PolePairError as error:
        raise BenchError(str(error))
    try:
        return pole_pair.pole_pair(frequency, response)
    except pole_pair.PolePairError as error:
        raise BenchError(f"{path.name}: {error}")


def filter_figures(run_dir, text):
    filters = {int(row[0]): row[1:] for row in echoed(text, "filter")}
    if sorted(filters) != sorted(TEMPERATURES) or any(len(row) != 1 for row in filters.values()):
        raise BenchError(f"model_filter.sp printed the extraction frequency for {sorted(filters)}")
    result = {}
    for celsius in TEMPERATURES:
        pair = transistor_pair(run_dir / f"response_{celsius}.txt")
        extraction = filters[celsius][0]
        if not abs(extraction / pair.f0_hz - 1) <= EXTRACT_SPAN:
            raise BenchError(f"the extraction frequency {extraction / 1e3:.4g} kHz at {celsius} C lies more "
                             f"than {EXTRACT_SPAN * 100:g} % from the pole pair's {pair.f0_hz / 1e3:.4g} kHz")
        entry = {"f0": pair.f0_hz, "q": pair.q}
        for band, label in ((1, "extraction"), (2, "high")):
            # column N of Z: vinf, n1 and vout for a test current into node N
            rows = [table_file(run_dir / f"column_{celsius}_{band}_{node}.txt", 7) for node in (0, 1, 2)]
            if any(row.shape[0] != 1 for row in rows) or len({row[0, 0] for row in rows}) != 1:
                raise BenchError(f"impedance columns at {celsius} C do not hold one frequency")
            impedance = np.array([[complex(rows[column][0, 1 + 2 * node], rows[column][0, 2 + 2 * node])
                                   for column in range(3)] for node in range(3)])
            entry[label] = {"frequency": rows[0][0, 0], "y": np.linalg.inv(impedance)}
        if abs(entry["extraction"]["frequency"] / extraction - 1) > 1e-4 or \
                abs(entry["high"]["frequency"] / HIGH_FREQ_HZ - 1) > 1e-9:
            raise BenchError(f"impedance columns at {celsius} C are not at the extraction frequency "
                             f"and {HIGH_FREQ_HZ:g} Hz")
        result[celsius] = entry
    return result


def large_thd(text):
    # the large bench itself, at the corner's temperature from the kit header
    figures = dict(match.groups() for match in map(FIGURE_LINE.match, text.splitlines()) if match)
    try:
        return float(figures["thd_dbc"])
    except (KeyError, ValueError):
        raise BenchError("large.sp printed no THD")


def capacitances(entry, gm3, celsius):
    # Nodes 0, 1 and 2 are vinf, n1 and vout. Only gate capacitance ties vinf
    # to the other two, so the vinf row of Y gives both couplings, and its real
    # part gives the pole's resistor with the source's 1 kohm. gm3 is wired from
    # vout to vout, so Y22 also holds its own transconductance, whose excess
    # phase reads as a negative capacitance. The model carries each OTA's lag
    # on its own, so that term is taken out with gm3's AC transconductance
    # from the block run, at the same extraction frequency.
    extraction = entry["extraction"]
    omega = 2 * math.pi * extraction["frequency"]
    y = extraction["y"]
    y3 = ac_at(gm3["ac"], extraction["frequency"])
    couple_out = -y[0, 2].imag / omega
    couple_n1 = -y[0, 1].imag / omega
    result = {
        "pole_r": 1 / y[0, 0].real,
        "pole_c": y[0, 0].imag / omega - couple_out - couple_n1,
        "couple_out": couple_out,
        "couple_n1": couple_n1,
        "c1": y[1, 1].imag / omega - couple_n1,
        "c2": (y[2, 2].imag - y3.imag) / omega - couple_out,
        "c2_y22": y[2, 2].imag / omega,
        "extraction": extraction["frequency"],
    }
    for name in ("pole_r", "pole_c", "c1", "c2"):
        if not result[name] > 0:
            raise BenchError(f"{name} of the transistor filter is {result[name]:g} at {celsius} C")
    for name in ("couple_out", "couple_n1"):
        if not result[name] >= 0:
            raise BenchError(f"{name} of the transistor filter is {result[name]:g} at {celsius} C")
    high = entry["high"]
    omega_high = 2 * math.pi * high["frequency"]
    result["c1_high"] = high["y"][1, 1].imag / omega_high
    result["c2_high"] = high["y"][2, 2].imag / omega_high
    return result


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.10e}"


def write_parameters(path, corner, celsius, caps, otas):
    lines = [
        "hopsack_biquad_parameters 4",
        f"corner {corner}",
        f"temperature_c {celsius}",
        f"vcm_v {VCM_V}",
        f"c1_f {number(caps['c1'])}",
        f"c2_f {number(caps['c2'])}",
        f"pole_r_ohm {number(caps['pole_r'])}",
        f"pole_c_f {number(caps['pole_c'])}",
        f"couple_out_f {number(caps['couple_out'])}",
        f"couple_n1_f {number(caps['couple_n1'])}",
    ]
    for ota in otas:
        lines += [
            f"ota {ota['name']}",
            f"vos_v {number(ota['vos'])}",
            f"gout_s {number(ota['gout'])}",
            f"gout_square_a_v2 {number(ota['square'])}",
            f"gout_cube_a_v3 {number(ota['cube'])}",
            f"lag_s {number(ota['lag'])}",
            f"vout_v {VOUT_HOLD_V}",
            f"points {TABLE_POINTS}",
            f"vid_first_v {TABLE_FIRST}",
            f"vid_step_v {TABLE_STEP}",
            "current_a",
        ]
        lines += [number(value) for value in ota["table"]]
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def run_model(path, thd):
    command = [str(MODEL.resolve()), f"+params={path.name}"] + (["+thd"] if thd else [])
    try:
        result = subprocess.run(command, cwd=path.parent, capture_output=True, text=True,
                                timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {MODEL_TIMEOUT_S} s on {path.name}")
    log = path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in result.stdout.splitlines() if line.startswith("ERROR:")]
    if errors:
        raise BenchError(f"the model on {path.name}: {errors[0]}")
    if result.returncode != 0:
        raise BenchError(f"the model exited with status {result.returncode} on {path.name} (log {log})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    wanted = ["f0_khz", "q", "dc_gain_db", "offset_mv", "linear_range_mv"] + (["thd_dbc"] if thd else [])
    values = {}
    for name in wanted:
        try:
            values[name] = float(figures[name])
        except (KeyError, ValueError):
            raise BenchError(f"the model printed no number for {name} on {path.name} (log {log})")
        if not math.isfinite(values[name]):
            raise BenchError(f"the model printed {figures[name]} for {name} on {path.name}")
    return values


def worst_error_pct(model, transistor):
    return 100 * max(abs(model[celsius] / transistor[celsius] - 1) for celsius in TEMPERATURES)


def tc_ppm(f0):
    values = [f0[celsius] for celsius in TEMPERATURES]
    return 1e6 * (max(values) - min(values)) / (f0[NOMINAL_C] * TC_SPAN_C)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    started = time.monotonic()
    env = environment()
    root = Path.cwd()
    run_dir = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    corner_temperature = env["temperature"]
    if not re.fullmatch(r"\w+", corner):
        raise BenchError(f"corner name {corner!r} is not one word")
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"the model executable {MODEL} is missing (make model)")
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir, root)

    # block runs, then the transistor filter
    ota_text = run_ngspice(compose(OTA_DECK, env, run_dir), run_dir)
    otas = ota_parameters(run_dir, ota_text)
    filter_text = run_ngspice(compose(FILTER_DECK, env, run_dir), run_dir)
    transistor = filter_figures(run_dir, filter_text)
    large_text = run_ngspice(compose(LARGE_DECK, env, run_dir), run_dir, last_line=r"thd_dbc = \S+")
    thd_transistor = large_thd(large_text)

    # parameter files and model runs
    model = {tag: {} for tag in SETS}
    caps = {}
    for celsius in TEMPERATURES:
        caps[celsius] = capacitances(transistor[celsius], otas["comp"][celsius][2], celsius)
        for tag in SETS:
            for ota in otas[tag][celsius]:
                ota["lag"] = ota_lag(ota, caps[celsius]["extraction"])
            path = run_dir / f"params_{tag}_{celsius}.txt"
            write_parameters(path, corner, celsius, caps[celsius], otas[tag][celsius])
            thd = tag == "comp" and celsius == corner_temperature
            model[tag][celsius] = run_model(path, thd)

    # figures
    f0_model = {celsius: model["comp"][celsius]["f0_khz"] for celsius in TEMPERATURES}
    f0_flat = {celsius: model["flat"][celsius]["f0_khz"] for celsius in TEMPERATURES}
    f0_transistor = {celsius: transistor[celsius]["f0"] / 1e3 for celsius in TEMPERATURES}
    thd_model = model["comp"][corner_temperature]["thd_dbc"]
    figures = [
        ("f0_error_pct", worst_error_pct(f0_model, f0_transistor)),
        ("f0_nom_khz", f0_model[NOMINAL_C]),
        ("q_nom", model["comp"][NOMINAL_C]["q"]),
        ("dc_gain_db", model["comp"][NOMINAL_C]["dc_gain_db"]),
        ("offset_mv", model["comp"][NOMINAL_C]["offset_mv"]),
        ("thd_dbc", thd_model),
        ("thd_transistor_dbc", thd_transistor),
        ("thd_difference_db", thd_model - thd_transistor),
        ("f0_tc_ppm", tc_ppm(f0_model)),
        ("f0_tc_flat_ppm", tc_ppm(f0_flat)),
        ("linear_range_mv", model["comp"][NOMINAL_C]["linear_range_mv"]),
    ]

    # records for the datasheet's plots and for the extraction
    with open(run_dir / "model_f0.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temperature_c", "f0_transistor_khz", "f0_model_khz", "f0_model_flat_khz",
                         "q_model", "q_transistor"])
        for celsius in TEMPERATURES:
            writer.writerow([celsius, f"{f0_transistor[celsius]:.6f}", f"{f0_model[celsius]:.6f}",
                             f"{f0_flat[celsius]:.6f}", f"{model['comp'][celsius]['q']:.6f}",
                             f"{transistor[celsius]['q']:.6f}"])
    with open(run_dir / "model_parameters.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        header = ["temperature_c", "extraction_khz", "c1_pf", "c2_pf", "c2_y22_pf", "c1_10mhz_pf",
                  "c2_10mhz_pf", "pole_kohm", "pole_pf", "couple_out_pf", "couple_n1_pf"]
        for tag in SETS:
            for name in OTAS:
                header += [f"{tag}_{name}_gm_us", f"{tag}_{name}_gout_ns", f"{tag}_{name}_vos_mv",
                           f"{tag}_{name}_lag_ns"]
        writer.writerow(header)
        for celsius in TEMPERATURES:
            row = [celsius, f"{caps[celsius]['extraction'] / 1e3:.4f}"]
            row += [f"{caps[celsius][key] * 1e12:.5f}" for key in ("c1", "c2", "c2_y22", "c1_high", "c2_high")]
            row += [f"{caps[celsius]['pole_r'] / 1e3:.4f}"]
            row += [f"{caps[celsius][key] * 1e12:.5f}" for key in ("pole_c", "couple_out", "couple_n1")]
            for tag in SETS:
                for ota in otas[tag][celsius]:
                    row += [f"{ota['gm'] * 1e6:.5f}", f"{ota['gout'] * 1e9:.4f}", f"{ota['vos'] * 1e3:.4f}",
                            f"{ota['lag'] * 1e9:.4f}"]
            writer.writerow(row)

    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    note(f"corner {corner} done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        note(f"FAILED, {error}")
        sys.exit(1)
    except Exception as error:
        note(f"FAILED, {type(error).__name__}: {error}")
        sys.exit(1)
