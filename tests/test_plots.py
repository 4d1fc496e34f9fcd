# ==============================================================================
# test_plots.py  readers and guards of the datasheet plots
# ==============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

EXTRACTED = "* The cells of bench ac\n* bias_mirror, extracted by Magic\n* ota, extracted by Magic\n* ptat_ref\n"
SCHEMATIC = "* The cells of bench ac\n* bias_mirror\n* ota\n* ptat_ref\n"


# ------------------------------------------------------------------------------
# Synthetic run folder
# ------------------------------------------------------------------------------

def known_f0(celsius):
    return 200.0 + 0.001 * (celsius - 27) ** 2


def write_response(folder, celsius, f0_khz):
    frequency = np.logspace(2, 7, 301)
    s = 1j * frequency / (1e3 * f0_khz)
    response = 0.995 / (s * s + s / 0.71 + 1)
    with open(folder / f"response_{celsius}.txt", "w") as table:
        table.write(" frequency real(v(vout)) imag(v(vout))\n")
        np.savetxt(table, np.column_stack([frequency, response.real, response.imag]))


def write_ac(run, corner, cells=EXTRACTED, temperatures=plots.TEMPERATURES):
    folder = run / "spec" / "ac" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    for celsius in temperatures:
        write_response(folder, celsius, known_f0(celsius))
    return folder


def write_model(run, corner, scale=1.0):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    lines = ["temperature,transistor_f0,model_f0,model_f0_flat,model_q,transistor_q"]
    for celsius in plots.TEMPERATURES:
        f0 = scale * known_f0(celsius)
        lines.append(f"{celsius},{f0},{f0},{scale * 200 * (1 - 0.002 * (celsius - 27))},0.71,0.71")
    (folder / "model_f0.csv").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_f0_is_paired_with_its_temperature(tmp_path):
    folder = write_ac(tmp_path, "tt")
    temperatures, f0 = plots.read_f0(folder)
    assert list(temperatures) == [float(t) for t in plots.TEMPERATURES]
    assert f0[0] == pytest.approx(known_f0(-40), rel=1e-5)
    assert f0[-1] == pytest.approx(known_f0(125), rel=1e-5)
    assert f0[3] < f0[0] and f0[3] < f0[-1]


def test_missing_temperature_fails(tmp_path):
    folder = write_ac(tmp_path, "tt", temperatures=plots.TEMPERATURES[:-1])
    with pytest.raises(plots.PlotError, match="response_125.txt"):
        plots.read_f0(folder)


def test_garbled_response_fails(tmp_path):
    folder = write_ac(tmp_path, "tt")
    path = folder / "response_0.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " failed 0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="does not parse"):
        plots.read_f0(folder)


def test_netlist_source(tmp_path):
    assert plots.netlist_source(write_ac(tmp_path / "a", "tt")) == "extracted core"
    assert plots.netlist_source(write_ac(tmp_path / "b", "tt", cells=SCHEMATIC)) == "schematic"
    partial = SCHEMATIC.replace("* ota\n", "* ota, extracted by Magic\n")
    assert plots.netlist_source(write_ac(tmp_path / "c", "tt", cells=partial)).startswith("partly")


def test_mixed_netlists_fail(tmp_path):
    folders = [write_ac(tmp_path, "tt"), write_ac(tmp_path, "ff_hot", cells=SCHEMATIC)]
    with pytest.raises(plots.PlotError, match="different netlists"):
        plots.common_source(folders)


def test_model_columns_are_checked(tmp_path):
    write_model(tmp_path, "tt")
    path = tmp_path / "spec" / "model" / "tt" / "model_f0.csv"
    path.write_text(path.read_text().replace(",0.71,0.71\n", ",0.71\n", 1))
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_model(tmp_path, "tt")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def test_ac_plots_are_written(tmp_path):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        write_ac(run, corner)
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out), "--plot", "response", "--plot", "f0_temperature"]) == 0
    assert (out / "response_27c.png").stat().st_size > 1000
    assert (out / "f0_temperature.png").stat().st_size > 1000


def test_model_plot_without_model_run_fails_and_draws_nothing(tmp_path, capsys):
    run = tmp_path / "run"
    for corner in plots.CORNERS:
        write_ac(run, corner)
    write_model(run, "tt")
    write_model(run, "ss_cold")
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert "model_drift" in capsys.readouterr().err
    assert not (out / "model_f0_drift.png").exists()
    assert (out / "response_27c.png").exists()


def test_model_plot_is_written(tmp_path):
    run = tmp_path / "run"
    for corner, scale in zip(plots.CORNERS, (1.0, 0.78, 1.3)):
        write_model(run, corner, scale)
    out = tmp_path / "doc"
    assert plots.main([str(run), "--out", str(out), "--plot", "model_drift"]) == 0
    assert (out / "model_f0_drift.png").stat().st_size > 1000
