# ==============================================================================
# plots.py  datasheet plots from a sign-off run folder
# ==============================================================================

import argparse
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS      = ("tt", "ss_cold", "ff_hot")
COLOURS      = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMPERATURES = (-40, -20, 0, 27, 45, 65, 85, 105, 125)
NOMINAL_C    = 27
DRAWN_CELLS  = ("ota", "bias_mirror")

FIGURE_SIZE  = (6.4, 4.2)
DPI          = 100
F0_LIMITS    = (140, 260)

MODEL_COLUMNS = ("temperature", "transistor f0", "model f0", "model f0 flat bias", "model Q", "transistor Q")

# f0 is read off the pole pair by the benches' own measurement
POLE_PAIR = Path(__file__).resolve().parent.parent / "benches" / "pole_pair.py"
_spec = importlib.util.spec_from_file_location("pole_pair", POLE_PAIR)
pole_pair = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pole_pair)


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no {bench} run at {corner} in {run} (looked for {folder})")
    return folder


def netlist_source(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"no cells.spice in {folder}, so the netlist source is unknown")
    extracted = set(re.findall(r"^\* (\w+), extracted", cells.read_text(), re.MULTILINE))
    if all(name in extracted for name in DRAWN_CELLS):
        return "extracted core"
    if not extracted:
        return "schematic"
    return "partly extracted (" + ", ".join(sorted(extracted)) + ")"


def common_source(folders):
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotError("the corners of one plot come from different netlists: " + ", ".join(sorted(sources)))
    return sources.pop()


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_response(folder, celsius):
    path = folder / f"response_{celsius}.txt"
    if not path.is_file():
        raise PlotError(f"no {path.name} in {folder} (the ac bench writes it)")
    try:
        frequency, response = pole_pair.read_response(path)
    except pole_pair.PolePairError as error:
        raise PlotError(f"{path}: {error}") from None
    if frequency.size < 10:
        raise PlotError(f"{path} holds fewer than 10 frequencies")
    return frequency, response


def read_f0(folder):
    f0 = []
    for celsius in TEMPERATURES:
        frequency, response = read_response(folder, celsius)
        try:
            f0.append(pole_pair.pole_pair(frequency, response).f0_hz / 1e3)
        except pole_pair.PolePairError as error:
            raise PlotError(f"{folder} at {celsius} C: {error}") from None
    return np.array(TEMPERATURES, dtype=float), np.array(f0)


def read_model(run, corner):
    path = Path(run) / "spec" / "model" / corner / "model_f0.csv"
    if not path.is_file():
        raise PlotError(f"no {path}: the model bench has not run at {corner} in {run}, so no drift plot is made")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(MODEL_COLUMNS):
            raise PlotError(f"{path} line {number} has {len(fields)} columns, not {len(MODEL_COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path} line {number} is not all numbers: {line}") from None
    if not rows:
        raise PlotError(f"{path} holds no data")
    table = np.array(rows)
    table = table[np.argsort(table[:, 0])]
    nominal = np.flatnonzero(table[:, 0] == NOMINAL_C)
    if nominal.size != 1:
        raise PlotError(f"{path} has no single line at {NOMINAL_C} C to normalise the drift to")
    return table, nominal[0]


# ------------------------------------------------------------------------------
# Figure helpers
# ------------------------------------------------------------------------------

def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.2)
    axes.grid(True, which="both", color="0.88", linewidth=0.6)
    return figure, axes


def save(figure, path, run, bench, source):
    footer = f"made by doc/plots.py from run {run}, bench {bench}, {source}"
    figure.text(0.01, 0.015, footer, fontsize=7, color="0.35")
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_response(run, out):
    folders = {corner: bench_folder(run, "ac", corner) for corner in CORNERS}
    source = common_source(folders.values())
    curves = {corner: read_response(folder, NOMINAL_C) for corner, folder in folders.items()}

    figure, axes = new_figure()
    for corner, (frequency, response) in curves.items():
        axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color=COLOURS[corner], label=corner)
    axes.set_xlim(1e3, 1e7)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|vout / vsig| (dB)")
    axes.set_title(f"Magnitude response at {NOMINAL_C} C")
    axes.legend(loc="lower left")
    save(figure, out / "response_27c.png", run, "ac", source)


def plot_f0_temperature(run, out):
    folders = {corner: bench_folder(run, "ac", corner) for corner in CORNERS}
    source = common_source(folders.values())
    sweeps = {corner: read_f0(folder) for corner, folder in folders.items()}

    figure, axes = new_figure()
    for corner, (temperatures, f0) in sweeps.items():
        axes.plot(temperatures, f0, marker="o", markersize=4, color=COLOURS[corner], label=corner)
    for limit in F0_LIMITS:
        axes.axhline(limit, color="0.3", linestyle=":", linewidth=1)
    axes.set_xlim(-45, 130)
    axes.set_ylim(120, 280)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("f0 of the pole pair (kHz)")
    axes.set_title("f0 over temperature, dotted lines at the f0 range limits")
    axes.legend(loc="center", bbox_to_anchor=(0.5, 0.7), ncol=3)
    save(figure, out / "f0_temperature.png", run, "ac", source)


def plot_model_drift(run, out):
    tables = {corner: read_model(run, corner) for corner in CORNERS}

    figure, axes = new_figure()
    for corner, (table, nominal) in tables.items():
        temperatures = table[:, 0]
        compensated = 100 * (table[:, 2] / table[nominal, 2] - 1)
        flat = 100 * (table[:, 3] / table[nominal, 3] - 1)
        axes.plot(temperatures, compensated, color=COLOURS[corner], label=f"{corner}, PTAT bias")
        axes.plot(temperatures, flat, color=COLOURS[corner], linestyle="--", label=f"{corner}, flat bias")
    axes.set_xlim(-45, 130)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(f"f0 change from {NOMINAL_C} C (%)")
    axes.set_title("Model f0 drift, compensated and flat bias")
    axes.legend(loc="best", fontsize=8, ncol=2)
    save(figure, out / "model_f0_drift.png", run, "model", "model")


PLOTS = {
    "response":       plot_response,
    "f0_temperature": plot_f0_temperature,
    "model_drift":    plot_model_drift,
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="make the datasheet plots from a sign-off run folder")
    parser.add_argument("run", nargs="?", default="build/signoff/hopsack_biquad", help="run folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--plot", action="append", choices=sorted(PLOTS), help="make only these plots")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in args.plot or PLOTS:
        try:
            PLOTS[name](args.run, out)
        except PlotError as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
